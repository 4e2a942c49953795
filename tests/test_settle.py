import importlib.util
import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tersize.measure import MeasureError, main
from tersize.measure.settle import COLUMNS, settle_figures, transient_figures

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "designs/dac8/cace/scripts"
LSB = 1e-6
LEAKAGE = 3e-9
VDD = 1.2

# the clocking of the settle testbench, in ns
CLK = [(0, VDD), (0.96, VDD), (1.04, 0), (4.96, 0), (5.04, VDD), (9.96, VDD), (10.04, 0), (37.46, 0), (37.54, VDD),
       (42.46, VDD), (42.54, 0)]
CHANGES = [(3.0, 128), (35.5, 0), (68.0, 255)]
EDGES = (5e-9, 37.5e-9)
STOP = 78.5
LEVELS = {
    "ioutp_0": LEAKAGE,
    "ioutn_0": 255 * LSB + LEAKAGE,
    "ioutp_128": 128 * LSB + LEAKAGE,
    "ioutn_128": 127 * LSB + LEAKAGE,
}

# the latch_hold row of signoff/dac8.toml
HOLD_LIMIT = 0.5


def settling_limit():
    limits = tomllib.loads((ROOT / "signoff/dac8.limits.toml").read_text())
    return next(spec["max"] for spec in limits["spec"] if spec["name"] == "settling")


def first_order(settling, final=1.0):
    """Fraction of the step done at a time after its edge, for a 128 LSB step that enters the band at settling."""
    tau = settling / math.log(128 / 0.5)
    return lambda after: final * (1 - np.exp(-np.maximum(after, 0) / tau))


def bump(centre, height_lsb, width=0.3e-9):
    return lambda time: height_lsb * LSB * np.exp(-0.5 * ((time - centre) / width) ** 2)


def waveform(rise=None, fall=None, outp=None, outn=None, clk=CLK, changes=CHANGES, edges=EDGES, stop=STOP):
    """Columns of a settle run, built from the fraction of each step done and extra terms on each output."""
    rise = rise or first_order(10e-9)
    fall = fall or first_order(10e-9)
    time = np.unique(np.concatenate([np.arange(0, stop + 1e-6, 0.05), [point for point, _ in clk]])) * 1e-9
    time = time[time <= stop * 1e-9 + 1e-15]
    code = np.zeros_like(time)
    for change, value in changes:
        code[time >= change * 1e-9] = value
    step = rise(time - edges[0]) - fall(time - edges[1])
    columns = {
        "clk": np.interp(time, [point * 1e-9 for point, _ in clk], [level for _, level in clk]),
        "code": code,
        "ioutp": LEVELS["ioutp_0"] + (LEVELS["ioutp_128"] - LEVELS["ioutp_0"]) * step,
        "ioutn": LEVELS["ioutn_0"] + (LEVELS["ioutn_128"] - LEVELS["ioutn_0"]) * step,
    }
    for name, extra in (("ioutp", outp), ("ioutn", outn)):
        if extra:
            columns[name] = columns[name] + extra(time)
    for name, level in LEVELS.items():
        columns[name] = np.full_like(time, level)
    return time, columns


def write(path, time, columns):
    """A data file as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = ["time"] + list(COLUMNS)
    rows = np.column_stack([time] + [columns[name] for name in COLUMNS])
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(**changes):
    return transient_figures(*waveform(**changes))


# Settling time

def test_first_order_step_against_hand():
    # A first-order step of 128 LSB enters the band of 0.5 LSB at tau ln(128 / 0.5): 2 ns x 5.545 = 11.09 ns.
    # A full band of 1 LSB would give 9.70 ns and a height of 64 LSB 9.70 ns too.
    tau = 2e-9

    def step(after):
        return 1 - np.exp(-np.maximum(after, 0) / tau)

    result = figures(rise=step, fall=step)
    assert result["settling_ns"] == pytest.approx(2 * math.log(256), abs=0.005)
    assert result["hold_error_lsb"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("rise, fall, worse", [
    (19, 18, 19),
    (18, 19, 19),
    (21, 18, 21),
    (18, 21, 21),
    (19, 21, 21),
    (21, 19, 21),
])
def test_worse_step_against_the_limit(rise, fall, worse):
    result = figures(rise=first_order(rise * 1e-9), fall=first_order(fall * 1e-9))
    assert result["settling_ns"] == pytest.approx(worse, abs=0.005)
    assert (result["settling_ns"] <= settling_limit()) == (worse < 20)


def test_step_that_never_happens_fails():
    with pytest.raises(MeasureError, match=r"step 0 to 128: height reached is 0.0 % of the step, below 90 %"):
        figures(rise=lambda after: 0 * after, fall=lambda after: 0 * after)
    with pytest.raises(MeasureError, match=r"step 128 to 0: height reached is 0.0 % of the step"):
        figures(fall=lambda after: 0 * after)


def test_step_below_90_percent_fails():
    with pytest.raises(MeasureError, match=r"step 0 to 128: height reached is 85.0 % of the step, below 90 %"):
        figures(rise=first_order(10e-9, final=0.85))
    # 91 % passes the height and then misses the band
    with pytest.raises(MeasureError, match="step 0 to 128: band missed"):
        figures(rise=first_order(10e-9, final=0.91))


@pytest.mark.parametrize("offset_lsb, fails", [(0.45, False), (0.55, True), (-0.45, False), (-0.55, True)])
def test_step_that_ends_outside_the_band(offset_lsb, fails):
    fall = first_order(10e-9, final=1 + offset_lsb / 128)
    if fails:
        with pytest.raises(MeasureError, match=rf"step 128 to 0: band missed, outp ends {abs(offset_lsb):g} LSB"):
            figures(fall=fall)
    else:
        assert 10 < figures(fall=fall)["settling_ns"] < 30


def test_every_miss_of_a_run_is_reported():
    # a band miss of the first step must not hide an early move before the second edge
    rise = first_order(10e-9, final=1 + 0.54 / 128)
    with pytest.raises(MeasureError) as caught:
        figures(rise=rise, outp=bump(36.5e-9, 0.73))
    message = str(caught.value)
    assert "step 0 to 128: band missed, outp ends 0.54 LSB" in message
    # the first step's 0.54 LSB of offset adds to the 0.73 LSB move
    assert "step 128 to 0: hold before the clk edge fails, outp leaves the old level by 1.27 LSB" in message

    # and in the other order of the two steps
    with pytest.raises(MeasureError) as caught:
        figures(fall=first_order(10e-9, final=1 + 0.6 / 128), outp=bump(4e-9, 0.8))
    message = str(caught.value)
    assert message.index("step 0 to 128: hold before") < message.index("step 128 to 0: band missed, outp ends 0.6 LSB")


def test_step_that_never_happens_reports_both_steps():
    with pytest.raises(MeasureError) as caught:
        figures(rise=lambda after: 0 * after, fall=lambda after: 0 * after)
    message = str(caught.value)
    assert "step 0 to 128: height reached is 0.0 % of the step, below 90 %; step 0 to 128: band missed" in message
    assert "step 128 to 0: outp is inside the band of its final level from the clk edge on" in message


def test_slow_step_reads_its_own_time():
    # R7: a step that needs 26 ns is 2 LSB off after 20 ns and must read 26 ns, not a level taken from its end
    result = figures(rise=first_order(26e-9))
    assert result["settling_ns"] == pytest.approx(26, abs=0.005)
    assert result["settling_ns"] > settling_limit()


# Latch hold

def test_latch_that_passes_the_code_before_the_edge_fails():
    # a transparent latch starts each step at the code change instead of the clk edge
    early = first_order(10e-9)
    with pytest.raises(MeasureError, match=r"step 0 to 128: hold before the clk edge fails, outp leaves the old level"):
        figures(rise=lambda after: early(after + 2e-9))
    with pytest.raises(MeasureError, match=r"step 128 to 0: hold before the clk edge fails"):
        figures(fall=lambda after: early(after + 2e-9))


@pytest.mark.parametrize("centre, height, fails", [
    (4e-9, 0.45, False), (4e-9, 0.55, True), (4e-9, -0.55, True),
    (36.5e-9, 0.45, False), (36.5e-9, -0.55, True),
])
def test_excursion_before_the_edge(centre, height, fails):
    if fails:
        with pytest.raises(MeasureError, match=rf"hold before the clk edge fails, outp leaves the old level by "
                                               rf"{abs(height):g} LSB"):
            figures(outp=bump(centre, height))
    else:
        assert figures(outp=bump(centre, height))["settling_ns"] == pytest.approx(10, abs=0.005)


@pytest.mark.parametrize("start, fails", [(4.977e-9, False), (4.960e-9, True), (4.950e-9, True)])
def test_kick_of_the_rising_clk_belongs_to_the_step(start, fails):
    # clk rises from 4.96 ns to 5.04 ns and passes 10 % of its swing at 4.968 ns
    def kick(time):
        return np.where(time >= start, -1.5 * LSB * np.exp(-np.maximum(time - start, 0) / 0.1e-9), 0.0)

    if fails:
        with pytest.raises(MeasureError, match=r"step 0 to 128: hold before the clk edge fails, outp leaves the old level"):
            figures(outp=kick)
    else:
        assert figures(outp=kick)["settling_ns"] == pytest.approx(10, abs=0.005)


def test_clk_edge_from_mid_level_fails():
    clk = [(0, VDD), (0.96, VDD), (1.04, 0.3), (4.96, 0.3), (5.04, VDD), (9.96, VDD), (10.04, 0), (37.46, 0),
           (37.54, VDD), (42.46, VDD), (42.54, 0)]
    with pytest.raises(MeasureError, match=r"clk: the edge at [0-9.]+ ns does not rise from below 10%"):
        figures(clk=clk)


@pytest.mark.parametrize("outp, outn, worst", [
    (0.49, 0.2, 0.49),
    (0.51, 0.2, 0.51),
    (0.2, 0.49, 0.49),
    (0.2, -0.51, 0.51),
    (0.3, 0.45, 0.45),
    (-0.45, 0.3, 0.45),
])
def test_hold_excursion_on_each_output(outp, outn, worst):
    result = figures(outp=bump(71e-9, outp), outn=bump(73e-9, outn))
    assert result["hold_error_lsb"] == pytest.approx(worst, abs=1e-4)
    assert (result["hold_error_lsb"] <= HOLD_LIMIT) == (worst < 0.5)
    assert result["settling_ns"] == pytest.approx(10, abs=0.005)


def test_hold_window_ends_after_ten_ns():
    # an excursion 10.5 ns after the inversion is outside the window, one at 9.5 ns inside
    assert figures(outp=bump(78.5e-9, 2, width=0.1e-9))["hold_error_lsb"] < 1e-3
    assert figures(outp=bump(77.5e-9, 2, width=0.1e-9))["hold_error_lsb"] == pytest.approx(2, abs=1e-3)


# Bench sequence

def test_run_that_ends_early_fails():
    with pytest.raises(MeasureError, match=r"hold: the run ends 9.5 ns after the inversion"):
        figures(stop=77.5)
    with pytest.raises(MeasureError, match=r"code sequence: the bench applies 0, 128, 0, where 0, 128, 0, 255"):
        figures(stop=60.0)


def test_clk_held_high_fails():
    with pytest.raises(MeasureError, match=r"clk: 0 rising edges"):
        figures(clk=[(0, VDD), (STOP, VDD)])


def test_clk_low_at_the_start_fails():
    with pytest.raises(MeasureError, match=r"clk: low at the start"):
        figures(clk=[(0, 0)] + CLK[2:])


def test_code_change_while_clk_is_high_fails():
    with pytest.raises(MeasureError, match=r"clk: high when the code changes at 35.5 ns"):
        figures(clk=CLK[:7] + [(34.96, 0), (35.04, VDD), (42.46, VDD), (42.54, 0)])


def test_window_shorter_than_30_ns_fails():
    clk = [(0, VDD), (0.96, VDD), (1.04, 0), (4.96, 0), (5.04, VDD), (9.96, VDD), (10.04, 0), (29.96, 0),
           (30.04, VDD), (34.96, VDD), (35.04, 0)]
    with pytest.raises(MeasureError, match=r"step 0 to 128: the next code change comes 23 ns after its clk edge"):
        figures(clk=clk, changes=[(3.0, 128), (28.0, 0), (68.0, 255)], edges=(5e-9, 30e-9))


def test_other_codes_fail():
    with pytest.raises(MeasureError, match=r"code sequence: the bench applies 0, 127, 0, 255"):
        figures(changes=[(3.0, 127), (35.5, 0), (68.0, 255)])


def test_levels_that_do_not_rise_fail():
    time, columns = waveform()
    columns["ioutp_128"] = columns["ioutp_0"].copy()
    with pytest.raises(MeasureError, match=r"LSB: outp does not rise from code 0 to code 128"):
        transient_figures(time, columns)
    time, columns = waveform()
    columns["ioutn_0"][-1] *= 1.001
    with pytest.raises(MeasureError, match=r"ioutn_0 changes down its column"):
        transient_figures(time, columns)


# Files and the command line

def test_file_and_command_line(tmp_path, capsys, monkeypatch):
    path = write(tmp_path / "settle_0.data", *waveform(rise=first_order(12e-9), fall=first_order(9e-9)))
    assert settle_figures(path)["settling_ns"] == pytest.approx(12, abs=0.005)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["settle"]) == 0
    output = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in output] == ["settling_ns", "hold_error_lsb"]
    assert float(output[0].split(" = ")[1]) == pytest.approx(12, abs=0.005)


def garble(text):
    lines = text.splitlines()
    lines[500] = lines[500].replace("e-04", "e-0x", 1)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit, message", [
    (None, "cannot read the file"),
    (lambda text: "", "the file is empty"),
    (garble, r"line 501: \w+ is '[^']*e-0x', not a number"),
    (lambda text: text.replace("ioutn_128", "ioutn_12"), "no column ioutn_128"),
    (lambda text: text.replace(" time ", " ", 1).split("\n", 1)[1], "no header of vector names"),
    (lambda text: "\n".join(text.splitlines()[:300]) + "\n", "code sequence: the bench applies 0, 128, where"),
])
def test_missing_or_garbled_file_fails(tmp_path, capsys, edit, message):
    path = tmp_path / "settle_0.data"
    if edit:
        text = write(tmp_path / "whole.data", *waveform()).read_text()
        path.write_text(edit(text))
    with pytest.raises(MeasureError, match=message):
        settle_figures(path)
    assert main(["settle", str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: ")


# CACE script

def test_cace_script_gives_seconds():
    spec = importlib.util.spec_from_file_location("cace_settle", SCRIPTS / "settle.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    time, columns = waveform(rise=first_order(12e-9))
    results = {"time": list(time)} | {name: list(values) for name, values in columns.items()}
    assert module.postprocess(results, {})["settling"] == [pytest.approx(12e-9, abs=5e-12)]
    del results["ioutp"]
    with pytest.raises(MeasureError, match="no column ioutp"):
        module.postprocess(results, {})


# Deck on a behavioural stand-in for the core

def stand_in_deck(bench_deck, transparent=()):
    """The settle deck on a core whose latches are ideal switches onto a hold capacitor.

    Each output current follows the latched bits at once, so outp settles with the 1 ns of its load.
    Bits listed in transparent bypass their latch.
    """
    lines = bench_deck("settle").splitlines()
    top = lines[:next(number for number, line in enumerate(lines) if line.lower().startswith(".subckt"))]
    pins = " ".join(f"d{bit}" for bit in range(7, -1, -1))
    core = [f".subckt dac8_core vdd vss {pins} clk iref outp outn", "rref iref vss 100k",
            ".model latch sw vt=0.6 vh=0.05 ron=10 roff=1e12"]
    for bit in range(8):
        if bit in transparent:
            core.append(f"rq{bit} d{bit} q{bit} 10")
        else:
            core.append(f"s{bit} d{bit} q{bit} clk vss latch")
        core.append(f"cq{bit} q{bit} vss 1f")
    units = " + ".join(f"{2 ** bit} * v(q{bit})" for bit in range(8))
    core += [f"bp outp vss i = 1u * ({units}) / v(vdd)",
             f"bn outn vss i = 1u * (255 - ({units}) / v(vdd))",
             ".ends"]
    return ["* settle deck with a stand-in core", ".param vdd=1.2"] + top[1:] + core + [".end"]


def run_stand_in(tmp_path, lines):
    from tersize.spice import run_deck

    run_deck("\n".join(lines) + "\n", tmp_path, timeout=120)
    return tmp_path / "settle_0.data"


def test_deck_on_a_stand_in_against_hand(bench_deck, tmp_path):
    # the stand-in's output is a current step into 1 kohm and 1 pF, which enters the band 1 ns x ln(256) after
    # its clk edge
    result = settle_figures(run_stand_in(tmp_path, stand_in_deck(bench_deck)))
    assert result["settling_ns"] == pytest.approx(math.log(256), abs=0.1)
    assert result["hold_error_lsb"] < 0.01


def test_deck_on_a_stand_in_with_a_transparent_msb_latch(bench_deck, tmp_path):
    with pytest.raises(MeasureError, match="step 0 to 128: hold before the clk edge fails"):
        settle_figures(run_stand_in(tmp_path, stand_in_deck(bench_deck, transparent=[7])))


def test_deck_on_a_stand_in_with_transparent_lower_latches(bench_deck, tmp_path):
    # d[6:0] stay at 0 through both steps, so only the hold case sees their latches pass the code
    result = settle_figures(run_stand_in(tmp_path, stand_in_deck(bench_deck, transparent=range(7))))
    assert result["settling_ns"] == pytest.approx(math.log(256), abs=0.1)
    assert result["hold_error_lsb"] == pytest.approx(127, abs=0.5)
    assert result["hold_error_lsb"] > HOLD_LIMIT


def test_deck_levels_come_from_operating_points(bench_deck):
    text = bench_deck("settle")
    control = text[text.index(".control"):text.index(".endc")]
    assert re.search(r"^op\nalter @vmsb\[dc\] = high\nop\nalter @vmsb\[dc\] = 0\n", control, re.M)
    assert control.index("op\n") < control.index("tran ")
    assert "set wr_vecnames" in control


def test_deck_solves_with_sparse(bench_deck):
    text = bench_deck("settle")
    control = text[text.index(".control"):text.index(".endc")]
    assert re.search(r"^option sparse$", control, re.M)
    assert not re.search(r"^option klu", control, re.M | re.I)

import importlib.util
import re
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tersize.measure import MeasureError, main
from tersize.measure.glitch import area_pvs, glitch_area_pvs, glitch_figures, rising_edges

ROOT = Path(__file__).resolve().parents[1]

# The timing of the glitch testbench: clk rises at 3 ns and 37 ns with 80 ps edges
VDD = 1.2
EDGE = 80e-12
PERIOD = 34e-9
FIRST_EDGE = 3e-9 + EDGE / 2
END = 69e-9
LEVELS = (1.073, 1.072, 1.071)
STEP = -1e-3
TAU = 1.9e-9
DELAY = 0.3e-9


def clk_wave(time, shift=0.0):
    corners = [0, 1e-9, 1e-9 + EDGE, 3e-9, 3e-9 + EDGE, 35e-9 + shift, 35e-9 + EDGE + shift, 37e-9 + shift,
               37e-9 + EDGE + shift]
    values = [VDD, VDD, 0, 0, VDD, VDD, 0, 0, VDD]
    return np.interp(time, corners, values)


def step(time, start, height=STEP, tau=TAU):
    return np.where(time > start, height * -np.expm1(-(time - start) / tau), 0.0)


def grid(*corners, spacing=5e-12):
    """A time grid that holds every corner of the hand-made pieces, so that linear pieces are exact."""
    return np.unique(np.concatenate([np.arange(0, END + spacing / 2, spacing), np.asarray(corners, dtype=float)]))


def pulse(time, points):
    """A piecewise-linear deviation through (time, value) points, zero outside them."""
    moments, values = zip(*points)
    return np.interp(time, moments, values, left=0, right=0)


def run(time, glitch_delay=DELAY, reference_delay=DELAY, extra=None, levels=LEVELS, clk_shift=0.0):
    first, middle, last = levels
    outp = first + step(time, FIRST_EDGE + glitch_delay, middle - first)
    outp = outp + step(time, FIRST_EDGE + PERIOD + clk_shift + reference_delay, last - middle)
    if extra is not None:
        outp = outp + extra
    return outp, clk_wave(time, clk_shift)


def measured(time, outp, clk, levels=LEVELS):
    return glitch_area_pvs(time, outp, clk, levels)


def spec_limit(row, bound):
    limits = tomllib.loads((ROOT / "signoff/dac8.limits.toml").read_text())
    return next(spec[bound] for spec in limits["spec"] if spec["name"] == row)


# Hand integrals

def test_rectangle_by_hand():
    time = [0, 1e-9, 1e-9 + 1e-15, 3e-9, 3e-9 + 1e-15, 4e-9]
    assert area_pvs(time, [0, 0, 2e-3, 2e-3, 0, 0]) == pytest.approx(4.0, rel=1e-9)


def test_triangle_by_hand():
    assert area_pvs([0, 0.5e-9, 1e-9], [0, -4e-3, 0]) == pytest.approx(2.0, rel=1e-12)


def test_crossing_segment_counts_both_triangles():
    # from +1 mV to -3 mV over 4 ns: zero at 1 ns, so 0.5 + 4.5 pV*s
    assert area_pvs([0, 4e-9], [1e-3, -3e-3]) == pytest.approx(5.0, rel=1e-12)


def test_clk_edges_at_half_swing():
    time = grid()
    assert rising_edges(time, clk_wave(time)) == pytest.approx([3.04e-9, 37.04e-9], abs=1e-15)


# The step and its reference

def test_clean_step_reads_zero():
    time = grid()
    assert measured(time, *run(time)) == pytest.approx(0, abs=1e-6)


def test_clean_step_without_the_subtraction():
    # The deviation from the final level alone holds the step itself: 1 mV x 1.9 ns = 1.9 pV*s
    time = grid()
    outp, _ = run(time, glitch_delay=0)
    window = (time >= FIRST_EDGE) & (time <= PERIOD)
    assert area_pvs(time[window], outp[window] - LEVELS[1]) == pytest.approx(1.9, rel=1e-3)


@pytest.mark.parametrize("extra, area", [
    # 2 mV for 0.5 ns as the switches move, then a 4 mV triangle of 1 ns at the bottom of the step
    ([(4e-9, 0), (4e-9 + 1e-15, 2e-3), (4.5e-9, 2e-3), (4.5e-9 + 1e-15, 0)], 1.0),
    ([(5e-9, 0), (5.5e-9, -4e-3), (6e-9, 0)], 2.0),
])
def test_glitch_on_the_step_by_hand(extra, area):
    time = grid(*(moment for moment, _ in extra))
    assert measured(time, *run(time, extra=pulse(time, extra))) == pytest.approx(area, rel=1e-4)


def test_doublet_counts_both_halves():
    doublet = [(4e-9, 0), (4.5e-9, 3e-3), (5e-9, 0), (5.5e-9, -3e-3), (6e-9, 0)]
    time = grid(*(moment for moment, _ in doublet))
    assert measured(time, *run(time, extra=pulse(time, doublet))) == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("shift", [0.5e-9, -0.5e-9])
def test_reference_late_or_early_shows_as_area(shift):
    # A step 0.5 ns away from its reference leaves 1 mV x 0.5 ns, whichever comes first, so the
    # measure does not slide its reference onto the measured step
    time = grid()
    assert measured(time, *run(time, reference_delay=DELAY + shift)) == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("shift", [0.5e-9, -0.5e-9])
def test_reference_off_in_time_adds_to_a_glitch(shift):
    # 1 pV*s of feedthrough at the clk fall and a reference 0.5 ns off: 1.5 pV*s either way
    feedthrough = [(1e-9, 0), (1.5e-9, 4e-3), (1.5e-9 + 1e-15, 0)]
    time = grid(*(moment for moment, _ in feedthrough))
    outp, clk = run(time, reference_delay=DELAY + shift, extra=pulse(time, feedthrough))
    assert measured(time, outp, clk) == pytest.approx(1.5, rel=1e-3)


def test_reference_follows_its_own_clk_edge():
    time = grid()
    assert measured(time, *run(time, clk_shift=-0.5e-9)) == pytest.approx(0, abs=1e-6)


def test_reference_scaled_to_the_measured_step():
    # a reference step 10 % short of the measured one has the same shape
    levels = (1.073, 1.072, 1.0711)
    time = grid()
    assert measured(time, *run(time, levels=levels), levels=levels) == pytest.approx(0, abs=1e-6)


# Limit of the stretch row

@pytest.mark.parametrize("area", [1.99, 2.01])
def test_just_inside_and_past_the_limit(area):
    width = area * 1e-12 / 2e-3
    extra = [(4e-9, 0), (4e-9 + 1e-15, 2e-3), (4e-9 + width, 2e-3), (4e-9 + width + 1e-15, 0)]
    time = grid(*(moment for moment, _ in extra))
    figure = measured(time, *run(time, extra=pulse(time, extra)))
    assert figure == pytest.approx(area, rel=1e-4)
    assert (figure <= spec_limit("glitch_area", "max")) == (area < 2)


# Refused runs

def refused(time, outp, clk, levels=LEVELS, match=None):
    with pytest.raises(MeasureError, match=match):
        glitch_area_pvs(time, outp, clk, levels)


def test_rising_steps_fail():
    time = grid()
    levels = tuple(reversed(LEVELS))
    refused(time, *run(time, levels=levels), levels=levels, match="must fall")


@pytest.mark.parametrize("ratio, passes", [(0.51, True), (0.49, False), (1.99, True), (2.01, False)])
def test_reference_step_just_inside_and_past_its_size(ratio, passes):
    levels = (LEVELS[0], LEVELS[1], LEVELS[1] + ratio * STEP)
    time = grid()
    if passes:
        assert measured(time, *run(time, levels=levels), levels=levels) == pytest.approx(0, abs=1e-6)
    else:
        refused(time, *run(time, levels=levels), levels=levels, match="times the measured one")


@pytest.mark.parametrize("offset, passes", [(0.045, True), (0.055, False)])
def test_first_window_just_settled_and_not(offset, passes):
    # outp held off its final level from 30 to 34.5 ns, which the first window sees for 4 ns and the
    # reference for its first 0.5 ns: 0.045 mV x 4.5 ns = 0.2025 pV*s
    hold = [(30e-9, 0), (30e-9 + 1e-15, -offset * STEP), (34.5e-9, -offset * STEP), (34.5e-9 + 1e-15, 0)]
    time = grid(*(moment for moment, _ in hold))
    outp, clk = run(time, extra=pulse(time, hold))
    if passes:
        assert measured(time, outp, clk) == pytest.approx(0.2025, rel=1e-3)
    else:
        refused(time, outp, clk, match="end of the first step")


@pytest.mark.parametrize("place, match", [(0, "start of the first step"), (1, "end of the first step"),
                                          (2, "end of the reference step")])
def test_level_off_its_operating_point_fails(place, match):
    levels = list(LEVELS)
    time = grid()
    outp, clk = run(time)
    levels[place] += 0.1e-3
    refused(time, outp, clk, levels=tuple(levels), match=match)


def test_slow_step_fails():
    time = grid()
    outp = LEVELS[0] + step(time, FIRST_EDGE, STEP, tau=12e-9) + step(time, FIRST_EDGE + PERIOD, STEP, tau=12e-9)
    refused(time, outp, clk_wave(time), match="end of the first step")


def test_one_or_three_clk_edges_fail():
    time = grid()
    outp, clk = run(time)
    refused(time, outp, np.where(time > 20e-9, VDD, clk), match="clk rises 1 times")
    refused(time, outp, np.where((time > 20e-9) & (time < 21e-9), 0, clk), match="clk rises 3 times")
    refused(time, outp, np.full_like(time, VDD), match="never moves")


def test_short_run_fails():
    time = grid()
    keep = time < 60e-9
    refused(time[keep], *(wave[keep] for wave in run(time)), match="two windows")


def test_time_that_does_not_rise_fails():
    time = grid()
    outp, clk = run(time)
    time[100] = time[99]
    refused(time, outp, clk, match="does not rise at point 100")


def test_unequal_lengths_fail():
    time = grid()
    outp, clk = run(time)
    refused(time, outp[:-1], clk, match="values for")


# Files

def write_run(path, time, outp, clk, levels=LEVELS, columns=("outp", "clk", "level_127", "level_128", "level_129")):
    values = {"outp": outp, "clk": clk}
    for name, value in zip(("level_127", "level_128", "level_129"), levels):
        values[name] = np.full_like(time, value)
    lines = [" ".join(["time"] + list(columns))]
    lines += [" ".join(f"{value:.12e}" for value in [moment] + [values[name][place] for name in columns])
              for place, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_file_and_command_line(tmp_path, capsys, monkeypatch):
    extra = [(5e-9, 0), (5.5e-9, -4e-3), (6e-9, 0)]
    time = grid(*(moment for moment, _ in extra), spacing=20e-12)
    path = write_run(tmp_path / "glitch_0.data", time, *run(time, extra=pulse(time, extra)))
    assert glitch_figures(path)["glitch_area_pvs"] == pytest.approx(2.0, rel=1e-4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["glitch"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "glitch_area_pvs" and float(value) == pytest.approx(2.0, rel=1e-4)


def test_missing_or_garbled_files_fail(tmp_path, capsys):
    time = grid(spacing=50e-12)
    outp, clk = run(time)
    no_clk = write_run(tmp_path / "no_clk.data", time, outp, clk,
                       columns=("outp", "level_127", "level_128", "level_129"))
    good = write_run(tmp_path / "good.data", time, outp, clk).read_text().splitlines()
    garbled = tmp_path / "garbled.data"
    garbled.write_text("\n".join(good[:50] + [good[50].replace("e-", "x-", 1)] + good[51:]) + "\n")
    drifting = tmp_path / "drifting.data"
    drifting.write_text("\n".join(good[:50] + [good[50][:-1] + "9"] + good[51:]) + "\n")
    nan = tmp_path / "nan.data"
    fields = good[50].split()
    nan.write_text("\n".join(good[:50] + [" ".join(fields[:1] + ["nan"] + fields[2:])] + good[51:]) + "\n")

    for path, match in [(tmp_path / "absent.data", "cannot read"), (no_clk, "no column clk"),
                        (garbled, "line 51"), (drifting, "changes along the run"), (nan, "line 51")]:
        with pytest.raises(MeasureError, match=match):
            glitch_figures(path)
        assert main(["glitch", str(path)]) == 1
        output = capsys.readouterr()
        assert output.out == "" and output.err.startswith("error: ")


# The built deck on a stand-in for the core

# Each bit passes through a held node that follows d with a time constant while clk is high, and
# each unit's current is linear in its node. With equal time constants the 127 units that leave and
# the 128 that arrive sum to a 1-unit first-order step, so the major carry has no glitch. A slower
# MSB holds back 128 units x 1 uA x 1 kOhm for the extra time constant: 0.128 V x 20 ps = 2.56 pV*s.
STAND_IN_TAU = 1e-9


def stand_in_deck(bench_deck, msb_tau):
    lines = bench_deck("glitch").splitlines()
    top = lines[:next(number for number, line in enumerate(lines) if line.lower().startswith(".subckt"))]
    pins = " ".join(f"d{bit}" for bit in range(7, -1, -1))
    core = [f".subckt dac8_core vdd vss {pins} clk iref outp outn"]
    for bit in range(8):
        tau = msb_tau if bit == 7 else STAND_IN_TAU
        core += [f"bq{bit} vss q{bit} i = (v(d{bit}) - v(q{bit})) * v(clk) / {VDD} * 1e-3",
                 f"cq{bit} q{bit} vss {tau * 1e-3:.6g}", f"rq{bit} q{bit} vss 1e12"]
    units = " + ".join(f"{2 ** bit} * v(q{bit}) / {VDD}" for bit in range(8))
    core += [f"bp outp vss i = 1u * ({units})", f"bn outn vss i = 1u * (255 - ({units}))", "rref iref vss 100k",
             ".ends"]
    return "\n".join(["* glitch deck with a stand-in core", f".param vdd={VDD}"] + top[1:] + core + [".end"]) + "\n"


@pytest.mark.parametrize("msb_tau, area", [(STAND_IN_TAU, 0.0), (STAND_IN_TAU + 20e-12, 2.56)])
def test_built_deck_on_a_stand_in(bench_deck, tmp_path, msb_tau, area):
    from tersize.spice import run_deck

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run_deck(stand_in_deck(bench_deck, msb_tau), tmp_path, timeout=120)
    figure = glitch_figures(tmp_path / "glitch_0.data")["glitch_area_pvs"]
    assert figure == pytest.approx(area, abs=0.005 * max(area, 1))


def test_deck_solves_with_sparse(bench_deck):
    text = bench_deck("glitch")
    control = text[text.index(".control"):text.index(".endc")]
    assert re.search(r"^option sparse$", control, re.M)
    assert not re.search(r"^option klu", control, re.M | re.I)


# CACE postprocess script

def load_script():
    spec = importlib.util.spec_from_file_location("cace_glitch", ROOT / "designs/dac8/cace/scripts/glitch.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_cace_script_gives_the_area_as_written():
    extra = [(5e-9, 0), (5.5e-9, -4e-3), (6e-9, 0)]
    time = grid(*(moment for moment, _ in extra), spacing=20e-12)
    outp, clk = run(time, extra=pulse(time, extra))
    results = {"time": list(time), "outp": list(outp), "clk": list(clk)}
    results |= {name: [value] * time.size for name, value in zip(("level_127", "level_128", "level_129"), LEVELS)}
    script = load_script()
    assert script.postprocess(results, {"pvt": "tt_27C_1v20"}) == {"glitch_area": [pytest.approx(2.0, rel=1e-4)]}
    del results["clk"]
    with pytest.raises(KeyError):
        script.postprocess(results, {"pvt": "tt_27C_1v20"})

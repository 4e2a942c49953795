import importlib.util
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from signoff_runs import corner_figures, signoff_sim
from tersize.measure import MeasureError, main
from tersize.measure.zout import cell_zout_mohm, zout_figures

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/zout"
FREQUENCY = np.array([1.0, 10.0, 100.0])
FULL_SCALE = 255e-6


def spec_min(row):
    limits = tomllib.loads((ROOT / "signoff/dac8.limits.toml").read_text())
    return next(spec["min"] for spec in limits["spec"] if spec["name"] == row)


def flat(ohms, current=FULL_SCALE):
    return FREQUENCY, np.full(3, ohms), np.full(3, current)


def one_pole(ohms, pole):
    return FREQUENCY, ohms / np.sqrt(1 + (FREQUENCY / pole) ** 2), np.full(3, FULL_SCALE)


# Hand values

def test_cell_impedance_by_hand():
    # 25 MOhm at outp with 255 cells in parallel: 255 x 25 MOhm = 6375 MOhm a cell
    assert cell_zout_mohm(*flat(25e6)) == pytest.approx(6375, rel=1e-12)


def test_lowest_frequency_is_read():
    # a pole at 2 kHz lowers 100 Hz by 0.12 %, and 1 Hz stands for DC
    frequency, zmag, iout = one_pole(25e6, 2e3)
    assert zmag[-1] / zmag[0] == pytest.approx(0.99875, abs=1e-5)
    assert cell_zout_mohm(frequency, zmag, iout) == pytest.approx(6375 / np.sqrt(1 + 0.5e-3**2), rel=1e-12)


@pytest.mark.parametrize("pole, passes", [(310, True), (298, False)])
def test_band_just_flat_and_not(pole, passes):
    # 100 Hz falls by 4.8 % under a pole at 310 Hz and by 5.2 % under one at 298 Hz
    if passes:
        assert cell_zout_mohm(*one_pole(25e6, pole)) == pytest.approx(6375, rel=1e-5)
    else:
        with pytest.raises(MeasureError, match="does not reach DC"):
            cell_zout_mohm(*one_pole(25e6, pole))


@pytest.mark.parametrize("cell", [999.0, 1001.0])
def test_just_inside_and_past_the_limit(cell):
    figure = cell_zout_mohm(*flat(cell * 1e6 / 255))
    assert figure == pytest.approx(cell, rel=1e-12)
    assert (figure >= spec_min("cell_zout")) == (cell > 1000)


@pytest.mark.parametrize("current, passes", [(229.6e-6, True), (229.4e-6, False), (280.4e-6, True),
                                             (280.6e-6, False), (128e-6, False)])
def test_run_must_be_at_code_255(current, passes):
    if passes:
        assert cell_zout_mohm(*flat(25e6, current)) == pytest.approx(6375, rel=1e-12)
    else:
        with pytest.raises(MeasureError, match="not code 255"):
            cell_zout_mohm(*flat(25e6, current))


@pytest.mark.parametrize("frequency, zmag, iout, match", [
    (FREQUENCY, [25e6, 0, 25e6], np.full(3, FULL_SCALE), "not positive"),
    (FREQUENCY, [-25e6] * 3, np.full(3, FULL_SCALE), "not positive"),
    (FREQUENCY, [25e6, np.nan, 25e6], np.full(3, FULL_SCALE), "finite"),
    ([1.0, 100.0, 10.0], [25e6] * 3, np.full(3, FULL_SCALE), "rise"),
    ([0.0, 10.0, 100.0], [25e6] * 3, np.full(3, FULL_SCALE), "positive"),
    ([1.0], [25e6], [FULL_SCALE], "at least two"),
    (FREQUENCY, [25e6] * 2, np.full(3, FULL_SCALE), "at least two"),
    (FREQUENCY, [25e6] * 3, [FULL_SCALE, FULL_SCALE, 250e-6], "changes along the run"),
])
def test_refused_runs(frequency, zmag, iout, match):
    with pytest.raises(MeasureError, match=match):
        cell_zout_mohm(frequency, zmag, iout)


# Files

def write_run(path, rows, header="frequency zmag iout"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")
    return path


def test_file_and_command_line(tmp_path, capsys, monkeypatch):
    path = write_run(tmp_path / "zout_0.data", zip(*flat(25e6)))
    assert zout_figures(path) == {"cell_zout_mohm": pytest.approx(6375, rel=1e-9)}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["zout"]) == 0
    assert capsys.readouterr().out == "cell_zout_mohm = 6375\n"


def test_missing_or_garbled_files_fail(tmp_path, capsys):
    cases = [
        (tmp_path / "absent.data", "cannot read"),
        (write_run(tmp_path / "no_current.data", [(f, 25e6) for f in FREQUENCY], "frequency zmag"), "no column iout"),
        (write_run(tmp_path / "no_header.data", zip(*flat(25e6)), "1 2 3"), "no header"),
        (write_run(tmp_path / "low_code.data", zip(*flat(25e6, 127e-6))), "not code 255"),
    ]
    garbled = tmp_path / "garbled.data"
    garbled.write_text("frequency zmag iout\n1 2.5e7 2.55e-4\n10 2.5e7\n100 2.5e7 2.55e-4\n")
    cases.append((garbled, "line 3"))
    for path, match in cases:
        with pytest.raises(MeasureError, match=match):
            zout_figures(path)
        assert main(["zout", str(path)]) == 1
        output = capsys.readouterr()
        assert output.out == "" and output.err.startswith("error: ") and path.name in output.err


# The built deck on a stand-in for the core

def stand_in_deck(bench_deck, bits=range(8)):
    """The zout deck on a core that sinks 1 uA a unit from a current source with 20 MOhm and 1 pF beside it."""
    lines = bench_deck("zout").splitlines()
    top = lines[:next(number for number, line in enumerate(lines) if line.lower().startswith(".subckt"))]
    pins = " ".join(f"d{bit}" for bit in range(7, -1, -1))
    units = " + ".join(f"{2 ** bit} * (v(d{bit}) > v(vdd) / 2 ? 1 : 0)" for bit in bits)
    core = [
        f".subckt dac8_core vdd vss {pins} clk iref outp outn",
        f"bp outp vss i = 1u * ({units})",
        "rp outp vss 20meg",
        "cp outp vss 1p",
        f"bn outn vss i = 1u * (255 - ({units}))",
        "rref iref vss 100k",
        ".ends",
    ]
    return "\n".join(["* zout deck with a stand-in core", ".param vdd=1.2"] + top[1:] + core + [".end"]) + "\n"


def test_built_deck_on_a_stand_in(bench_deck, tmp_path):
    from tersize.spice import run_deck

    run_deck(stand_in_deck(bench_deck), tmp_path, timeout=60)
    # 255 x 20 MOhm
    assert zout_figures(tmp_path / "zout_0.data") == {"cell_zout_mohm": pytest.approx(5100, rel=1e-6)}


def test_built_deck_with_a_dead_msb_fails(bench_deck, tmp_path):
    from tersize.spice import run_deck

    run_deck(stand_in_deck(bench_deck, bits=range(7)), tmp_path, timeout=60)
    with pytest.raises(MeasureError, match="not code 255"):
        zout_figures(tmp_path / "zout_0.data")


def test_deck_solves_with_sparse(bench_deck):
    text = bench_deck("zout")
    control = text[text.index(".control"):text.index(".endc")]
    assert re.search(r"^option sparse$", control, re.M)
    assert not re.search(r"^option klu", control, re.M | re.I)


# The real core against the droop of the unit testbench at tt_27C_1v20

# A listed miss. The segments' cascodes are drawn in 8.28 um fingers and the unit's in one of
# 2.07 um, and the wider fingers have about 15 % more gm/gds in the kit's models, so the core
# read 8686 MOhm against 6321 MOhm from the unit's droop (1.37).
@pytest.mark.xfail(strict=True, reason="segment cascode fingers are wider than the unit's")
def test_cell_impedance_against_the_unit_droop(built_design, tmp_path):
    stdout = signoff_sim(CASES / "zout.toml", ["unit", "zout"], tmp_path)
    unit, zout = corner_figures(stdout, "unit"), corner_figures(stdout, "zout")

    # 50 mV across the unit moves its current by droop_pct of iout_ua
    unit_ohms = 0.05 / (unit["iout_ua"] * 1e-6 * unit["droop_pct"] / 100)
    assert 0.8 < zout["cell_zout_mohm"] * 1e6 / unit_ohms < 1.2


# CACE postprocess script

def test_cace_script_gives_ohms():
    spec = importlib.util.spec_from_file_location("cace_zout", ROOT / "designs/dac8/cace/scripts/zout.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    frequency, zmag, iout = flat(25e6)
    results = {"frequency": list(frequency), "zmag": list(zmag), "iout": list(iout)}
    # CACE scales the limit of 1000 MOhm to Ohm, so the script answers in Ohm
    assert script.postprocess(results, {"pvt": "tt_27C_1v20"}) == {"zout": [pytest.approx(6375e6, rel=1e-12)]}
    results["iout"] = [127e-6] * 3
    with pytest.raises(MeasureError, match="not code 255"):
        script.postprocess(results, {"pvt": "tt_27C_1v20"})

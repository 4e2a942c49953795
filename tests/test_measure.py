import importlib.util
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tersize.measure import (MeasureError, dc_figures, full_scale_outn_ua, full_scale_ua, inl_dnl, inl_dnl_outn, main,
                             read_table, split_runs, supply_figures, supply_ua, transfer, transfer_figures, worst)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/measure"
SCRIPTS = ROOT / "designs/dac8/cace/scripts"
CODES = np.arange(256)
UNIT = 1e-6
LEAKAGE = 3e-9


def spec_max(row):
    limits = tomllib.loads((ROOT / "signoff/dac8.limits.toml").read_text())
    return next(spec["max"] for spec in limits["spec"] if spec["name"] == row)


def ideal(units=CODES):
    return LEAKAGE + UNIT * np.asarray(units, dtype=float)


def with_code_error(errors):
    """outp with single codes off the line by the given LSB, endpoints left in place."""
    units = CODES.astype(float)
    for code, error in errors.items():
        units[code] += error
    return ideal(units)


def with_step_error(errors):
    """outp whose steps are off by the given LSB, the others shortened so that the fit LSB stays 1 uA."""
    steps = np.ones(255)
    for step, error in errors.items():
        steps[step] += error
    rest = [step for step in range(255) if step not in errors]
    steps[rest] -= sum(errors.values()) / len(rest)
    return ideal(np.concatenate([[0.0], np.cumsum(steps)]))


def load_script(name):
    spec = importlib.util.spec_from_file_location(f"cace_{name}", SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Hand transfer

def test_four_bit_by_hand():
    # Codes 0 to 7 give 10 + k uA and codes 8 to 15 give 10.6 + k uA, so the step from 7 to 8 is
    # 1.6 uA. The endpoint fit spans 15.6 uA in 15 steps, LSB = 1.04 uA. INL[7] = 7 / 1.04 - 7 =
    # -0.26923 and INL[8] = 8.6 / 1.04 - 8 = +0.26923. DNL[7] = 1.6 / 1.04 - 1 = 0.53846, and every
    # other step is 1 / 1.04 - 1 = -0.03846.
    units = np.arange(16) + 10 + 0.6 * (np.arange(16) >= 8)
    inl, dnl = inl_dnl(units * UNIT)
    assert inl[7] == pytest.approx(-0.269231, abs=1e-6)
    assert inl[8] == pytest.approx(0.269231, abs=1e-6)
    assert inl[0] == pytest.approx(0, abs=1e-12) and inl[15] == pytest.approx(0, abs=1e-12)
    assert dnl[7] == pytest.approx(0.538462, abs=1e-6)
    assert np.delete(dnl, 7) == pytest.approx(np.full(14, -0.038462), abs=1e-6)
    assert worst(inl) == pytest.approx(0.269231, abs=1e-6)
    assert worst(dnl) == pytest.approx(0.538462, abs=1e-6)


def test_gain_and_offset_only():
    inl, dnl = inl_dnl(20e-9 + 1.07e-6 * CODES)
    assert inl.shape == (256,) and dnl.shape == (255,)
    assert np.max(np.abs(inl)) < 1e-9
    assert np.max(np.abs(dnl)) < 1e-9


# Limits of the specification

@pytest.mark.parametrize("error", [0.499, -0.499, 0.501, -0.501])
def test_inl_just_inside_and_past_the_limit(error):
    inl, _ = inl_dnl(with_code_error({100: error}))
    assert worst(inl) == pytest.approx(abs(error), abs=1e-9)
    assert (worst(inl) <= spec_max("inl")) == (abs(error) < 0.5)


@pytest.mark.parametrize("error", [0.499, -0.499, 0.501, -0.501])
def test_dnl_just_inside_and_past_the_limit(error):
    _, dnl = inl_dnl(with_step_error({127: error}))
    assert dnl[127] == pytest.approx(error, abs=1e-9)
    assert worst(dnl) == pytest.approx(abs(error), abs=1e-9)
    assert (worst(dnl) <= spec_max("dnl")) == (abs(error) < 0.5)


@pytest.mark.parametrize("errors", [{40: 0.3, 200: -0.45}, {40: -0.45, 200: 0.3}, {40: 0.45, 200: -0.3}])
def test_larger_inl_wins_in_either_order(errors):
    inl, _ = inl_dnl(with_code_error(errors))
    assert worst(inl) == pytest.approx(0.45, abs=1e-9)


@pytest.mark.parametrize("errors", [{63: 0.2, 191: -0.4}, {63: -0.4, 191: 0.2}, {63: 0.4, 191: -0.2}])
def test_larger_dnl_wins_in_either_order(errors):
    _, dnl = inl_dnl(with_step_error(errors))
    assert worst(dnl) == pytest.approx(0.4, abs=1e-9)


def test_worst_in_either_order():
    assert worst([0.2, -0.7]) == 0.7
    assert worst([-0.7, 0.2]) == 0.7
    assert worst([0.7, -0.2]) == 0.7


@pytest.mark.parametrize("values", [[], [0.1, float("nan")]])
def test_worst_refuses_empty_or_nan(values):
    with pytest.raises(MeasureError):
        worst(values)


@pytest.mark.parametrize("currents", [np.full(256, 5e-6), ideal(255 - CODES), [1e-6], [0.0, float("nan"), 2e-6]])
def test_flat_falling_or_broken_transfer(currents):
    with pytest.raises(MeasureError):
        inl_dnl(currents)


# outn and full scale

def test_mirrored_outn_matches_outp():
    outp = with_code_error({30: 0.2, 160: -0.35}) + with_step_error({127: 0.25}) - ideal()
    outp_inl, outp_dnl = inl_dnl(outp)
    outn_inl, outn_dnl = inl_dnl_outn(outp[::-1])
    assert np.array_equal(outn_inl, outp_inl) and np.array_equal(outn_dnl, outp_dnl)

    figures = transfer_figures(CODES, outp, outp[::-1])
    assert figures["inl_outn_lsb"] == figures["inl_lsb"]
    assert figures["dnl_outn_lsb"] == figures["dnl_lsb"]
    assert figures["full_scale_outn_ua"] == figures["full_scale_ua"]


def test_complementary_outn_has_the_same_worst():
    # outn carries what outp does not, so its errors are those of outp with the sign turned
    outp = with_code_error({30: 0.2, 160: -0.35})
    outn = ideal(255) - outp + LEAKAGE
    figures = transfer_figures(CODES, outp, outn)
    assert figures["inl_outn_lsb"] == pytest.approx(figures["inl_lsb"], abs=1e-9)
    assert figures["dnl_outn_lsb"] == pytest.approx(figures["dnl_lsb"], abs=1e-9)


def test_dead_outn_switch_fails_only_the_outn_rows():
    # the outn switch of the 8-unit segment never conducts, so outn lacks 8 uA wherever bit 3 is 0
    outp = ideal()
    outn = ideal(255 - CODES) - 8 * UNIT * ((CODES >> 3) & 1 == 0)
    figures = transfer_figures(CODES, outp, outn)
    assert figures["inl_lsb"] < 1e-9 and figures["dnl_lsb"] < 1e-9
    assert figures["dnl_outn_lsb"] > spec_max("dnl") and figures["inl_outn_lsb"] > spec_max("inl")
    assert figures["full_scale_outn_ua"] == pytest.approx(247 + LEAKAGE * 1e6, abs=1e-6)


def test_rising_outn_fails():
    with pytest.raises(MeasureError, match="outn"):
        transfer_figures(CODES, ideal(), ideal())


def test_full_scale_by_hand():
    # 1.02 uA a unit and 3 nA of leakage give 255 x 1.02 + 0.003 = 260.103 uA at code 255
    outp = LEAKAGE + 1.02e-6 * CODES
    assert full_scale_ua(CODES, outp) == pytest.approx(260.103, abs=1e-9)
    assert full_scale_outn_ua(CODES, outp[::-1]) == pytest.approx(260.103, abs=1e-9)
    assert transfer_figures(CODES, outp, outp[::-1])["full_scale_ua"] == pytest.approx(260.103, abs=1e-9)


# Code lists

def test_codes_within_rounding():
    assert np.array_equal(transfer(CODES + 4e-7, ideal()), ideal())


@pytest.mark.parametrize("codes", [
    np.arange(255),
    np.arange(257),
    np.concatenate([[1, 0], np.arange(2, 256)]),
    np.where(CODES == 17, 17.01, CODES),
    np.where(CODES == 17, np.nan, CODES),
])
def test_wrong_code_list(codes):
    with pytest.raises(MeasureError):
        transfer(codes, np.zeros(len(codes)))


def test_one_current_per_code():
    with pytest.raises(MeasureError):
        transfer(CODES, ideal()[:-1])
    with pytest.raises(MeasureError):
        transfer(CODES, np.where(CODES == 9, np.inf, ideal()))


# Supply current

@pytest.mark.parametrize("currents, largest", [
    ([250e-6, 260e-6, 255e-6], 260),
    ([270e-6, 260e-6, 255e-6], 270),
    ([250e-6, 260e-6, 280e-6], 280),
])
def test_supply_by_hand(currents, largest):
    assert supply_ua([0, 128, 255], currents) == pytest.approx(largest, abs=1e-9)


@pytest.mark.parametrize("codes, currents", [
    ([0, 127, 255], [1e-4] * 3),
    ([0, 255, 128], [1e-4] * 3),
    ([0, 128], [1e-4] * 2),
    ([0, 128, 255, 255], [1e-4] * 4),
    ([0, 128, 255], [1e-4] * 2),
    ([0, 128, 255], [1e-4, float("nan"), 1e-4]),
    ([0, 128, 255], [1e-4, -1e-4, 1e-4]),
])
def test_supply_refuses(codes, currents):
    with pytest.raises(MeasureError):
        supply_ua(codes, currents)


# wrdata files

def test_real_dc_file():
    table = read_table(CASES / "wrdata_sample.data", ["ioutp", "ioutn"])
    assert set(table) == {"scale", "ioutp", "ioutn"}
    table = read_table(CASES / "wrdata_sample.data", ["code", "ioutp", "ioutn"])
    assert set(table) == {"scale", "code", "ioutp", "ioutn"}
    assert np.array_equal(table["scale"], CODES) and np.array_equal(table["code"], CODES)

    # the MSB segment carries 128.3 uA, so LSB = 255.3 / 255 uA and both outputs read alike
    figures = dc_figures(CASES / "wrdata_sample.data")
    assert figures["inl_lsb"] == pytest.approx(128.3 * 255 / 255.3 - 128, abs=1e-7)
    assert figures["dnl_lsb"] == pytest.approx(1.3 * 255 / 255.3 - 1, abs=1e-7)
    assert figures["full_scale_ua"] == pytest.approx(255.3, abs=1e-6)
    assert figures["inl_outn_lsb"] == pytest.approx(figures["inl_lsb"], abs=1e-7)
    assert figures["dnl_outn_lsb"] == pytest.approx(figures["dnl_lsb"], abs=1e-7)
    assert figures["full_scale_outn_ua"] == pytest.approx(255.3, abs=1e-6)


def test_real_supply_file():
    # 255 uA through the loads, 2 uA of bias and 1 nA a code of leakage
    table = read_table(CASES / "supply_sample.data", ["code", "idd"])
    assert np.array_equal(table["scale"], [0, 1, 2])
    assert np.array_equal(table["code"], [0, 128, 255])
    assert supply_figures(CASES / "supply_sample.data") == {"idd_ua": pytest.approx(257.255, abs=1e-6)}


def test_dc_file_without_its_code_column_fails():
    # the dc bench writes the code next to the currents, and the sweep scale does not stand in for it
    with pytest.raises(MeasureError, match="no column code"):
        dc_figures(CASES / "scale_only.data")


def test_repeated_scale_column():
    assert supply_figures(CASES / "supply_repeated_scale.data") == {"idd_ua": pytest.approx(260, abs=1e-9)}


@pytest.mark.parametrize("deck, data", [("dc_sample.spice", "wrdata_sample.data"),
                                        ("supply_sample.spice", "supply_sample.data")])
def test_case_decks_write_their_data(deck, data, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60, env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert (tmp_path / data).read_text() == (CASES / data).read_text()


@pytest.mark.parametrize("name, where", [
    ("absent.data", "cannot read"),
    ("missing_column.data", "line 1: no column ioutn"),
    ("short_row.data", "line 3"),
    ("text_number.data", "line 3"),
    ("nan.data", "line 4"),
    ("no_rows.data", "no rows"),
    ("no_header.data", "line 1"),
])
def test_garbled_files(name, where):
    with pytest.raises(MeasureError, match=where) as error:
        dc_figures(CASES / name)
    assert name in str(error.value)


@pytest.mark.parametrize("name, check", [
    ("flat.data", "does not rise"),
    ("swapped_codes.data", "code 101 in place 100"),
    ("short_row.data", "line 3"),
])
def test_garbled_dc_transfer(name, check):
    with pytest.raises(MeasureError, match=check) as error:
        dc_figures(CASES / name)
    assert name in str(error.value)


@pytest.mark.parametrize("name", ["supply_codes.data", "supply_negative.data", "supply_no_code.data",
                                  "wrdata_sample.data"])
def test_garbled_supply(name):
    with pytest.raises(MeasureError, match=name):
        supply_figures(CASES / name)


# Command line

def test_command_line_figures(capsys, monkeypatch):
    assert main(["dc", str(CASES / "wrdata_sample.data")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["inl_lsb = 0.1492361927", "dnl_lsb = 0.2984723854", "full_scale_ua = 255.3",
                     "inl_outn_lsb = 0.1492361927", "dnl_outn_lsb = 0.2984723854", "full_scale_outn_ua = 255.3"]

    # a FILE given wins over the run folder, which holds no supply_0.data here
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert main(["supply", str(CASES / "supply_sample.data")]) == 0
    assert capsys.readouterr().out == "idd_ua = 257.255\n"


def test_command_line_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "wrdata_sample.data", tmp_path / "dc_0.data")
    shutil.copy(CASES / "supply_sample.data", tmp_path / "supply_0.data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["dc"]) == 0
    assert capsys.readouterr().out.startswith("inl_lsb = 0.1492361927\n")
    assert main(["supply"]) == 0
    assert capsys.readouterr().out == "idd_ua = 257.255\n"


@pytest.mark.parametrize("arguments", [
    ["dc", str(CASES / "flat.data")],
    ["dc", str(CASES / "nan.data")],
    ["dc", str(CASES / "absent.data")],
    ["supply", str(CASES / "supply_codes.data")],
    ["supply"],
    ["settle", str(CASES / "wrdata_sample.data")],
    [],
])
def test_command_line_errors(arguments, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("error: ")


def test_command_line_as_a_process():
    command = [sys.executable, "-m", "tersize.measure"]
    good = subprocess.run(command + ["supply", str(CASES / "supply_sample.data")], capture_output=True, text=True,
                          timeout=60, cwd=ROOT)
    assert (good.returncode, good.stdout) == (0, "idd_ua = 257.255\n")
    bad = subprocess.run(command + ["dc", str(CASES / "swapped_codes.data")], capture_output=True, text=True,
                         timeout=60, cwd=ROOT)
    assert (bad.returncode, bad.stdout) == (1, "")
    assert bad.stderr.startswith("error: ") and "swapped_codes.data" in bad.stderr


# CACE scripts

def test_dc_script_on_two_collated_runs():
    first = with_code_error({100: 0.3})
    second = with_step_error({127: -0.42})
    results = {
        "code": list(CODES) * 2,
        "ioutp": list(first) + list(second),
        "ioutn": list(first[::-1]) + list(second[::-1]),
    }
    values = load_script("dc").postprocess(results, {"corner": "tt"})
    assert set(values) == {"inl", "dnl", "full_scale"}
    assert values["inl"] == pytest.approx([0.3, 0.21], abs=1e-9)
    assert values["dnl"] == pytest.approx([0.3, 0.42], abs=1e-9)
    assert values["full_scale"] == pytest.approx([first[-1], second[-1]], rel=1e-12)


def test_supply_script():
    # the datasheet names the raw column isupply, because the script's own result is idd
    results = {"code": [0, 128, 255, 0, 128, 255], "isupply": [250e-6, 260e-6, 255e-6, 270e-6, 260e-6, 255e-6]}
    assert load_script("supply").postprocess(results, {}) == {"idd": pytest.approx([260e-6, 270e-6], rel=1e-12)}


@pytest.mark.parametrize("results", [
    {"code": list(CODES)[:-1], "ioutp": list(ideal())[:-1], "ioutn": list(ideal(255 - CODES))[:-1]},
    {"code": list(CODES), "ioutp": list(ideal())},
    {"code": list(CODES), "ioutp": list(ideal()), "ioutn": list(ideal(255 - CODES)) * 2},
    {"code": list(CODES), "ioutp": [5e-6] * 256, "ioutn": list(ideal(255 - CODES))},
])
def test_dc_script_refuses(results):
    with pytest.raises(MeasureError):
        load_script("dc").postprocess(results, {})


def test_split_runs_needs_whole_runs():
    assert len(split_runs({"idd": [1.0] * 6}, ("idd",), 3)) == 2
    with pytest.raises(MeasureError):
        split_runs({"idd": [1.0] * 7}, ("idd",), 3)
    with pytest.raises(MeasureError):
        split_runs({"idd": []}, ("idd",), 3)

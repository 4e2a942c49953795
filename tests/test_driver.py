import math
import shutil
import sys
from pathlib import Path

import pytest
import yaml

from tersize import driver as dr
from tersize.cli import main
from tersize.datasheet import DatasheetError, load
from tersize.pdk import PdkError

CASES = Path(__file__).resolve().parent / "cases" / "driver"
TYPICAL = {"corner": "tt", "temperature": "27", "vdd": "1.2"}


@pytest.fixture
def design(tmp_path):
    """A copy of the divider design, whose runs go under its own build folder."""
    return Path(shutil.copytree(CASES / "divider", tmp_path / "divider"))


def datasheet_of(design):
    return design / "cace" / "divider.yaml"


def run(design, names, driver=None, fixed=None):
    said = []
    rows, used = dr.characterize(datasheet_of(design), names, driver, fixed, jobs=2, say=said.append)
    return rows, used, said


def own_runs(design):
    return sorted((design / "build" / "runs").glob("OWN_*"))


def without_cace(monkeypatch):
    for name in [name for name in sys.modules if name == "cace" or name.startswith("cace.")] + ["cace"]:
        monkeypatch.setitem(sys.modules, name, None)


# Both drivers

def test_both_drivers_give_the_same_figures_at_tt_27C_1v20(design):
    own, used_own, said_own = run(design, ["ratio", "half"], "own", TYPICAL)
    cace, used_cace, said_cace = run(design, ["ratio", "half"], "cace", TYPICAL)
    assert (used_own, said_own) == ("own", ["driver: own, as asked"])
    assert (used_cace, said_cace) == ("cace", ["driver: cace"])
    assert dr.table(own) == dr.table(cace)

    # two seeds collated, and the expression source at half the supply
    ratio = [row for row in own if row.parameter == "ratio"]
    assert [row.bound for row in ratio] == ["minimum", "maximum"] and all(row.passed for row in ratio)
    assert 0.33 < ratio[0].value < 0.34
    (half,) = [row for row in own if row.parameter == "half"]
    assert (half.value, half.unit, half.passed) == (pytest.approx(600), "mV", True)


def test_own_driver_collates_every_condition_set(design):
    rows, _, _ = run(design, ["ratio"], "own")
    folder = own_runs(design)[-1] / "parameters" / "ratio"
    assert len(list(folder.glob("run_*/run_*/ratio.spice"))) == 16
    deck = (folder / "run_7" / "run_1" / "ratio.spice").read_text()
    assert ".temp 125" in deck and ".option seed=2.0" in deck and "Vdd vdd 0 1.08" in deck
    assert "Vhalf half 0 0.54" in deck and "* corner ss" in deck and "CACE" not in deck

    # the spread of the two seeds averages out, and 125 C falls just below the minimum of 0.3
    (minimum, maximum) = rows
    assert minimum.value == pytest.approx(0.2968, abs=1e-4) and not minimum.passed and maximum.passed


# Selection of the driver

@pytest.mark.parametrize("name", ["broken", "nomodel"])
def test_failed_simulation_under_cace_fails_and_does_not_fall_back(design, name):
    said = []
    with pytest.raises(dr.DriverError, match="ngspice under CACE|CACE ended parameter") as error:
        dr.characterize(datasheet_of(design), [name], jobs=1, say=said.append)
    assert said == ["driver: cace"] and not own_runs(design)
    assert "nothere" in str(error.value) or "missing.spice" in str(error.value)


@pytest.mark.parametrize("name", ["broken", "nomodel"])
def test_failed_simulation_fails_the_own_driver(design, name):
    with pytest.raises(dr.DriverError, match="ngspice in .*run_0: (exit status 1|the output reports an error)"):
        run(design, [name], "own")


def test_cace_that_cannot_be_imported_selects_the_own_driver(design, monkeypatch):
    without_cace(monkeypatch)
    rows, used, said = run(design, ["half"], fixed={"vdd": "1.2"})
    assert used == "own" and len(said) == 1
    assert said[0].startswith("driver: own, because CACE cannot be imported")
    assert [(row.value, row.passed) for row in rows] == [(pytest.approx(600), True)]


def test_cace_that_cannot_be_imported_fails_when_cace_is_asked_for(design, monkeypatch):
    without_cace(monkeypatch)
    with pytest.raises(dr.CannotStart, match="cannot be imported"):
        run(design, ["half"], "cace")
    assert not own_runs(design)


def test_datasheet_that_cace_refuses_selects_the_own_driver(design):
    path = datasheet_of(design)
    data = yaml.safe_load(path.read_text())
    data["parameters"]["nomodel"]["tool"] = {"nosuchtool": {}}
    path.write_text(yaml.safe_dump(data, sort_keys=False, allow_unicode=True))
    rows, used, said = run(design, ["half"], fixed={"vdd": "1.08"})
    assert used == "own" and said[0].startswith("driver: own, because CACE's reader refuses")
    assert rows[0].value == pytest.approx(540)


def test_kit_that_cace_refuses_selects_the_own_driver_which_then_fails(design, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    said = []
    with pytest.raises(PdkError, match="no sky130A kit"):
        dr.characterize(datasheet_of(design), ["half"], jobs=1, say=said.append)
    assert said == [f"driver: own, because CACE refuses the kit: {tmp_path}/nokit/sky130A/libs.tech/xschem/xschemrc "
                    "is missing"]


def test_garbled_datasheet_fails(design, capsys):
    datasheet_of(design).write_text("name: divider\nparameters: [\n")
    for driver in (None, "own", "cace"):
        with pytest.raises(DatasheetError, match="not valid YAML"):
            run(design, ["half"], driver)
    assert main(["characterize", str(design)]) == 2
    assert "not valid YAML" in capsys.readouterr().err
    assert not (design / "build").exists()


def test_unknown_parameter_fails(design):
    with pytest.raises(dr.DriverError, match="no parameter nothere"):
        run(design, ["nothere"], "own")


# The command

def test_command_prints_the_table_and_fails_on_a_missed_limit(design, capsys):
    base = ["characterize", str(design), "--driver", "own", "--jobs", "2", "--parameter", "ratio"]
    assert main(base + ["--condition", "temperature=27"]) == 0
    out = capsys.readouterr().out
    assert out.startswith("driver: own, as asked\n") and "OK: 2 limits checked" in out
    assert main(base + ["--condition", "temperature=125"]) == 1
    out = capsys.readouterr().out
    assert "ratio      mean_ratio  minimum  0.3    0.296" in out and "FAIL: 1 limits missed" in out


@pytest.mark.parametrize("condition, message", [("vdd=1.5", "not among the values"), ("vdd", "NAME=VALUE"),
                                                ("nothere=1", "no condition nothere")])
def test_command_refuses_a_condition_outside_the_datasheet(design, capsys, condition, message):
    assert main(["characterize", str(design), "--driver", "own", "--condition", condition]) == 2
    assert message in capsys.readouterr().err


# Templates

def test_render_fills_conditions_and_expressions():
    netlist = ("V1 a 0 CACE{vdd}\nV2 b 0 CACE[CACE{vdd} / 2]\nV3 c 0 {CACE{vdd}*2}\n.temp CACE{temperature}\n"
               "B1 d 0 V = v(x)[0] + CACE[3] + CACE[sqrt(4) * CACE{vdd}]\n* {{ left }} {% alone %}\n")
    text = dr.render(netlist, {"vdd": "1.2", "temperature": "-40"})
    assert text == ("V1 a 0 1.2\nV2 b 0 0.6\nV3 c 0 {1.2*2}\n.temp -40\n"
                    "B1 d 0 V = v(x)[0] + CACE[3] + 2.4\n* {{ left }} {% alone %}\n")


def test_render_matches_cace_substitution(tmp_path):
    from cace.parameter.parameter import Parameter

    netlist = ("V1 a 0 CACE{vdd}\nV2 b 0 CACE[CACE{vdd} / 3]\nI1 a b CACE{iref}u\n"
               "V3 c 0 CACE[2 ** CACE{count} - 1]\nV4 d 0 CACE[CACE{temperature} + 273.15]\n")
    values = {"vdd": "1.08", "iref": "1e-06", "count": "8", "temperature": "-40"}
    (tmp_path / "in.spice").write_text(netlist)
    cace = type("Stand", (), {"datasheet": {"cace_format": 5.2}, "vectrex": Parameter.vectrex})()
    Parameter.substitute(cace, str(tmp_path / "in.spice"), str(tmp_path / "out.spice"), values, {}, {}, escape=False)
    assert dr.render(netlist, values) == (tmp_path / "out.spice").read_text()


@pytest.mark.parametrize("netlist, message", [
    ("V1 a 0 CACE{nothere}\n", "has no value"),
    ("V1 a 0 CACE{code[3]}\n", "bit slices"),
    ("V1 a 0 CACE[CACE{vdd} +* 2]\n", "cannot be filled"),
    ("V1 a 0 CACE[nothere(2)]\n", "cannot be filled"),
    ("* {% endraw %}\nV1 a 0 CACE{vdd}\n", "endraw"),
])
def test_render_fails_on_what_it_cannot_fill(netlist, message):
    with pytest.raises(dr.DriverError, match=message):
        dr.render(netlist, {"vdd": "1.2"})


# Data files and the postprocess script

def test_data_file_is_read_by_its_columns():
    found = dr.read_data(CASES / "data" / "good.data", [None, "ratio", "half"])
    assert found == {"ratio": [0.335], "half": [0.6]}


@pytest.mark.parametrize("name, message", [("garbled", "'six' is not a number"), ("short", "2 columns"),
                                           ("long", "4 columns"), ("empty", "holds no data"),
                                           ("nothere", "no data file")])
def test_missing_or_garbled_data_file_fails(name, message):
    with pytest.raises(dr.DriverError, match=message):
        dr.read_data(CASES / "data" / f"{name}.data", [None, "ratio", "half"])


@pytest.mark.parametrize("name, message", [("raises", "KeyError: 'nothere'"), ("no_result", "gives no mean_ratio")])
def test_failing_postprocess_script_fails(name, message):
    with pytest.raises(dr.DriverError, match=message):
        dr.postprocess(CASES / "scripts" / f"{name}.py", {"ratio": [0.3]}, {}, ["mean_ratio"])


# Limits

def limits_of(spec):
    return {"parameters": {"p": {"spec": {"x": spec}}}}


@pytest.mark.parametrize("values, passed", [([599.9e-3], True), ([600e-3], True), ([600.0001e-3], False)])
def test_maximum_just_past_the_limit_fails(values, passed):
    (row,) = dr.judge(limits_of({"unit": "mV", "maximum": {"value": 600}}), "p", {"x": values})
    assert (row.passed, row.gating, row.value) == (passed, True, pytest.approx(values[0] * 1e3))


@pytest.mark.parametrize("values, passed", [([234.6e-6, 300e-6], True), ([234.5999e-6, 300e-6], False)])
def test_minimum_just_past_the_limit_fails(values, passed):
    (row,) = dr.judge(limits_of({"unit": "uA", "minimum": {"value": 234.6}}), "p", {"x": values})
    assert row.passed == passed and row.value == pytest.approx(min(values) * 1e6)


def test_stretch_and_typical_bounds_do_not_gate():
    spec = {"maximum": {"value": 2, "fail": False}, "typical": {"value": 1}, "minimum": {"value": "any"}}
    rows = dr.judge(limits_of(spec), "p", {"x": [3.0, 5.0, 4.0]})
    assert [(row.bound, row.value, row.gating, row.passed) for row in rows] == [
        ("minimum", 3.0, False, True), ("typical", 4.0, False, True), ("maximum", 5.0, False, True)]
    assert "not gating" in dr.table(rows)


@pytest.mark.parametrize("values", [[], [math.nan], [1.0, math.inf], None])
def test_missing_or_not_finite_result_fails(values):
    results = {} if values is None else {"x": values}
    with pytest.raises(dr.DriverError, match="no values"):
        dr.judge(limits_of({"maximum": {"value": 1}}), "p", results)


def test_datasheet_of_the_case_is_read():
    assert set(load(datasheet_of(CASES / "divider"))["parameters"]) == {"ratio", "half", "broken", "nomodel"}

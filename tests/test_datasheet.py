import json
import re
from pathlib import Path

import pytest
import yaml

from tersize import conditions
from tersize import datasheet as ds
from tersize.cli import main

ROOT = Path(__file__).resolve().parents[1]
DATASHEET = ROOT / "designs/dac8/cace/dac8.yaml"
LIMITS = ROOT / "signoff/dac8.limits.toml"
TEMPLATES = ROOT / "designs/dac8/cace/templates"
CASES = ROOT / "tests/cases/datasheet"
EDITS = yaml.safe_load((CASES / "edits.yaml").read_text())

PINS = {
    "vdd": ("power", "inout"),
    "vss": ("ground", "inout"),
    "d[7:0]": ("digital", "input"),
    "clk": ("digital", "input"),
    "iref": ("signal", "input"),
    "outp": ("signal", "output"),
    "outn": ("signal", "output"),
}
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-40, 27, 125]
SUPPLIES = [1.08, 1.2, 1.32]
EXTREMES = ("tt_27C_1v20", "ss_m40C_1v08", "ff_125C_1v32")


def committed():
    # A JSON round trip gives every parameter its own copy of the shared conditions
    return json.loads(json.dumps(yaml.safe_load(DATASHEET.read_text())))


def write(folder, data, name="dac8.yaml"):
    path = folder / name
    path.write_text(yaml.safe_dump(data, sort_keys=False, allow_unicode=True))
    return path


def apply(data, edit):
    *parents, key = edit["at"]
    node = data
    for step in parents:
        node = node[step]
    if edit.get("drop"):
        del node[key]
    elif "rename" in edit:
        node[edit["rename"]] = node.pop(key)
    else:
        node[key] = edit["set"]
    return data


# Agreement of the committed files

def test_committed_datasheet_agrees_with_limits():
    assert ds.compare(DATASHEET, LIMITS) == []


def test_round_trip_copy_agrees(tmp_path):
    assert ds.compare(write(tmp_path, committed()), LIMITS) == []


def test_check_command_passes(capsys):
    assert main(["check", str(ROOT / "designs/dac8"), "--limits", str(LIMITS)]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    assert len(out) == 1 and out[0].startswith("OK: ")


def test_pins_of_dac8_core():
    pins = ds.load(DATASHEET)["pins"]
    assert {name: (pin["type"], pin["direction"]) for name, pin in pins.items()} == PINS


def test_every_corner_rows_run_45_corners():
    runs = ds.corners(ds.load(DATASHEET))
    every = {ds.corner_name(p, t, v) for p in PROCESSES for t in TEMPERATURES for v in SUPPLIES}
    assert len(every) == 45
    for name in ("inl_corners", "dnl_corners", "full_scale", "settling", "supply_current"):
        assert set(runs[name].corners) == every and len(runs[name].corners) == 45
        assert runs[name].corners[0] == "tt_27C_1v20"
        assert runs[name].samples is None and not runs[name].mismatch
    for name in ("inl", "dnl"):
        assert runs[name] == ds.Runs(("tt_27C_1v20",), 40, True)
    for name in ("glitch_area", "cell_zout"):
        assert runs[name].corners == EXTREMES
    assert runs["core_area"].corners is None


def test_limits_in_normal_form():
    table = ds.limits(ds.load(DATASHEET))
    assert table["full_scale"] == ds.Limit("full_scale", 234.6, None, 275.4, "uA", False)
    assert table["cell_zout"] == ds.Limit("zout", 1000.0, None, None, "MOhm", True)
    assert table["core_area"].unit == "um2" and table["core_area"].stretch


def test_every_parameter_names_its_template():
    for name, parameter in ds.load(DATASHEET)["parameters"].items():
        tool, settings = ds.tool_of(parameter)
        if tool == "ngspice":
            assert settings["template"] in {"dc.sch", "settle.sch", "supply.sch", "glitch.sch", "zout.sch"}, name
        else:
            assert tool == "magic_area", name
    assert (TEMPLATES / "unit.sch").is_file()


# CACE's own reader


def test_cace_scales_limits_as_the_results_are_written():
    """uA, ns and MOhm rows are read by benches in A, s and Ohm, and magic_area gives m2."""
    from cace.common.spiceunits import spice_unit_convert

    factor = {"LSB": 1, "pV*s": 1, "uA": 1e-6, "ns": 1e-9, "MOhm": 1e6, "um²": 1e-12}
    for name, parameter in ds.load(DATASHEET)["parameters"].items():
        (entry,) = parameter["spec"].values()
        for bound in ("minimum", "maximum"):
            if bound in entry:
                value = entry[bound]["value"]
                scaled = float(spice_unit_convert((entry["unit"], str(value))))
                assert scaled == pytest.approx(value * factor[entry["unit"]], rel=1e-12), name


def test_corners_follow_cace_conditions():
    from cace.parameter.parameter import Condition

    data = ds.load(DATASHEET)
    runs = ds.corners(data)
    for name, parameter in data["parameters"].items():
        if ds.tool_of(parameter)[0] != "ngspice":
            continue
        merged = {}
        for source in (data["default_conditions"], parameter.get("conditions", {})):
            for key, spec in source.items():
                condition = Condition()
                condition.spec = {k: v for k, v in spec.items() if k not in ("description", "display", "unit")}
                condition.generate_values()
                merged[key] = condition.values
        if "pvt" in parameter.get("conditions", {}):
            expected = [ds.parse_corner_name(value) for value in merged["pvt"]]
        else:
            expected = [ds.corner_name(str(p).removesuffix("_mm"), t, v)
                        for p in merged["corner"] for t in merged["temperature"] for v in merged["vdd"]]
        assert set(runs[name].corners) == set(expected), name
        if runs[name].samples:
            assert len(merged["iterations"]) == runs[name].samples


# Typical conditions

def test_typical_conditions_are_what_cace_substitutes():
    from cace.common.spiceunits import spice_unit_convert

    data = ds.load(DATASHEET)
    values = ds.typical_conditions(data)
    for name, condition in data["default_conditions"].items():
        expected = str(condition["typical"])
        if condition.get("unit"):
            expected = spice_unit_convert((condition["unit"], expected))
        assert values[name] == expected, name
    assert values["iref"] == "1" and values["vdd"] == "1.2" and values["temperature"] == "27"
    assert values["corner"] == "tt" and values["iterations"] == "1"


def test_plain_units_are_not_scaled_by_cace():
    from cace.common.spiceunits import spice_unit_convert

    for unit in ds.PLAIN_UNITS:
        assert spice_unit_convert((unit, "1.5")) == "1.5", unit


def test_reference_source_of_each_template_is_1_ua():
    values = ds.typical_conditions(ds.load(DATASHEET))
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    found = 0
    for template in sorted(TEMPLATES.glob("*.sch")):
        for value in re.findall(r"name=Iref value=(\S+)\}\s*$", template.read_text(), re.M):
            text = re.sub(r"CACE\\\{(\w+)\\\}", lambda m: values[m.group(1)], value)
            number, prefix = re.fullmatch(r"([0-9.eE+-]+)([munp]?)", text).groups()
            assert float(number) * scale[prefix] == pytest.approx(1e-6), template.name
            found += 1
    assert found


def test_prefixed_condition_unit_fails():
    data = committed()
    data["default_conditions"]["iref"]["unit"] = "uA"
    with pytest.raises(ds.DatasheetError, match="iref"):
        ds.typical_conditions(data)


def test_condition_without_typical_fails():
    data = committed()
    del data["default_conditions"]["vdd"]["typical"]
    with pytest.raises(ds.DatasheetError, match="vdd"):
        ds.typical_conditions(data)


# Altered copies that compare must report

@pytest.mark.parametrize("edit", EDITS, ids=[edit["case"] for edit in EDITS])
def test_altered_copy_is_reported(tmp_path, edit):
    found = ds.compare(write(tmp_path, apply(committed(), edit)), LIMITS)
    assert any(edit["expect"] in line for line in found), found


def test_swapped_min_and_max_is_reported(tmp_path):
    data = committed()
    entry = data["parameters"]["full_scale"]["spec"]["full_scale"]
    entry["minimum"], entry["maximum"] = entry["maximum"], entry["minimum"]
    found = ds.compare(write(tmp_path, data), LIMITS)
    assert "full_scale: min is 275.4 in the datasheet and 234.6 in the limits file" in found
    assert "full_scale: max is 234.6 in the datasheet and 275.4 in the limits file" in found
    assert "full_scale: minimum 275.4 is above maximum 234.6 in the datasheet" in found


def test_check_command_fails_on_a_disagreement(tmp_path, capsys):
    design = tmp_path / "designs/dac8"
    (design / "cace").mkdir(parents=True)
    write(design / "cace", apply(committed(), EDITS[0]))
    assert main(["check", str(design), "--limits", str(LIMITS)]) == 1
    out = capsys.readouterr().out
    assert EDITS[0]["expect"] in out and "FAIL: 1 problems" in out


def test_limits_row_with_unknown_corner_fails(tmp_path):
    text = LIMITS.read_text().replace('corners = ["tt_27C_1v20", "ss_m40C_1v08"', 'corners = ["tt_27C_1v20", "nokit_27C"', 1)
    path = tmp_path / "dac8.limits.toml"
    path.write_text(text)
    with pytest.raises(ds.DatasheetError, match="nokit_27C"):
        ds.compare(DATASHEET, path)


def test_limits_row_with_at_is_reported(tmp_path):
    text = LIMITS.read_text().replace('name = "settling"\n', 'name = "settling"\nat = {temp = [85]}\n', 1)
    path = tmp_path / "dac8.limits.toml"
    path.write_text(text)
    assert any(line.startswith("settling: the limits file gives at") for line in ds.compare(DATASHEET, path))


# Missing and garbled inputs

def test_missing_datasheet_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="no datasheet"):
        ds.load(tmp_path / "none.yaml")
    with pytest.raises(ds.DatasheetError, match="no datasheet"):
        conditions.cace_problems(tmp_path / "none.yaml")


def test_garbled_datasheet_fails():
    with pytest.raises(ds.DatasheetError, match="not valid YAML"):
        ds.load(CASES / "garbled.yaml")


def test_datasheet_without_parameters_fails():
    with pytest.raises(ds.DatasheetError, match="parameters"):
        ds.load(CASES / "no_parameters.yaml")


def test_missing_or_garbled_limits_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="no limits file"):
        ds.compare(DATASHEET, tmp_path / "none.toml")
    with pytest.raises(ds.DatasheetError, match="not valid TOML"):
        ds.compare(DATASHEET, CASES / "garbled.toml")


def test_non_numeric_limit_fails(tmp_path):
    data = committed()
    data["parameters"]["inl"]["spec"]["inl"]["maximum"]["value"] = "half"
    with pytest.raises(ds.DatasheetError, match="half"):
        ds.compare(write(tmp_path, data), LIMITS)


def test_garbled_corner_name_fails(tmp_path):
    data = committed()
    data["parameters"]["glitch_area"]["conditions"]["pvt"]["enumerate"][1] = "ss_m40C_1v8"
    with pytest.raises(ds.DatasheetError, match="ss_m40C_1v8"):
        ds.compare(write(tmp_path, data), LIMITS)


def test_check_command_fails_on_missing_datasheet(tmp_path, capsys):
    assert main(["check", str(tmp_path / "designs/dac8"), "--limits", str(LIMITS)]) == 2
    assert "no datasheet" in capsys.readouterr().err


# Conditions and units as CACE enumerates and scales them


@pytest.mark.parametrize("spec", [
    {"minimum": 0, "maximum": 1, "step": "linear", "stepsize": 0.3},
    {"minimum": 0, "maximum": 1, "step": "linear", "stepsize": 0.1},
    {"minimum": 1, "maximum": 40, "step": "linear", "typical": 5},
    {"enumerate": [27, -40], "minimum": 3},
    {"minimum": -40, "typical": 27, "maximum": 125},
])
def test_condition_values_are_those_of_cace(spec):
    from cace.parameter.parameter import Condition

    condition = Condition()
    condition.spec = spec
    condition.generate_values()
    assert ds.condition_values(spec) == condition.values


def test_step_that_never_ends_fails():
    with pytest.raises(ds.DatasheetError, match="never reaches"):
        ds.condition_values({"minimum": 0, "maximum": 1, "step": "linear", "stepsize": 0})



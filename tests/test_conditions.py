import subprocess
import sys

import pytest

from test_datasheet import DATASHEET, TEMPLATES, committed, write
from tersize import conditions
from tersize import datasheet as ds


def cace_sets(data, parameter, names):
    """CACE's own condition sets for the names that a template uses."""
    from cace.parameter.parameter import Condition, Parameter

    found = {}
    for name in names:
        condition = Condition()
        condition.name = name
        for source in (data["default_conditions"], parameter.get("conditions") or {}):
            if name in source:
                condition.unit = source[name].get("unit") or condition.unit
                spec = {key: value for key, value in source[name].items() if key not in conditions.NOT_SPEC}
                condition.spec = spec or condition.spec
        condition.generate_values()
        found[name] = condition
    return Parameter.generate_condition_sets(None, found)


def test_cace_reads_datasheet_without_warnings():
    assert conditions.cace_problems(DATASHEET) == []


@pytest.mark.parametrize("case", ["no_pdk", "unknown_tool", "variables_not_a_list"])
def test_cace_reader_reports_broken_copy(tmp_path, case):
    data = committed()
    if case == "no_pdk":
        del data["PDK"]
    elif case == "unknown_tool":
        data["parameters"]["dnl"]["tool"] = {"nosuchtool": {}}
    else:
        data["parameters"]["inl"]["tool"]["ngspice"]["variables"] = "inl"
    assert conditions.cace_problems(write(tmp_path, data))


def test_python_without_tkinter_is_named_as_the_cause():
    # a fresh interpreter in which tkinter cannot be imported, as in Debian's python3.11
    script = ("import sys; sys.modules['tkinter'] = None; sys.modules['_tkinter'] = None\n"
              "from tersize.conditions import cace_problems\nfrom tersize.datasheet import DatasheetError\n"
              "try:\n"
              f"    cace_problems({str(DATASHEET)!r})\n"
              "except DatasheetError as error:\n"
              "    print(error)\n")
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "has no tkinter" in result.stdout and "PYTHON=" in result.stdout


def test_condition_sets_are_those_of_cace():
    data = committed()
    for name, parameter in data["parameters"].items():
        tool, settings = ds.tool_of(parameter)
        template = TEMPLATES / str(settings.get("template"))
        if tool != "ngspice" or not template.is_file():
            continue
        names = conditions.template_names(template.read_text())
        # a parameter on the pvt condition reads process, temperature and supply from its corner file
        corner = {"pvt"} if "pvt" in (parameter.get("conditions") or {}) else {"corner", "temperature", "vdd"}
        assert corner | {"DUT_path"} <= set(names), name
        if settings.get("collate"):
            names.remove(settings["collate"])
        ours = conditions.condition_sets(conditions.condition_table(data, parameter, names))
        assert ours == cace_sets(data, parameter, names), name


@pytest.mark.parametrize("unit", ["", "V", "mV", "uA", "µA", "A", "ns", "s", "MOhm", "kOhm", "Ohm", "pF", "um²", "°C",
                                  "K", "Hz", "MHz", "LSB", "pV*s", "%", "m", "ppm"])
def test_units_scale_as_in_cace(unit):
    from cace.common.spiceunits import spice_unit_convert

    for value in ("1", "1.5", "234.6", "-40"):
        assert conditions.convert(unit, value) == spice_unit_convert((unit, value)), (unit, value)


def test_quotient_of_units_fails():
    with pytest.raises(ds.DatasheetError, match="quotients"):
        conditions.convert("V/us", "1")


def test_held_condition_must_be_one_of_the_parameters_values():
    data = committed()
    conditions.hold_conditions(data, "full_scale", {"corner": "ss", "vdd": "1.08"})
    held = data["parameters"]["full_scale"]["conditions"]
    assert held["corner"] == {"enumerate": ["ss"]} and held["vdd"] == {"enumerate": [1.08]}
    assert held["temperature"]["enumerate"] == [27, -40, 125]
    with pytest.raises(ds.DatasheetError, match="not among"):
        conditions.hold_conditions(committed(), "full_scale", {"vdd": "1.5"})
    with pytest.raises(ds.DatasheetError, match="no condition"):
        conditions.hold_conditions(committed(), "full_scale", {"nothere": "1"})

"""The CACE datasheet of a design and its agreement with the specification's limits file."""

import itertools
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import yaml

from tersize.pdk import PROCESSES

SECTIONS = ("name", "description", "PDK", "paths", "pins", "default_conditions", "parameters")
BOUNDS = (("minimum", "min"), ("typical", "typ"), ("maximum", "max"))
CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(m?)(\d+)C_(\d+)v(\d\d)$")
LAYOUT_FIGURES = {"area_um2": "area", "width_um": "width", "height_um": "height"}
LAYOUT_TOOL = "magic_area"

# CACE substitutes a condition scaled to base units when its unit has a prefix (uA gives 1e-06),
# while the signoff decks take the typical value as written. These units are never scaled.
PLAIN_UNITS = {"V", "A", "Ohm", "F", "s", "Hz", "°C", "C", "K"}


class DatasheetError(ValueError):
    pass


@dataclass(frozen=True)
class Limit:
    measure: str
    min: float | None
    typ: float | None
    max: float | None
    unit: str | None
    stretch: bool


@dataclass(frozen=True)
class Runs:
    corners: tuple[str, ...] | None
    samples: int | None
    mismatch: bool


def corner_name(process, temp, vdd):
    temp, vdd = float(temp), float(vdd)
    if process not in PROCESSES:
        raise DatasheetError(f"unknown process {process!r}")
    if temp != int(temp):
        raise DatasheetError(f"temperature {temp} is not a whole number of degrees")
    millivolts = round(vdd * 1000)
    if millivolts % 10 or abs(millivolts - vdd * 1000) > 1e-6:
        raise DatasheetError(f"supply {vdd} V is not a multiple of 10 mV")
    sign = "m" if temp < 0 else ""
    return f"{process}_{sign}{abs(int(temp))}C_{millivolts // 1000}v{(millivolts % 1000) // 10:02d}"


def corner_values(name):
    match = CORNER_NAME.match(str(name))
    if not match:
        raise DatasheetError(f"corner name {name!r} is not of the form tt_m40C_1v08")
    process, minus, degrees, volts, centivolts = match.groups()
    return process, -int(degrees) if minus else int(degrees), int(volts) + int(centivolts) / 100


def parse_corner_name(name):
    return corner_name(*corner_values(name))


def normal_unit(unit):
    if unit is None:
        return None
    text = str(unit).strip()
    for old, new in (("µ", "u"), ("μ", "u"), ("²", "2"), ("⋅", "*"), ("Ω", "Ohm")):
        text = text.replace(old, new)
    return text or None


def number(value, where):
    if isinstance(value, bool) or value is None:
        raise DatasheetError(f"{where}: {value!r} is not a number")
    if isinstance(value, str) and value.strip() == "any":
        return None
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise DatasheetError(f"{where}: {value!r} is not a finite number")
    return result


# Reading

def load(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no datasheet at {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise DatasheetError(f"{path} is not valid YAML: {error}") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path} does not hold a CACE datasheet")
    missing = [section for section in SECTIONS if section not in data]
    if missing:
        raise DatasheetError(f"{path} has no {', '.join(missing)}")
    for section in ("paths", "pins", "default_conditions", "parameters"):
        if not isinstance(data[section], dict) or not data[section]:
            raise DatasheetError(f"{path}: {section} is empty or not a mapping")
    for name, condition in data["default_conditions"].items():
        if not isinstance(condition, dict):
            raise DatasheetError(f"{path}: default condition {name} is not a mapping")
    for name, parameter in data["parameters"].items():
        if not isinstance(parameter, dict):
            raise DatasheetError(f"{path}: parameter {name} is not a mapping")
        if not isinstance(parameter.get("spec"), dict) or not parameter["spec"]:
            raise DatasheetError(f"{path}: parameter {name} has no spec")
        if "tool" not in parameter:
            raise DatasheetError(f"{path}: parameter {name} has no tool")
        if not isinstance(parameter.get("conditions", {}), dict):
            raise DatasheetError(f"{path}: conditions of parameter {name} are not a mapping")
    return data


def tool_of(parameter):
    tool = parameter["tool"]
    if isinstance(tool, str):
        return tool, {}
    if isinstance(tool, dict) and len(tool) == 1:
        name, settings = next(iter(tool.items()))
        return name, settings or {}
    raise DatasheetError(f"tool {tool!r} does not name exactly one tool")


def limits(datasheet):
    """Parameter name -> Limit, from the one result that each parameter's spec holds."""
    table = {}
    for name, parameter in datasheet["parameters"].items():
        spec = parameter["spec"]
        if len(spec) != 1:
            raise DatasheetError(f"parameter {name} has {len(spec)} results in its spec, not one")
        result, entry = next(iter(spec.items()))
        if not isinstance(entry, dict):
            raise DatasheetError(f"parameter {name}: spec {result} is not a mapping")
        values, gating = {}, []
        for bound, short in BOUNDS:
            if bound not in entry:
                values[short] = None
                continue
            limit = entry[bound]
            if not isinstance(limit, dict) or "value" not in limit:
                raise DatasheetError(f"parameter {name}: {bound} of {result} has no value")
            values[short] = number(limit["value"], f"parameter {name}, {bound} of {result}")
            # A typical bound never gates in CACE unless it says so
            fail = limit.get("fail", bound != "typical")
            if not isinstance(fail, bool):
                raise DatasheetError(f"parameter {name}: fail of {bound} is {fail!r}, not true or false")
            if values[short] is not None and bound != "typical":
                gating.append(fail)
        if not gating and values["typ"] is None:
            raise DatasheetError(f"parameter {name} has no limit")
        if len(set(gating)) > 1:
            raise DatasheetError(f"parameter {name} gates on one bound and not on the other")
        unit = entry.get("unit", parameter.get("unit"))
        table[name] = Limit(result, values["min"], values["typ"], values["max"], normal_unit(unit),
                            stretch=bool(gating) and not gating[0])
    return table


def condition_values(spec):
    """The values that CACE 2.13 runs for one condition, in its order."""
    values = list(spec.get("enumerate", []))
    if "step" in spec:
        if "minimum" not in spec or "maximum" not in spec:
            raise DatasheetError(f"condition {spec} steps without a minimum and a maximum")
        if spec["step"] != "linear":
            raise DatasheetError(f"condition {spec}: only linear steps are read here")
        if "typical" in spec:
            values.append(spec["typical"])
        low, high = float(spec["minimum"]), float(spec["maximum"])
        size = float(spec.get("stepsize", 1))
        if size <= 0:
            raise DatasheetError(f"condition {spec} has a step of {size}, which never reaches its maximum")

        # CACE adds the step up and ends on the maximum itself when a step overshoots it
        value = low
        while value < high + size:
            values.append(high if value > high else value)
            value += size
    else:
        values += [spec[key] for key in ("minimum", "typical", "maximum") if key in spec]
    return values


def effective_conditions(datasheet, parameter):
    """Default conditions with the parameter's own on top, as CACE merges them."""
    merged = {}
    for name, condition in datasheet["default_conditions"].items():
        merged[name] = {key: value for key, value in condition.items()
                        if key not in ("description", "display", "unit")}
    for name, condition in (parameter.get("conditions") or {}).items():
        if not isinstance(condition, dict):
            raise DatasheetError(f"condition {name} is not a mapping")
        spec = {key: value for key, value in condition.items() if key not in ("description", "display", "unit")}
        if spec:
            merged[name] = spec
    return {name: condition_values(spec) for name, spec in merged.items()}


def corners(datasheet):
    """Parameter name -> Runs, with the corners by the specification's names."""
    table = {}
    for name, parameter in datasheet["parameters"].items():
        tool, _ = tool_of(parameter)
        if tool == LAYOUT_TOOL:
            table[name] = Runs(None, None, False)
            continue
        try:
            values = effective_conditions(datasheet, parameter)
            own = parameter.get("conditions") or {}
            for condition in ("corner", "temperature", "vdd"):
                if not values.get(condition):
                    raise DatasheetError(f"no value for condition {condition}")

            processes = [str(value) for value in values["corner"]]
            mismatch = {process.endswith("_mm") for process in processes}
            if len(mismatch) > 1:
                raise DatasheetError("corner mixes mismatch and plain models")
            mismatch = mismatch.pop()
            processes = [process.removesuffix("_mm") for process in processes]

            if "pvt" in own:
                if any(condition in own for condition in ("corner", "temperature", "vdd")):
                    raise DatasheetError("pvt is enumerated together with corner, temperature or vdd")
                names = [parse_corner_name(value) for value in values["pvt"]]
            else:
                names = [corner_name(process, temp, vdd) for process, temp, vdd
                         in itertools.product(processes, values["temperature"], values["vdd"])]

            samples = None
            if "iterations" in own:
                samples = len(values["iterations"])
        except DatasheetError as error:
            raise DatasheetError(f"parameter {name}: {error}") from None
        table[name] = Runs(tuple(dict.fromkeys(names)), samples, mismatch)
    return table


def typical_conditions(datasheet):
    """Condition name -> the typical value that a template's CACE{name} takes, as text."""
    values = {}
    for name, condition in datasheet["default_conditions"].items():
        if "typical" not in condition:
            raise DatasheetError(f"default condition {name} has no typical value")
        unit = condition.get("unit")
        if unit is not None and unit not in PLAIN_UNITS:
            raise DatasheetError(f"default condition {name} has unit {unit!r}, which CACE scales before it "
                                 "substitutes the value; write the prefix in the template instead")
        values[name] = str(condition["typical"])
    return values


# The specification

def read_limits(path):
    """The limits file as its raw table, then rows, runs, typical corner and notes in the datasheet's normal form."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not valid TOML: {error}") from None
    if not data.get("corner") or not data.get("spec"):
        raise DatasheetError(f"{path} has no corners or no rows")

    table, notes = {}, []
    for corner in data["corner"]:
        try:
            table[corner["name"]] = corner_name(corner["process"], corner["temp"], corner["vdd"])
        except KeyError as error:
            raise DatasheetError(f"{path}: a corner has no {error}") from None
        for key in ("res", "cap", "params"):
            if key in corner:
                notes.append(f"corner {corner['name']}: the limits file gives {key}, which is not compared")
    every = tuple(dict.fromkeys(table.values()))
    typical = every[0]

    rows, runs = {}, {}
    for row in data["spec"]:
        name = row.get("name")
        if not name or "figure" not in row:
            raise DatasheetError(f"{path}: a row has no name or no figure")
        values = {short: (number(row[short], f"{path}, row {name}, {short}") if short in row else None)
                  for _, short in BOUNDS}
        rows[name] = Limit(row["figure"], values["min"], values["typ"], values["max"],
                           normal_unit(row.get("unit")), bool(row.get("stretch", False)))

        figure = row["figure"].partition(".")[2]
        samples = row.get("samples")
        if figure in LAYOUT_FIGURES:
            runs[name] = Runs(None, None, False)
        else:
            unknown = [corner for corner in row.get("corners", []) if corner not in table]
            if unknown:
                raise DatasheetError(f"{path}: row {name} names unknown corners {', '.join(unknown)}")
            if "corners" in row:
                names = tuple(dict.fromkeys(table[corner] for corner in row["corners"]))
            else:
                names = (typical,) if samples else every
            runs[name] = Runs(names, samples, bool(samples))
        for key in ("at", "statistic"):
            if key in row:
                notes.append(f"{name}: the limits file gives {key} = {row[key]!r}, which is not compared")
    return data, rows, runs, typical, notes


# Comparison

def show(value):
    return "none" if value is None else f"{value:.12g}" if isinstance(value, float) else str(value)


def compare(datasheet_path, limits_path):
    """Every way in which the datasheet and the limits file disagree, one line each."""
    datasheet = load(datasheet_path)
    spec, rows, wanted, typical, found = read_limits(limits_path)
    given = limits(datasheet)
    runs = corners(datasheet)

    kit = spec.get("kit")
    if kit and not str(datasheet["PDK"]).startswith(kit):
        found.append(f"PDK {datasheet['PDK']} is not of the kit {kit}")

    defaults = datasheet["default_conditions"]
    try:
        nominal = corner_name(defaults["corner"]["typical"], defaults["temperature"]["typical"],
                              defaults["vdd"]["typical"])
    except (KeyError, TypeError):
        raise DatasheetError("the default conditions give no typical corner, temperature and vdd") from None
    if nominal != typical:
        found.append(f"typical corner is {nominal} in the datasheet and {typical} in the limits file")
    if "pvt" in defaults and str(defaults["pvt"].get("typical")) != typical:
        found.append(f"typical pvt is {defaults['pvt'].get('typical')} in the datasheet and {typical} "
                     "in the limits file")

    for name in rows.keys() - given.keys():
        found.append(f"{name}: row of the limits file has no parameter in the datasheet")
    for name in given.keys() - rows.keys():
        found.append(f"{name}: parameter of the datasheet has no row in the limits file")

    for name in [name for name in rows if name in given]:
        row, limit = rows[name], given[name]
        for _, short in BOUNDS:
            if getattr(row, short) != getattr(limit, short):
                found.append(f"{name}: {short} is {show(getattr(limit, short))} in the datasheet "
                             f"and {show(getattr(row, short))} in the limits file")
        if limit.min is not None and limit.max is not None and limit.min > limit.max:
            found.append(f"{name}: minimum {show(limit.min)} is above maximum {show(limit.max)} in the datasheet")
        if row.unit is not None and row.unit != limit.unit:
            found.append(f"{name}: unit is {show(limit.unit)} in the datasheet and {row.unit} in the limits file")
        if row.stretch and not limit.stretch:
            found.append(f"{name}: a stretch row in the limits file gates in the datasheet (no fail: false)")
        if limit.stretch and not row.stretch:
            found.append(f"{name}: a binding row in the limits file is set to fail: false in the datasheet")
        found += compare_runs(name, runs[name], wanted[name])
        found += compare_tool(name, datasheet, row.measure, limit.measure)
    return found


def compare_runs(name, runs, wanted):
    found = []
    if wanted.corners is None or runs.corners is None:
        if wanted.corners != runs.corners:
            found.append(f"{name}: the datasheet and the limits file disagree on whether the row has corners")
        return found
    for corner in wanted.corners:
        if corner not in runs.corners:
            found.append(f"{name}: corner {corner} of the limits file is missing from the datasheet")
    for corner in runs.corners:
        if corner not in wanted.corners:
            found.append(f"{name}: corner {corner} of the datasheet is not in the limits file")
    if runs.samples != wanted.samples:
        found.append(f"{name}: {show(runs.samples)} mismatch samples in the datasheet and "
                     f"{show(wanted.samples)} in the limits file")
    if runs.mismatch != wanted.mismatch:
        found.append(f"{name}: the datasheet {'selects' if runs.mismatch else 'does not select'} the mismatch "
                     "models, and the limits file " + ("samples mismatch" if wanted.mismatch else "has no samples"))
    return found


def compare_tool(name, datasheet, figure, result):
    parameter = datasheet["parameters"][name]
    tool, settings = tool_of(parameter)
    bench, _, measure = figure.partition(".")
    found = []
    if measure in LAYOUT_FIGURES:
        if tool != LAYOUT_TOOL:
            found.append(f"{name}: the figure {figure} is a layout figure, and the parameter runs {tool}")
        elif result != LAYOUT_FIGURES[measure]:
            found.append(f"{name}: {tool} gives {LAYOUT_FIGURES[measure]} for {figure}, and the spec reads {result}")
        if bench != datasheet["name"]:
            found.append(f"{name}: the figure is of cell {bench}, and the datasheet is of {datasheet['name']}")
        return found
    template = settings.get("template")
    if tool != "ngspice" or not template:
        return [f"{name}: the figure {figure} comes from bench {bench}, and the parameter runs no ngspice template"]
    if Path(str(template)).stem != bench:
        found.append(f"{name}: the figure {figure} comes from bench {bench}, and the template is {template}")
    # a CACE postprocess script adds its own results to those of the data file
    results = list(settings.get("variables") or []) + list(settings.get("script_variables") or [])
    if result not in results:
        found.append(f"{name}: the spec reads {result}, which is not among the results of {template}")
    return found

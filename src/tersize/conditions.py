"""A datasheet as CACE 2.13 sees it: what its reader says, and how it enumerates and scales conditions."""

import logging
import re
import sys
from pathlib import Path

import yaml

from tersize.datasheet import DatasheetError, condition_values

# SI prefixes and units in the order in which CACE tries them (cace.common.spiceunits)
PREFIXES = {"T": 1e12, "tera": 1e12, "G": 1e9, "giga": 1e9, "M": 1e6, "mega": 1e6, "MEG": 1e6, "meg": 1e6,
            "K": 1e3, "kilo": 1e3, "k": 1e3, "D": 1e1, "deca": 1e1, "d": 1e-1, "deci": 1e-1, "c": 1e-2,
            "centi": 1e-2, "%": 1e-2, "m": 1e-3, "milli": 1e-3, "u": 1e-6, "micro": 1e-6, "\u00b5": 1e-6,
            "ppm": 1e-6, "n": 1e-9, "nano": 1e-9, "ppb": 1e-9, "p": 1e-12, "pico": 1e-12, "ppt": 1e-12,
            "f": 1e-15, "femto": 1e-15, "a": 1e-18, "atto": 1e-18}
UNITS = ("[Ff]", "[Ff]arad[s]*", "\u03a9", "[Oo]hm[s]*", "[Vv]", "[Vv]olt[s]*", "[Aa]", "[Aa]mp[s]*",
         "[Aa]mpere[s]*", "[Ss]", "[Ss]econd[s]*", "[Hh]", "[Hh]enry[s]*", "[Hh]enries", "[Hh]z", "[Hh]ertz",
         "[Mm]", "[Mm]eter[s]*", "[\u00b0]*[Cc]", "[\u00b0]*[Cc]elsius", "[\u00b0]*[Kk]", "[\u00b0]*[Kk]elvin",
         "[Ww]", "[Ww]att[s]*", "[Vv]-rms", "[Vv]olt[s]*-rms", "'[bohd]", "")
NOT_SPEC = ("description", "display", "unit")
ESCAPED_NAME = re.compile(r"CACE\\\{([^ \}\t]+)\\\}")

# placeholders in a netlist that xschem wrote from a template
NAME = re.compile(r"CACE\{([^}]+)\}")
EXPRESSION = re.compile(r"CACE\[([^\]]+)\]")
SLICE = re.compile(r"([^\[]+)\[([0-9:]+)\]")


def numeric(text):
    try:
        return int(text)
    except ValueError:
        try:
            return float(text)
        except ValueError:
            raise DatasheetError(f"{text!r} is not a number") from None


def convert(unit, text):
    """The text of a value in unit scaled to base units, as CACE writes it into a template or a limit."""
    unit = str(unit)
    if "/" in unit or "\u22c5" in unit:
        raise DatasheetError(f"unit {unit}: quotients and products of units are not read here")
    if "\u00b2" in unit:
        part = unit.split("\u00b2")[0]
        return str(numeric(convert(part, text)) * numeric(convert(part, "1.0")))
    if any(re.match(f"^{base}$", unit) for base in UNITS):
        return text
    for prefix, factor in PREFIXES.items():
        if any(re.match(f"^{prefix}{base}$", unit) for base in UNITS):
            return str(numeric(text) * factor)
    return text


def hold_conditions(datasheet, name, fixed):
    """Holds conditions of a parameter each at one of its own values (name -> value as text)."""
    parameter = datasheet["parameters"][name]
    parameter["conditions"] = conditions = parameter.get("conditions") or {}
    for condition, text in fixed.items():
        spec = conditions.get(condition) or datasheet["default_conditions"].get(condition)
        if not isinstance(spec, dict):
            raise DatasheetError(f"parameter {name} has no condition {condition}")
        value = yaml.safe_load(text)
        allowed = [str(known) for known in condition_values({k: v for k, v in spec.items() if k not in NOT_SPEC})]
        if str(value) not in allowed:
            raise DatasheetError(f"{condition} = {text} is not among the values of parameter {name} "
                                 f"({', '.join(allowed)})")
        conditions[condition] = {key: spec[key] for key in NOT_SPEC if key in spec} | {"enumerate": [value]}


def template_names(text):
    """The conditions that an xschem template names, in the order of first use, as CACE finds them."""
    names = []
    for match in ESCAPED_NAME.finditer(text):
        name = match.group(1).split("=")[0].split("|")[0]
        name = SLICE.sub(r"\1", name)
        if name not in names:
            names.append(name)
    return names


def condition_table(datasheet, parameter, names):
    """Name -> (values, unit) of each named condition, the parameter's own over the default."""
    table = {}
    for name in names:
        spec, unit = {}, None
        for source in (datasheet["default_conditions"], parameter.get("conditions") or {}):
            if name in source:
                unit = source[name].get("unit") or unit
                spec = {key: value for key, value in source[name].items() if key not in NOT_SPEC} or spec
        table[name] = (condition_values(spec) if spec else [], unit)
    return table


def condition_sets(table):
    """Name -> text of each set, in CACE's order, in which the first condition changes fastest."""
    sets = [{}]
    for name, (values, unit) in table.items():
        texts = [convert(unit, str(value)) if unit else str(value) for value in values] or [None]
        sets = [{**old, name: text} for text in texts for old in sets]
    return sets


# CACE's own reader

def cace_problems(path):
    """What CACE's own reader says of the datasheet: every warning and error, or why it stopped."""
    try:
        import cace.parameter  # noqa: F401, registers the tools that the reader looks up
        from cace.common.cace_read import cace_read_yaml
    except ImportError as error:
        if error.name in ("tkinter", "_tkinter"):
            raise DatasheetError(f"CACE cannot be imported ({error}): {sys.executable} has no tkinter, which CACE "
                                 "imports; make the venv from a Python 3.11 built with Tk (make venv PYTHON=...)") from None
        raise DatasheetError(f"CACE cannot be imported ({error}); run make venv") from None

    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no datasheet at {path}")

    records = []

    class Collect(logging.Handler):
        def emit(self, record):
            records.append(f"CACE {record.levelname.lower()}: {record.getMessage()}")

    handler = Collect(level=logging.WARNING)
    logger = logging.getLogger("__cace__")
    logger.addHandler(handler)
    try:
        result = cace_read_yaml(str(path))
    except Exception as error:
        # CACE 2.13 raises on a bad tool setting, and on an unknown tool name from its registry's lookup
        records.append(f"CACE stopped reading {path}: {type(error).__name__}: {error}")
        result = {}
    finally:
        logger.removeHandler(handler)
    if not result and not records:
        records.append(f"CACE read nothing from {path}")
    return records

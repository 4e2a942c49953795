"""The tool's settings of a design, read from its tersize.toml."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from tersize import kit
from tersize.pdk import PROCESSES

SECTIONS = {
    "dac": ("bits", "thermometer_bits", "unit_current_ua", "inl_yield"),
    "unitcell": ("sigma_margin", "outp_below_vdd_mv", "headroom_margin_mv", "source_gm_id", "gm_id_step",
                 "switch_ua_per_um", "cascode_gm_id", "attempts", "cascode_l", "mirror"),
    "devices": None,
    "tables": ("widths", "vgs", "vds", "vsb", "processes", "temperatures", "lengths"),
}
DEVICE_KEYS = ("l", "w")
MIRROR_KEYS = ("model", "w", "l")
# A bound may sit exactly on a bin edge, so the comparison allows 1 pm for rounding
BIN_TOLERANCE_UM = 1e-6


class SettingsError(ValueError):
    pass


@dataclass(frozen=True)
class DacSettings:
    bits: int
    thermometer_bits: int
    unit_current_ua: float
    inl_yield: float


@dataclass(frozen=True)
class UnitcellSettings:
    sigma_margin: float
    outp_below_vdd_mv: float
    headroom_margin_mv: float
    source_gm_id: tuple[float, float]
    gm_id_step: float
    switch_ua_per_um: float
    cascode_gm_id: float
    attempts: int
    cascode_l: dict[str, float]
    mirror: "Mirror"


@dataclass(frozen=True)
class Mirror:
    model: str
    w: float
    l: float


@dataclass(frozen=True)
class DeviceBounds:
    l: tuple[float, float]
    w: tuple[float, float]


@dataclass(frozen=True)
class TableSettings:
    widths: tuple[float, ...]
    vgs: tuple[float, float, float]
    vds: tuple[float, float, float]
    vsb: tuple[float, ...]
    processes: tuple[str, ...]
    temperatures: tuple[int, ...]
    lengths: dict[str, tuple[float, ...]]


@dataclass(frozen=True)
class Settings:
    path: Path
    dac: DacSettings
    unitcell: UnitcellSettings
    devices: dict[str, DeviceBounds]
    tables: TableSettings


# Reading

def load_settings(path) -> Settings:
    """The tool's settings of a design, with every search bound checked against the kit's model bins."""
    path = Path(path)
    if not path.is_file():
        raise SettingsError(f"no settings file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SettingsError(f"{path} is not valid TOML: {error}") from None
    try:
        return read_settings(path, data)
    except SettingsError as error:
        raise SettingsError(f"{path}: {error}") from None


def read_settings(path, data):
    unknown = [name for name in data if name not in SECTIONS]
    if unknown:
        raise SettingsError(f"unknown {'sections' if len(unknown) > 1 else 'section'} "
                            + ", ".join(f"[{name}]" for name in unknown))
    missing = [name for name in SECTIONS if name not in data]
    if missing:
        raise SettingsError("no section " + ", ".join(f"[{name}]" for name in missing))

    dac = section(data["dac"], "[dac]", SECTIONS["dac"])
    bits = whole(dac["bits"], "dac.bits")
    thermometer_bits = whole(dac["thermometer_bits"], "dac.thermometer_bits", low=0)
    if thermometer_bits > bits:
        raise SettingsError(f"dac.thermometer_bits is {thermometer_bits}, more than dac.bits ({bits})")
    dac = DacSettings(bits, thermometer_bits, positive(dac["unit_current_ua"], "dac.unit_current_ua"),
                      fraction(dac["inl_yield"], "dac.inl_yield"))

    cell = section(data["unitcell"], "[unitcell]", SECTIONS["unitcell"])
    margin = real(cell["sigma_margin"], "unitcell.sigma_margin")
    if not 0 < margin <= 1:
        raise SettingsError(f"unitcell.sigma_margin is {margin}, not in (0, 1]")
    lengths = cell["cascode_l"]
    if not isinstance(lengths, dict) or not lengths:
        raise SettingsError("[unitcell.cascode_l] names no device")
    mirror = section(cell["mirror"], "[unitcell.mirror]", MIRROR_KEYS)
    if not isinstance(mirror["model"], str):
        raise SettingsError(f"unitcell.mirror.model is {mirror['model']!r}, not a device name")
    unitcell = UnitcellSettings(
        sigma_margin=margin,
        outp_below_vdd_mv=positive(cell["outp_below_vdd_mv"], "unitcell.outp_below_vdd_mv"),
        headroom_margin_mv=positive(cell["headroom_margin_mv"], "unitcell.headroom_margin_mv"),
        source_gm_id=interval(cell["source_gm_id"], "unitcell.source_gm_id"),
        gm_id_step=positive(cell["gm_id_step"], "unitcell.gm_id_step"),
        switch_ua_per_um=positive(cell["switch_ua_per_um"], "unitcell.switch_ua_per_um"),
        cascode_gm_id=positive(cell["cascode_gm_id"], "unitcell.cascode_gm_id"),
        attempts=whole(cell["attempts"], "unitcell.attempts"),
        cascode_l={model: positive(length, f"unitcell.cascode_l.{model}") for model, length in lengths.items()},
        mirror=Mirror(mirror["model"], positive(mirror["w"], "unitcell.mirror.w"),
                      positive(mirror["l"], "unitcell.mirror.l")))

    given = data["devices"]
    if not isinstance(given, dict) or not given:
        raise SettingsError("[devices] names no device")
    devices = {}
    for model, entry in given.items():
        bounds = section(entry, f"[devices.{model}]", DEVICE_KEYS)
        devices[model] = DeviceBounds(interval(bounds["l"], f"devices.{model}.l"),
                                      interval(bounds["w"], f"devices.{model}.w"))
        check_bins(model, devices[model])

    table = section(data["tables"], "[tables]", SECTIONS["tables"])
    lengths = table["lengths"]
    if not isinstance(lengths, dict) or not lengths:
        raise SettingsError("[tables.lengths] names no device")
    tables = TableSettings(
        widths=values(table["widths"], "tables.widths", positive),
        vgs=sweep(table["vgs"], "tables.vgs"),
        vds=sweep(table["vds"], "tables.vds"),
        vsb=values(table["vsb"], "tables.vsb", real),
        processes=values(table["processes"], "tables.processes", process),
        temperatures=values(table["temperatures"], "tables.temperatures", degrees),
        lengths={model: values(lengths[model], f"tables.lengths.{model}", positive) for model in lengths})
    for model, sizes in tables.lengths.items():
        if model not in devices:
            raise SettingsError(f"tables.lengths names {model}, which has no [devices.{model}]")
        low, high = devices[model].l
        for size in sizes:
            if not low <= size <= high:
                raise SettingsError(f"{model}: table length {size} um lies outside the l bounds ({low} to {high} um)")
        low, high = devices[model].w
        for width in tables.widths:
            if not low <= width <= high:
                raise SettingsError(f"{model}: table width {width} um lies outside the w bounds ({low} to {high} um)")

    for model, length in unitcell.cascode_l.items():
        within(devices, model, "l", length, f"unitcell.cascode_l.{model}")
    within(devices, unitcell.mirror.model, "l", unitcell.mirror.l, "unitcell.mirror.l")
    within(devices, unitcell.mirror.model, "w", unitcell.mirror.w, "unitcell.mirror.w")
    return Settings(path, dac, unitcell, devices, tables)


# Bounds

def within(devices, model, name, value, where):
    if model not in devices:
        raise SettingsError(f"{where} is of {model}, which has no [devices.{model}]")
    low, high = getattr(devices[model], name)
    if not low <= value <= high:
        raise SettingsError(f"{where} is {value} um, outside the {name} bounds of {model} ({low} to {high} um)")


def check_bins(model, bounds):
    try:
        lmin, lmax = kit.l_range(model)
        wmin, wmax = kit.w_min(model), kit.w_max(model)
    except kit.KitError as error:
        raise SettingsError(f"[devices.{model}]: {error}") from None
    for name, (low, high), (first, last) in (("l", bounds.l, (lmin, lmax)), ("w", bounds.w, (wmin, wmax))):
        for bound in (low, high):
            if bound < first - BIN_TOLERANCE_UM or bound > last + BIN_TOLERANCE_UM:
                raise SettingsError(f"{model}: {name} bound {bound} um lies outside the kit's model bins "
                                    f"({first} to {last} um)")


# Values of tersize.toml

def section(data, where, keys):
    if not isinstance(data, dict):
        raise SettingsError(f"{where} is not a table")
    unknown = [key for key in data if key not in keys]
    if unknown:
        raise SettingsError(f"{where} has unknown {'keys' if len(unknown) > 1 else 'key'} {', '.join(unknown)}")
    missing = [key for key in keys if key not in data]
    if missing:
        raise SettingsError(f"{where} has no {', '.join(missing)}")
    return data


def real(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SettingsError(f"{where} is {value!r}, not a number")
    if not math.isfinite(value):
        raise SettingsError(f"{where} is {value!r}, not a finite number")
    return float(value)


def positive(value, where):
    value = real(value, where)
    if value <= 0:
        raise SettingsError(f"{where} is {value}, not positive")
    return value


def whole(value, where, low=1):
    if isinstance(value, bool) or not isinstance(value, int):
        raise SettingsError(f"{where} is {value!r}, not a whole number")
    if value < low:
        raise SettingsError(f"{where} is {value}, less than {low}")
    return value


def fraction(value, where):
    value = real(value, where)
    if not 0 < value < 1:
        raise SettingsError(f"{where} is {value}, not between 0 and 1")
    return value


def degrees(value, where):
    value = real(value, where)
    if value != int(value):
        raise SettingsError(f"{where} holds {value}, not a whole number of degrees")
    return int(value)


def process(value, where):
    if value not in PROCESSES:
        raise SettingsError(f"{where} holds {value!r}, which is not one of {', '.join(PROCESSES)}")
    return value


def values(value, where, kind):
    if not isinstance(value, list) or not value:
        raise SettingsError(f"{where} is {value!r}, not a list of values")
    result = tuple(kind(item, where) for item in value)
    if len(set(result)) != len(result):
        raise SettingsError(f"{where} repeats a value")
    return result


def interval(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise SettingsError(f"{where} is {value!r}, not [lo, hi]")
    low, high = (positive(item, where) for item in value)
    if not low < high:
        raise SettingsError(f"{where} is [{low}, {high}], and lo is not below hi")
    return low, high


def sweep(value, where):
    if not isinstance(value, list) or len(value) != 3:
        raise SettingsError(f"{where} is {value!r}, not [start, stop, step]")
    start, stop, step = (real(item, where) for item in value)
    if not start < stop:
        raise SettingsError(f"{where} starts at {start}, which is not below its stop {stop}")
    if step <= 0:
        raise SettingsError(f"{where} has step {step}, not positive")
    return start, stop, step

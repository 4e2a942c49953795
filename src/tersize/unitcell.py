"""The unit-cell stage: source area from the INL yield, headroom from the operating point."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from tersize.cells import bias_cell, unit_cell
from tersize.estimate import Tables, estimate, source_size, width_for
from tersize.headroom import (Headroom, SizingError, corner_conditions, extreme, headroom_failures, passes_margin,
                              point_at, worst_point)
from tersize.matrix import segment_units
from tersize.report import UNITCELL_GENERATOR, plot_gm_id, unitcell_report
from tersize.spread import pelgrom_area, pelgrom_sigma, sigma_bound, spread_failure

SOURCE = "nfet_01v8_lvt"
SWITCH = "nfet_01v8_lvt"
CASCODES = ("nfet_01v8_lvt", "nfet_03v3_nvt")
GRID = 0.01
# The source is sized at about its VDS in the unit, because a long source near its triode edge
# has a lower gm/ID than in saturation.
SOURCE_VDS = 0.3
RESIZES = 2
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


# Operating-point decks

def spice_line(device, nodes: dict[str, str]) -> str:
    terminals = [nodes.get(net, net) for net in (device.drain, device.gate, device.source, device.bulk)]
    return (f"X{device.name} {' '.join(terminals)} sky130_fd_pr__{device.model} "
            f"w={device.w:.6g} l={device.l:.6g} nf={device.nf} mult=1")


def headroom_deck(sizing: dict, cascode: str, corner: str, process: str, temp: float, vdd: float,
                  outp_drop: float, model_lines: list[str]) -> str:
    """Unit and bias at code 255: switch gate at vdd, outp at vdd - outp_drop, 1 uA into iref."""
    unit = unit_cell("unit", sizing, cascode)
    bias = bias_cell("bias", sizing, cascode)
    current = sizing["unit_current_ua"]

    lines = [f"* headroom of the unit cell with cascode {cascode} at {corner}, written by tersize size"]
    lines += model_lines
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}", ""]

    # unit nodes keep their names, bias inner nodes get a prefix
    lines += [spice_line(part, {"vbias": "iref"}) for part in unit.devices]
    lines += [spice_line(part, {"nr": "bias_nr", "pg": "bias_pg"}) for part in bias.devices]
    lines += [
        "Vsupply vdd 0 {vdd}",
        "vvss vss 0 0",
        f"Iref vdd iref {current:g}u",
        f"Vdrop vdd outp {outp_drop:g}",
        f"Vdropn vdd outn {outp_drop:g}",
        "Vdp dp 0 {vdd}",
        "Vdn dn 0 0",
        "",
        ".control",
        "op",
        f"let vdsat_source = @m.xms.msky130_fd_pr__{SOURCE}[vdsat]",
        f"let vdsat_cascode = @m.xmc.msky130_fd_pr__{cascode}[vdsat]",
        "let ns = v(ns)",
        "let nc = v(nc)",
        "let current_ua = 1e6 * i(vdrop)",
        f"let gm_id_source = @m.xms.msky130_fd_pr__{SOURCE}[gm] / @m.xms.msky130_fd_pr__{SOURCE}[id]",
        "print vdsat_source vdsat_cascode ns nc current_ua gm_id_source",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_point(corner: str, output: str) -> Headroom:
    names = ("vdsat_source", "vdsat_cascode", "ns", "nc", "current_ua", "gm_id_source")
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SizingError(f"{corner}: garbled value in {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"{corner}: the operating point printed no {', '.join(missing)}")
    source = values["ns"] - values["vdsat_source"]
    cascode = values["nc"] - values["ns"] - values["vdsat_cascode"]
    return Headroom(corner, source, cascode, values["vdsat_source"], values["vdsat_cascode"],
                    values["ns"], values["nc"], values["current_ua"], values["gm_id_source"])


def operating_points(sizing: dict, cascode: str, corners: list[str], outp_drop: float, folder: Path,
                     workers: int) -> list[Headroom]:
    """ngspice operating points of the unit at every corner, side by side."""
    from tersize.spice import model_lines, run_decks

    jobs = []
    for corner in corners:
        process, temp, vdd = corner_conditions(corner)
        deck = headroom_deck(sizing, cascode, corner, process, temp, vdd, outp_drop, model_lines(process))
        jobs.append((deck, Path(folder) / cascode / corner))
    outputs = run_decks(jobs, workers)
    return [read_point(corner, output) for corner, output in zip(corners, outputs)]


# Rules and sizes

@dataclass
class Rules:
    bits: int
    thermometer_bits: int
    inl_yield: float
    current: float
    sigma_margin: float
    outp_drop: float
    margin: float
    gm_ids: list[float]
    switch_ua_per_um: float
    cascode_gm_id: float
    attempts: int
    cascode_l: dict
    mirror: dict
    bounds: dict
    design: str
    typical: str
    typical_process: str
    typical_temperature: int

    @classmethod
    def from_design(cls, design) -> "Rules":
        settings = design.settings
        dac, cell = settings.dac, settings.unitcell
        low, high = cell.source_gm_id
        steps = int(round((high - low) / cell.gm_id_step))
        return cls(
            bits=dac.bits,
            thermometer_bits=dac.thermometer_bits,
            inl_yield=dac.inl_yield,
            current=1e-6 * dac.unit_current_ua,
            sigma_margin=cell.sigma_margin,
            outp_drop=1e-3 * cell.outp_below_vdd_mv,
            margin=1e-3 * cell.headroom_margin_mv,
            gm_ids=[round(low + step * cell.gm_id_step, 6) for step in range(steps + 1)],
            switch_ua_per_um=cell.switch_ua_per_um,
            cascode_gm_id=cell.cascode_gm_id,
            attempts=cell.attempts,
            cascode_l=dict(cell.cascode_l),
            mirror={"model": cell.mirror.model, "w": cell.mirror.w, "l": cell.mirror.l},
            bounds={model: (tuple(bound.l), tuple(bound.w)) for model, bound in settings.devices.items()},
            design=design.name,
            typical=design.typical,
            typical_process=design.typical_process,
            typical_temperature=design.typical_temperature,
        )

    @property
    def target(self) -> float:
        """The unit spread that the source is sized for and confirmed against."""
        return sigma_bound(self.bits, self.inl_yield) * self.sigma_margin


def up(value: float) -> float:
    return math.ceil(round(value / GRID, 6)) * GRID


def entry(model: str, w: float, l: float, finger: float = 6.0) -> dict:
    """A sizing entry on the 0.01 um grid, split into fingers of at most finger um."""
    fingers = max(1, math.ceil(w / finger - 1e-9))
    return {"model": model, "w": round(fingers * up(w / fingers), 4), "l": round(up(l), 4), "nf": fingers}


def sizing_of(rules: Rules, source: dict, cascodes: dict, switch: dict, diodes: dict) -> dict:
    return {
        "generator": f"{UNITCELL_GENERATOR} from designs/{rules.design}/tersize.toml, the gm/ID "
                     "tables and operating points at the datasheet's corners; the screen stage is not built, "
                     f"so the cascode type stays {CASCODES[0]}",
        "units": "w and l in um; w is the total gate width, split over nf fingers",
        "unit_current_ua": round(1e6 * rules.current, 6),
        "cascode": CASCODES[0],
        "unit": {"source": source, "cascode": cascodes, "switch": switch},
        "bias": {
            "mirror": entry(rules.mirror["model"], rules.mirror["w"], rules.mirror["l"]),
            "copy": dict(source),
            "cascode_diode": diodes,
        },
        "segments": {name: {"units": units, "source": dict(source)}
                     for name, units in segment_units(rules.thermometer_bits,
                                                      rules.bits - rules.thermometer_bits).items()},
    }


def diode_widths(rules: Rules, model: str, tables_widths) -> list[float]:
    # diode widths are the tables' own, so that no estimate crosses a model bin
    (_, _), (w_low, w_high) = rules.bounds[model]
    return [w for w in tables_widths if w_low <= w <= w_high]


def sized_devices(rules: Rules, tables: Tables, gm_id: float, avt: float) -> dict | None:
    """Source, switch and both cascodes at this gm/ID, from the typical tables."""
    typical = tables(SOURCE, rules.typical_process, rules.typical_temperature)
    area = pelgrom_area(gm_id, avt, rules.target)
    found = source_size(typical, gm_id, area, rules.current, rules.bounds[SOURCE][0], SOURCE_VDS)
    if found is None:
        return None
    w, l = found
    if w < rules.bounds[SOURCE][1][0]:
        return None

    switch_l = rules.bounds[SWITCH][0][0]
    switch_w = 1e6 * rules.current / rules.switch_ua_per_um
    devices = {
        "source": entry(SOURCE, w, l),
        "switch": {"model": SWITCH, "w": round(2 * up(max(switch_w, 2 * rules.bounds[SWITCH][1][0]) / 2), 4),
                   "l": switch_l, "nf": 2},
        "cascode": {},
    }
    for model in CASCODES:
        cascode_l = rules.cascode_l[model]
        table = tables(model, rules.typical_process, rules.typical_temperature)
        cascode_w = width_for(table, rules.cascode_gm_id, rules.current, cascode_l, 0.2, 0.25)
        devices["cascode"][model] = entry(model, max(cascode_w, rules.bounds[model][1][0]), cascode_l)
    devices["area"] = area
    return devices


# Cascode diode

def choose_diode(rules: Rules, tables: Tables, devices: dict, model: str, corners: list[str]):
    """The cascode diode with the largest worst margin by the tables.

    For each table width, the diode's L is found by golden-section search in log L, because a longer
    diode lifts ns, which gives the source margin and takes it from the cascode."""
    table = tables(model, rules.typical_process, rules.typical_temperature)
    (l_low, l_high), _ = rules.bounds[model]
    l_low, l_high = max(l_low, min(table.l)), min(l_high, max(table.l))

    def worst(w, l):
        sizes = {"source": devices["source"], "switch": devices["switch"],
                 "cascode": devices["cascode"][model], "diode": {"w": w, "l": l}}
        try:
            found = worst_point([estimate(tables, sizes, model, corner, rules.current, rules.outp_drop)
                                 for corner in corners])
        except (ValueError, SizingError):
            return None
        return found if math.isfinite(found.worst) else None

    def score(found):
        return -math.inf if found is None else found.worst

    best = None
    ratio = (math.sqrt(5) - 1) / 2
    for w in diode_widths(rules, model, tables.widths):
        low, high = math.log(l_low), math.log(l_high)
        inner = [high - ratio * (high - low), low + ratio * (high - low)]
        found = [worst(w, math.exp(value)) for value in inner]
        for _ in range(12):
            if score(found[0]) >= score(found[1]):
                high = inner[1]
                inner, found = [high - ratio * (high - low), inner[0]], [None, found[0]]
                found[0] = worst(w, math.exp(inner[0]))
            else:
                low = inner[0]
                inner, found = [inner[1], low + ratio * (high - low)], [found[1], None]
                found[1] = worst(w, math.exp(inner[1]))
        l = up(math.exp(0.5 * (low + high)))
        point = worst(w, min(l, l_high))
        if point is not None and (best is None or point.worst > best[2].worst):
            best = (w, min(l, l_high), point)
    if best is None:
        raise SizingError(f"no cascode diode of {model} gives a table estimate at every corner")
    return (best[0], best[1]), best[2]


# Search

def search(rules: Rules, tables: Tables, corners: list[str], folder: Path, workers: int, avt: float):
    """The smallest source whose unit keeps the headroom margin at every corner and the spread target
    at the typical corner, both by operating point.

    The first gm/ID that the tables pass is found by bisection, because their worst margin rises with
    the source's gm/ID."""
    records = {}

    def by_tables(index):
        if index in records:
            return records[index]
        gm_id = rules.gm_ids[index]
        devices = sized_devices(rules, tables, gm_id, avt)
        if devices is None:
            records[index] = {"gm_id": gm_id, "outcome": "no source within the L bounds"}
            return records[index]
        diodes, worst = {}, {}
        for model in CASCODES:
            (w, l), point = choose_diode(rules, tables, devices, model, corners)
            diodes[model] = entry(model, w, l)
            worst[model] = point.worst
        passed = all(passes_margin(value, rules.margin) for value in worst.values())
        records[index] = {"gm_id": gm_id, "area": devices["area"], "source": devices["source"],
                          "table_worst": worst, "devices": devices, "diodes": diodes,
                          "outcome": "tables pass" if passed else "tables give less than the margin"}
        return records[index]

    def passes(index):
        return by_tables(index)["outcome"] == "tables pass"

    low, high = 0, len(rules.gm_ids) - 1
    if not passes(high):
        raise SizingError(f"the tables give less than {1e3 * rules.margin:.0f} mV even at gm/ID "
                          f"{rules.gm_ids[high]:g}: " + json.dumps(summary(records[high]), default=str))
    if passes(low):
        high = low
    # not passes(low) and passes(high) from here on
    while high - low > 1:
        middle = (low + high) // 2
        if passes(middle):
            high = middle
        else:
            low = middle

    confirmations, confirmed = 0, None
    for index in range(high, len(rules.gm_ids)):
        record = by_tables(index)
        if record["outcome"] != "tables pass":
            continue
        record["steps"] = []
        source = record["source"]
        while True:
            confirmations, confirmed = confirmations + 1, record
            resizes = len(record["steps"])
            name = f"gm_id_{record['gm_id']:g}" + (f"_resized_{resizes}" if resizes else "")
            sizing = sizing_of(rules, source, record["devices"]["cascode"], record["devices"]["switch"],
                               record["diodes"])
            points = {model: operating_points(sizing, model, corners, rules.outp_drop, Path(folder) / name, workers)
                      for model in CASCODES}
            step = confirm(rules, source, points, avt)
            record["steps"].append(step)
            record["outcome"] = step["outcome"]
            if step["outcome"] == "chosen":
                record["source"] = source
                return sizing, points, [summary(records[key]) for key in sorted(records)]
            if confirmations >= rules.attempts or step["headroom"] or resizes >= RESIZES:
                break
            sigma = extreme(max, step["spread"].values())
            if not math.isfinite(sigma):
                break
            source = resized_source(rules, source, sigma)
            if source is None:
                step["failures"].append("a source resized for its spread leaves the L or W bounds")
                break
        if confirmations >= rules.attempts:
            break
    last = confirmed if confirmed is not None else records[max(records)]
    raise SizingError(f"no unit cell keeps {1e3 * rules.margin:.0f} mV at every corner and "
                      f"{100 * rules.target:.3f} % of spread after {confirmations} confirmations by operating "
                      f"point, the last: " + json.dumps(summary(last), default=str))


# Confirmation by operating point

def confirm(rules: Rules, source: dict, points: dict, avt: float) -> dict:
    """Headroom at every corner and the spread at the typical point, for each cascode type."""
    headroom = [f"{model} {line}" for model in CASCODES for line in headroom_failures(points[model], rules.margin)]
    failing = {point.corner for model in CASCODES for point in points[model]
               if headroom_failures([point], rules.margin)}

    # spread of each cell at its typical point
    spread, spread_lines = {}, []
    for model in CASCODES:
        gm_id = point_at(points[model], rules.typical).gm_id_source
        spread[model] = pelgrom_sigma(gm_id, avt, source["w"], source["l"])
        line = spread_failure(gm_id, avt, source["w"], source["l"], rules.target)
        if line:
            spread_lines.append(f"{model} {line}")

    outcome = []
    if failing:
        outcome.append(f"operating points fail at {len(failing)} corners")
    if spread_lines:
        outcome.append("spread above the target")
    return {"source": dict(source), "op_worst": {model: worst_point(points[model]).worst for model in CASCODES},
            "spread": spread, "headroom": bool(headroom), "outcome": " and ".join(outcome) or "chosen",
            "failures": (spread_lines + headroom)[:3]}


def resized_source(rules: Rules, source: dict, sigma: float) -> dict | None:
    """The source scaled at its own W/L to the gate area at which sigma meets the target.

    At a fixed W/L the current density, and with it gm/ID, stays nearly the same, so the spread
    falls with the square root of the area."""
    if not (math.isfinite(sigma) and sigma > rules.target):
        raise SizingError(f"a source that spreads by {sigma} needs no resizing to meet {rules.target}")
    scale = sigma / rules.target
    (l_low, l_high), (w_low, w_high) = rules.bounds[SOURCE]
    w, l = source["w"] * scale, up(source["l"] * scale)
    if not (l_low <= l <= l_high and w_low <= w <= w_high):
        return None
    return entry(SOURCE, w, l)


def summary(record: dict) -> dict:
    return {key: value for key, value in record.items() if key not in ("devices", "diodes")}


# Stage entry

def run(design, corners: list[str], tables_folder: Path, out: Path, workers: int) -> dict:
    """Sizes the unit and bias cells and writes sizing.json, report.md and the gm/ID plot into out."""
    import time

    from tersize import kit

    started = time.monotonic()
    out = Path(out)
    rules = Rules.from_design(design)
    if not corners:
        raise SizingError("the datasheet gives no corners")
    if rules.typical not in corners:
        raise SizingError(f"the typical corner {rules.typical} is not among the corners of the unit")
    avt = kit.avt(SOURCE)
    tables = Tables(tables_folder)
    sizing, points, tried = search(rules, tables, list(corners), out / "runs", workers, avt)
    seconds = time.monotonic() - started

    (out / "sizing.json").write_text(json.dumps(sizing, indent=2) + "\n")
    plot_gm_id(tables, sizing, rules, design.plot_corners, SOURCE_VDS, out / "unitcell_gm_id.svg")
    (out / "report.md").write_text(unitcell_report(rules, sizing, points, tried, avt, corners, RESIZES))
    return {"sizing": sizing, "seconds": seconds, "tried": tried}

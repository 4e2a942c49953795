"""The unit-cell stage: source area from the INL yield, headroom from the operating point."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

from tersize.cells import bias_cell, unit_cell

SOURCE = "nfet_01v8_lvt"
SWITCH = "nfet_01v8_lvt"
CASCODES = ("nfet_01v8_lvt", "nfet_03v3_nvt")
GRID = 0.01
# The source is sized at about its typical VDS, because a long device near the triode edge
# has a lower gm/ID than in saturation.
SOURCE_VDS = 0.3
# A source whose spread at the operating point misses the target is resized this often, no more
RESIZES = 2
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
GENERATOR = "written by tersize size (unit-cell stage)"
XML_DECLARATION = re.compile(r"^<\?xml[^>]*\?>\s*")


class SizingError(RuntimeError):
    pass


# Spread and area

def sigma_bound(bits: int, inl_yield: float) -> float:
    """Largest sigma(I)/I of one unit that keeps |INL| within 0.5 LSB with the given yield."""
    if not 0 < inl_yield < 1:
        raise ValueError(f"INL yield must lie between 0 and 1, not {inl_yield}")
    if bits < 1:
        raise ValueError(f"a DAC needs at least one bit, not {bits}")
    spread = NormalDist().inv_cdf((1 + inl_yield) / 2)
    return 1 / (2 * spread * math.sqrt(2**bits))


def pelgrom_area(gm_id: float, avt: float, sigma: float) -> float:
    """Gate area in um^2 that gives sigma(I)/I = sigma at this gm/ID, with A_VT in V um."""
    if gm_id <= 0 or avt <= 0 or sigma <= 0:
        raise ValueError("gm/ID, A_VT and sigma must be positive")
    return (gm_id * avt / sigma) ** 2


def pelgrom_sigma(gm_id: float, avt: float, w: float, l: float) -> float:
    return gm_id * avt / math.sqrt(w * l)


def spread_failure(gm_id: float, avt: float, w: float, l: float, target: float) -> str | None:
    """Why a source of this size misses the spread target, or None when it meets it."""
    sigma = pelgrom_sigma(gm_id, avt, w, l)
    if not math.isfinite(sigma):
        return f"the spread of a {w:g} x {l:g} um source at gm/ID {gm_id} is not a number"
    if sigma > target:
        return (f"a {w:g} x {l:g} um source at gm/ID {gm_id:.3f} /V spreads by {100 * sigma:.4f} %, "
                f"above the target of {100 * target:.4f} %")
    return None


def up(value: float) -> float:
    return math.ceil(round(value / GRID, 6)) * GRID


# Headroom rule

@dataclass
class Headroom:
    corner: str
    source: float
    cascode: float
    vdsat_source: float
    vdsat_cascode: float
    ns: float
    nc: float
    current_ua: float
    gm_id_source: float = math.nan

    @property
    def worst(self) -> float:
        # min() keeps a NaN only when it comes first, so a margin that is not a number is made -inf
        margins = [value if math.isfinite(value) else -math.inf for value in (self.source, self.cascode)]
        return min(margins)


def headroom_failures(points: list[Headroom], margin: float) -> list[str]:
    """Every corner where the source or the cascode keeps less than margin of VDS - VDSAT."""
    if not points:
        raise SizingError("no operating points to judge")
    failures = []
    for point in points:
        for device, value in (("source", point.source), ("cascode", point.cascode)):
            if not math.isfinite(value):
                failures.append(f"{point.corner}: {device} margin is not a number")
            elif value < margin:
                failures.append(f"{point.corner}: {device} keeps {1e3 * value:.1f} mV, "
                                f"below {1e3 * margin:.0f} mV")
    return failures


def worst_point(points: list[Headroom]) -> Headroom:
    """The point with the least margin; ties go to the corner listed first."""
    if not points:
        raise SizingError("no operating points to judge")
    worst = points[0]
    for point in points[1:]:
        if point.worst < worst.worst:
            worst = point
    return worst


def extreme(pick, values) -> float:
    """pick (min or max) of values, or NaN when any of them is not finite, whatever their order."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        return math.nan
    return pick(values)


def passes_margin(value: float, margin: float) -> bool:
    return math.isfinite(value) and value >= margin


# Operating-point decks

def corner_conditions(name: str) -> tuple[str, int, float]:
    from tersize.datasheet import DatasheetError, corner_values

    try:
        return corner_values(name)
    except DatasheetError as error:
        raise SizingError(str(error)) from None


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


# Estimates from the gm/ID tables

class Tables:
    """gm/ID tables by device, process and temperature, at each swept width (folders w0.42, w2, ...)."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.widths = sorted(float(path.name[1:]) for path in self.folder.glob("w*") if path.is_dir())
        if not self.widths:
            raise SizingError(f"no gm/ID tables in {self.folder}")
        self.loaded = {}
        self.switch_nodes = {}

    def nearest(self, w: float) -> float:
        if not (math.isfinite(w) and w > 0):
            raise SizingError(f"no table width is nearest to a width of {w} um")
        return min(self.widths, key=lambda width: (round(abs(math.log(w / width)), 9), width))

    def __call__(self, device: str, process: str, temp: int, w: float | None = None):
        from tersize.tables import Table, table_path

        width = max(self.widths) if w is None else self.nearest(w)
        key = (device, process, temp, width)
        if key not in self.loaded:
            path = table_path(self.folder / f"w{width:g}", device, process, temp)
            if not path.is_file():
                raise SizingError(f"no table of {device} at {process}, {temp} C, W = {width:g} um in {self.folder}")
            self.loaded[key] = Table.load(path)
        return self.loaded[key]


def width_for(table, gm_id: float, current: float, l: float, vds: float, vsb: float) -> float:
    """Gate width in um that carries current (A) at this gm/ID."""
    return current / table.at_gm_id(gm_id, vds, vsb, l)["id_per_w"]


def source_size(table, gm_id: float, area: float, current: float, bounds: tuple[float, float],
                vds: float) -> tuple[float, float] | None:
    """W and L of the source whose gate area is area at this gm/ID, or None where L runs out."""
    low, high = max(bounds[0], min(table.l)), min(bounds[1], max(table.l))

    def excess(l):
        return l * width_for(table, gm_id, current, l, vds, 0.0) - area

    if excess(high) < 0:
        return None
    if excess(low) >= 0:
        return area / low, low
    for _ in range(60):
        middle = math.sqrt(low * high)
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return area / high, high


def solve(balance, low: float, high: float, sign_on_error: bool, steps: int = 16) -> float:
    """The root of a rising balance(v) on [low, high] by bisection.

    balance raises ValueError where a device can't carry the current at that bias, and
    sign_on_error tells bisection which side of the root such a point lies on."""
    def sign(value):
        try:
            return balance(value) > 0
        except ValueError:
            return sign_on_error

    if not sign(high) or sign(low):
        raise SizingError("a node voltage of the table estimate has no solution in its range")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if sign(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def estimate(tables: Tables, sizes: dict, cascode: str, corner: str, current: float,
             outp_drop: float) -> Headroom:
    """Headroom at one corner from the tables: the switch sets nc, the diode and the cascode set ns."""
    process, temp, vdd = corner_conditions(corner)
    source, switch = sizes["source"], sizes["switch"]
    cas, diode = sizes["cascode"], sizes["diode"]
    t_source = tables(SOURCE, process, temp, source["w"] / source.get("nf", 1))
    t_switch = tables(SWITCH, process, temp, switch["w"] / switch.get("nf", 1))
    t_cascode = tables(cascode, process, temp, cas["w"] / cas.get("nf", 1))
    t_diode = tables(cascode, process, temp, diode["w"] / diode.get("nf", 1))
    outp = vdd - outp_drop
    tiny = 1e-3

    def body(table, value):
        return min(max(value, 0.0), max(table.vsb))

    # a device that can't carry the current at this bias needs more gate voltage than any
    key = (corner, switch["w"], switch["l"], current, outp_drop)
    if key not in tables.switch_nodes:
        tables.switch_nodes[key] = solve(
            lambda v: v - vdd + t_switch.vgs_for(current / switch["w"], outp - v, body(t_switch, v), switch["l"]),
            0.0, outp - tiny, True)
    nc = tables.switch_nodes[key]
    vcas = solve(lambda v: v - t_diode.vgs_for(current / diode["w"], v, 0.0, diode["l"]), tiny, vdd, False)
    ns = solve(lambda v: v - vcas + t_cascode.vgs_for(current / cas["w"], nc - v, body(t_cascode, v), cas["l"]),
               tiny, nc - tiny, True)
    vsb = min(max(ns, 0.0), max(t_cascode.vsb))
    vgs_cascode = vcas - ns
    vdsat_cascode = float(t_cascode.at("vdsat", vgs_cascode, max(nc - ns, 0.0), vsb, cas["l"]))
    vgs_source = t_source.vgs_for(current / source["w"], ns, 0.0, source["l"])
    vdsat_source = float(t_source.at("vdsat", vgs_source, ns, 0.0, source["l"]))
    return Headroom(corner, ns - vdsat_source, nc - ns - vdsat_cascode, vdsat_source, vdsat_cascode,
                    ns, nc, 1e6 * current)


# Search

@dataclass
class Rules:
    bits: int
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

    @classmethod
    def from_settings(cls, settings) -> "Rules":
        dac, cell = settings.dac, settings.unitcell
        low, high = cell.source_gm_id
        steps = int(round((high - low) / cell.gm_id_step))
        return cls(
            bits=dac.bits,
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
        )

    @property
    def target(self) -> float:
        """The unit spread that the source is sized for and confirmed against."""
        return sigma_bound(self.bits, self.inl_yield) * self.sigma_margin


def entry(model: str, w: float, l: float, finger: float = 6.0) -> dict:
    """A sizing entry on the 0.01 um grid, split into fingers of at most finger um."""
    fingers = max(1, math.ceil(w / finger - 1e-9))
    return {"model": model, "w": round(fingers * up(w / fingers), 4), "l": round(up(l), 4), "nf": fingers}


def sizing_of(rules: Rules, source: dict, cascodes: dict, switch: dict, diodes: dict) -> dict:
    return {
        "generator": f"{GENERATOR} from designs/dac8/tersize.toml, the gm/ID "
                     "tables and operating points at the datasheet's corners; the screen stage is not built, "
                     "so the cascode type stays nfet_01v8_lvt",
        "units": "w and l in um; w is the total gate width, split over nf fingers",
        "unit_current_ua": round(1e6 * rules.current, 6),
        "cascode": CASCODES[0],
        "unit": {"source": source, "cascode": cascodes, "switch": switch},
        "bias": {
            "mirror": entry(rules.mirror["model"], rules.mirror["w"], rules.mirror["l"]),
            "copy": dict(source),
            "cascode_diode": diodes,
        },
    }


def diode_widths(rules: Rules, model: str, tables_widths) -> list[float]:
    # diode widths are the tables' own, so that no estimate crosses a model bin
    (_, _), (w_low, w_high) = rules.bounds[model]
    return [w for w in tables_widths if w_low <= w <= w_high]


def sized_devices(rules: Rules, tables: Tables, gm_id: float, avt: float) -> dict | None:
    """Source, switch and both cascodes at this gm/ID, from the typical tables."""
    typical = tables(SOURCE, "tt", 27)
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
        cascode_w = width_for(tables(model, "tt", 27), rules.cascode_gm_id, rules.current, cascode_l, 0.2, 0.25)
        devices["cascode"][model] = entry(model, max(cascode_w, rules.bounds[model][1][0]), cascode_l)
    devices["area"] = area
    return devices


def choose_diode(rules: Rules, tables: Tables, devices: dict, model: str, corners: list[str]):
    """The cascode diode with the largest worst margin by the tables.

    For each table width, the diode's L is found by golden-section search in log L, because a longer
    diode lifts ns, which gives the source margin and takes it from the cascode."""
    table = tables(model, "tt", 27)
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


def search(rules: Rules, tables: Tables, corners: list[str], folder: Path, workers: int, avt: float):
    """The smallest source whose unit keeps the headroom margin at every corner and the spread target
    at the typical corner, both by operating point.

    The tables' worst margin rises with the source's gm/ID, so the first gm/ID that the tables pass
    is found by bisection. From there the candidates go to the operating points in rising gm/ID, and
    one that misses only the spread target is resized and confirmed again."""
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


def confirm(rules: Rules, source: dict, points: dict, avt: float) -> dict:
    """Headroom at every corner and the spread at the typical point, for each cascode type."""
    headroom = [f"{model} {line}" for model in CASCODES for line in headroom_failures(points[model], rules.margin)]
    failing = {point.corner for model in CASCODES for point in points[model]
               if headroom_failures([point], rules.margin)}

    # the spread of each cell from the source's gm/ID at its own typical operating point
    spread, spread_lines = {}, []
    for model in CASCODES:
        gm_id = typical_point(points[model]).gm_id_source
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


# Stage entry and report

def run(settings, corners: list[str], tables_folder: Path, out: Path, workers: int) -> dict:
    """Sizes the unit and bias cells; writes sizing.json, report.md and the gm/ID plot into out."""
    import time

    from tersize import kit

    started = time.monotonic()
    out = Path(out)
    rules = Rules.from_settings(settings)
    if not corners:
        raise SizingError("the datasheet gives no corners")
    avt = kit.avt(SOURCE)
    tables = Tables(tables_folder)
    sizing, points, tried = search(rules, tables, list(corners), out / "runs", workers, avt)
    seconds = time.monotonic() - started

    (out / "sizing.json").write_text(json.dumps(sizing, indent=2) + "\n")
    plot_gm_id(tables, sizing, rules, out / "unitcell_gm_id.svg")
    (out / "report.md").write_text(report(rules, sizing, points, tried, avt, corners))
    return {"sizing": sizing, "seconds": seconds, "tried": tried}


def typical_point(points: list[Headroom]) -> Headroom:
    for point in points:
        if point.corner == "tt_27C_1v20":
            return point
    raise SizingError("the corners hold no tt_27C_1v20")


def report(rules: Rules, sizing: dict, points: dict, tried: list, avt: float, corners) -> str:
    bound = sigma_bound(rules.bits, rules.inl_yield)
    spread = NormalDist().inv_cdf((1 + rules.inl_yield) / 2)
    source = sizing["unit"]["source"]

    lines = [
        f"<!-- {GENERATOR}, together with sizing.json and unitcell_gm_id.svg -->",
        "## Unit cell",
        "",
        f"The unit spread that keeps |INL| within 0.5 LSB with a yield of {100 * rules.inl_yield:g} % "
        f"is sigma(I)/I <= 1 / (2 C sqrt(2^{rules.bits})) = {100 * bound:.3f} %, with "
        f"C = {spread:.4f}. The source is sized for {rules.sigma_margin:g} of it, a target of "
        f"{100 * rules.target:.3f} %, with A_VT = {1e3 * avt:.3f} mV um read from the kit's models for {SOURCE}. "
        f"The target is confirmed at the typical operating point of each cell, from the source's gm/ID by "
        f"ngspice and the Pelgrom rule.",
        "",
        "| Cascode | Corner | Source gm/ID, ngspice (/V) | Spread, Pelgrom estimate (%) | Target (%) |",
        "|---|---|---|---|---|",
    ]
    for model in CASCODES:
        typical = typical_point(points[model])
        sigma = pelgrom_sigma(typical.gm_id_source, avt, source["w"], source["l"])
        lines.append(f"| {model} | {typical.corner} | {typical.gm_id_source:.3f} | {100 * sigma:.4f} | "
                     f"{100 * rules.target:.4f} |")

    lines += [
        "",
        "| Device | Model | W (um) | L (um) | nf |",
        "|---|---|---|---|---|",
    ]
    rows = [("source", sizing["unit"]["source"]), ("switch (each)", sizing["unit"]["switch"])]
    rows += [("cascode", sizing["unit"]["cascode"][model]) for model in CASCODES]
    rows += [("bias mirror", sizing["bias"]["mirror"]), ("bias copy", sizing["bias"]["copy"])]
    rows += [("cascode diode", sizing["bias"]["cascode_diode"][model]) for model in CASCODES]
    lines += [f"| {name} | {size['model']} | {size['w']:g} | {size['l']:g} | {size['nf']} |" for name, size in rows]

    lines += [
        "",
        f"Headroom is judged at code 255, with the switch gate at vdd and outp at vdd - "
        f"{1e3 * rules.outp_drop:.0f} mV. The source and the cascode must each keep VDS - VDSAT of at least "
        f"{1e3 * rules.margin:.0f} mV at every one of the {len(corners)} corners, by ngspice operating point.",
        "",
        "| Cascode | Worst corner | Source margin (mV) | Cascode margin (mV) | ns (V) | nc (V) | Unit current (uA) |",
        "|---|---|---|---|---|---|---|",
    ]
    for model in CASCODES:
        worst = worst_point(points[model])
        currents = [point.current_ua for point in points[model]]
        lines.append(f"| {model} | {worst.corner} | {1e3 * worst.source:.1f} | {1e3 * worst.cascode:.1f} | "
                     f"{worst.ns:.3f} | {worst.nc:.3f} | {min(currents):.4f} to {max(currents):.4f} |")

    lines += [
        "",
        "The candidates were taken in rising source gm/ID, so in falling gate area. The search estimates "
        "the headroom of each from the gm/ID tables, and a candidate goes to the operating points only when "
        "that estimate gives it the margin at every corner. A candidate that keeps the margin there but "
        f"misses the spread target is scaled at its own W/L to the gate area that the target needs at the "
        f"gm/ID of its operating point, and confirmed again, at most {RESIZES} times.",
        "",
        "| Source gm/ID (/V) | Source W x L (um) | Worst margin, table estimate (mV) | Worst margin, ngspice (mV) "
        "| Spread, Pelgrom estimate (%) | Outcome |",
        "|---|---|---|---|---|---|",
    ]
    for record in tried:
        table = record.get("table_worst")
        table = "" if table is None else f"{1e3 * extreme(min, table.values()):.1f}"
        for number, step in enumerate(record.get("steps") or [{}]):
            source = step.get("source", record.get("source"))
            size = "" if source is None else f"{source['w']:g} x {source['l']:g}"
            measured = step.get("op_worst")
            measured = "" if measured is None else f"{1e3 * extreme(min, measured.values()):.1f}"
            sigma = step.get("spread")
            sigma = "" if sigma is None else f"{100 * extreme(max, sigma.values()):.4f}"
            outcome = step.get("outcome", record["outcome"])
            if number:
                outcome = f"resized: {outcome}"
            lines.append(f"| {record['gm_id']:g} | {size} | {table if number == 0 else ''} | {measured} | "
                         f"{sigma} | {outcome} |")
    lines += ["", "![gm/ID of the source](unitcell_gm_id.svg)", ""]
    return "\n".join(lines)


def plot_gm_id(tables: Tables, sizing: dict, rules: Rules, path: Path):
    import matplotlib

    matplotlib.use("svg")
    matplotlib.rcParams["svg.hashsalt"] = "tersize"
    import matplotlib.pyplot as plt
    import numpy

    source = sizing["unit"]["source"]
    figure, axis = plt.subplots(figsize=(6, 4))
    finger = source["w"] / source["nf"]
    for process, temp in (("tt", 27), ("ss", -40), ("ff", 125)):
        table = tables(SOURCE, process, temp, finger)
        density = table.curve("id", SOURCE_VDS, 0.0, source["l"])
        ratio = table.curve("gm", SOURCE_VDS, 0.0, source["l"]) / numpy.where(density > 0, density, numpy.inf)
        keep = (table.vgs > 0.05) & (density > 0)
        axis.semilogx(density[keep] * 1e6, ratio[keep], label=f"{process}, {temp} C")
    chosen = rules.current / source["w"] * 1e6
    axis.axvline(chosen, color="grey", linestyle="--", label=f"unit source, {chosen:.3g} uA/um")
    axis.set_xlabel("ID/W (uA/um)")
    axis.set_ylabel("gm/ID (1/V)")
    axis.set_title(f"{SOURCE}, L = {source['l']:g} um, VDS = {SOURCE_VDS:g} V")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, metadata={"Date": None, "Creator": "tersize size (unit-cell stage)"})
    plt.close(figure)

    # An XML declaration must come first, so it is dropped to let the generator line lead
    text = XML_DECLARATION.sub("", Path(path).read_text(), count=1)
    Path(path).write_text(f"<!-- {GENERATOR}: gm/ID of the unit source -->\n{text}")

"""Device sizes and headroom of the unit cell estimated from the gm/ID tables."""

import math
from pathlib import Path

from tersize.headroom import Headroom, SizingError, corner_conditions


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


# Sizes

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


# Headroom

def solve(balance, low: float, high: float, sign_on_error: bool, steps: int = 16) -> float:
    """The root of a rising balance(v) on [low, high] by bisection.

    balance raises ValueError where a device can't carry the current at that bias, and
    sign_on_error tells on which side of the root such a point lies."""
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
    """Headroom at one corner. The switch sets nc, and the diode and the cascode set ns."""
    process, temp, vdd = corner_conditions(corner)
    source, switch = sizes["source"], sizes["switch"]
    cas, diode = sizes["cascode"], sizes["diode"]
    t_source = tables(source["model"], process, temp, source["w"] / source.get("nf", 1))
    t_switch = tables(switch["model"], process, temp, switch["w"] / switch.get("nf", 1))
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

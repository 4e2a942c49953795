"""Reports and plots of the sizing stages."""

import re
from pathlib import Path
from statistics import NormalDist

from tersize.headroom import extreme, point_at, worst_point
from tersize.spread import pelgrom_sigma, sigma_bound

UNITCELL_GENERATOR = "written by tersize size (unit-cell stage)"
XML_DECLARATION = re.compile(r"^<\?xml[^>]*\?>\s*")


# Unit cell

def unitcell_report(rules, sizing: dict, points: dict, tried: list, avt: float, corners, resizes: int) -> str:
    bound = sigma_bound(rules.bits, rules.inl_yield)
    spread = NormalDist().inv_cdf((1 + rules.inl_yield) / 2)
    source = sizing["unit"]["source"]

    lines = [
        f"<!-- {UNITCELL_GENERATOR}, together with sizing.json and unitcell_gm_id.svg -->",
        "## Unit cell",
        "",
        f"The unit spread that keeps |INL| within 0.5 LSB with a yield of {100 * rules.inl_yield:g} % "
        f"is sigma(I)/I <= 1 / (2 C sqrt(2^{rules.bits})) = {100 * bound:.3f} %, with "
        f"C = {spread:.4f}. The source is sized for {rules.sigma_margin:g} of it, a target of "
        f"{100 * rules.target:.3f} %, with A_VT = {1e3 * avt:.3f} mV um read from the kit's models for "
        f"{source['model']}. The target is confirmed at the typical operating point of each cell, from the "
        f"source's gm/ID by ngspice and the Pelgrom rule.",
        "",
        "| Cascode | Corner | Source gm/ID, ngspice (/V) | Spread, Pelgrom estimate (%) | Target (%) |",
        "|---|---|---|---|---|",
    ]
    for model, cell in points.items():
        typical = point_at(cell, rules.typical)
        sigma = pelgrom_sigma(typical.gm_id_source, avt, source["w"], source["l"])
        lines.append(f"| {model} | {typical.corner} | {typical.gm_id_source:.3f} | {100 * sigma:.4f} | "
                     f"{100 * rules.target:.4f} |")

    # sizes
    lines += [
        "",
        "| Device | Model | W (um) | L (um) | nf |",
        "|---|---|---|---|---|",
    ]
    rows = [("source", source), ("switch (each)", sizing["unit"]["switch"])]
    rows += [("cascode", size) for size in sizing["unit"]["cascode"].values()]
    rows += [("bias mirror", sizing["bias"]["mirror"]), ("bias copy", sizing["bias"]["copy"])]
    rows += [("cascode diode", size) for size in sizing["bias"]["cascode_diode"].values()]
    lines += [f"| {name} | {size['model']} | {size['w']:g} | {size['l']:g} | {size['nf']} |" for name, size in rows]

    # headroom
    lines += [
        "",
        f"Headroom is judged at code 255, with the switch gate at vdd and outp at vdd - "
        f"{1e3 * rules.outp_drop:.0f} mV. The source and the cascode must each keep VDS - VDSAT of at least "
        f"{1e3 * rules.margin:.0f} mV at every one of the {len(corners)} corners, by ngspice operating point.",
        "",
        "| Cascode | Worst corner | Source margin (mV) | Cascode margin (mV) | ns (V) | nc (V) | Unit current (uA) |",
        "|---|---|---|---|---|---|---|",
    ]
    for model, cell in points.items():
        worst = worst_point(cell)
        currents = [point.current_ua for point in cell]
        lines.append(f"| {model} | {worst.corner} | {1e3 * worst.source:.1f} | {1e3 * worst.cascode:.1f} | "
                     f"{worst.ns:.3f} | {worst.nc:.3f} | {min(currents):.4f} to {max(currents):.4f} |")

    # candidates
    lines += [
        "",
        "The candidates were taken in rising source gm/ID, so in falling gate area. The search estimates "
        "the headroom of each from the gm/ID tables, and a candidate goes to the operating points only when "
        "that estimate gives it the margin at every corner. A candidate that keeps the margin there but "
        f"misses the spread target is scaled at its own W/L to the gate area that the target needs at the "
        f"gm/ID of its operating point, and confirmed again, at most {resizes} times.",
        "",
        "| Source gm/ID (/V) | Source W x L (um) | Worst margin, table estimate (mV) | Worst margin, ngspice (mV) "
        "| Spread, Pelgrom estimate (%) | Outcome |",
        "|---|---|---|---|---|---|",
    ]
    for record in tried:
        table = record.get("table_worst")
        table = "" if table is None else f"{1e3 * extreme(min, table.values()):.1f}"
        for number, step in enumerate(record.get("steps") or [{}]):
            size = step.get("source", record.get("source"))
            size = "" if size is None else f"{size['w']:g} x {size['l']:g}"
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


def plot_gm_id(tables, sizing: dict, rules, corners, vds: float, path: Path):
    """gm/ID of the unit source against its current density, one curve for each (process, temperature)."""
    import matplotlib

    matplotlib.use("svg")
    matplotlib.rcParams["svg.hashsalt"] = "tersize"
    import matplotlib.pyplot as plt
    import numpy

    source = sizing["unit"]["source"]
    model = source["model"]
    figure, axis = plt.subplots(figsize=(6, 4))
    finger = source["w"] / source["nf"]
    for process, temp in corners:
        table = tables(model, process, temp, finger)
        density = table.curve("id", vds, 0.0, source["l"])
        ratio = table.curve("gm", vds, 0.0, source["l"]) / numpy.where(density > 0, density, numpy.inf)
        keep = (table.vgs > 0.05) & (density > 0)
        axis.semilogx(density[keep] * 1e6, ratio[keep], label=f"{process}, {temp} C")
    chosen = rules.current / source["w"] * 1e6
    axis.axvline(chosen, color="grey", linestyle="--", label=f"unit source, {chosen:.3g} uA/um")
    axis.set_xlabel("ID/W (uA/um)")
    axis.set_ylabel("gm/ID (1/V)")
    axis.set_title(f"{model}, L = {source['l']:g} um, VDS = {vds:g} V")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, metadata={"Date": None, "Creator": "tersize size (unit-cell stage)"})
    plt.close(figure)

    # An XML declaration must come first, so it is dropped to let the generator line lead
    text = XML_DECLARATION.sub("", Path(path).read_text(), count=1)
    Path(path).write_text(f"<!-- {UNITCELL_GENERATOR}: gm/ID of the unit source -->\n{text}")

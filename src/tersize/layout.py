"""Layouts of the dac8 cells, drawn by our Magic generator, and their pin labels."""

import shutil
from dataclasses import replace
from pathlib import Path

from tersize import floorplan
from tersize.cells import Cell, core_cells, design_cells, port_names
from tersize.magic import LayoutError, generator_tcl, read_top, run_magic, tcl_word, wrapped

METAL_LAYERS = {68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}


def device_line(part) -> str:
    words = [part.name, part.model, f"{part.w:g}", f"{part.l:g}", part.nf, part.drain, part.gate, part.source,
             part.bulk]
    return "    tersize::device " + " ".join(tcl_word(word) for word in words)


def cell_script(cell: Cell, work: Path, mag: Path, gds: Path, sides: dict[str, str] | None = None,
                shield: tuple[str, list[str]] | None = None) -> str:
    """A row cell; with sides, every port rises on met3 to the top or bottom edge.

    A shield (net, quiet nets) puts the quiet nets' tracks above a track of the shield net, which
    joins the net's risers, so sides are needed with it."""
    body = [device_line(part) for part in cell.devices]
    ports = port_names(cell)
    words = " ".join(tcl_word(port) for port in ports)
    line = f"    tersize::finish {{{words}}} {tcl_word(mag.resolve())} {tcl_word(gds.resolve())}"
    if sides is not None:
        missing = [port for port in ports if port not in sides]
        if missing:
            raise LayoutError(f"{cell.name}: no side for " + ", ".join(missing))
        line += " {" + " ".join(f"{tcl_word(port)} {tcl_word(sides[port])}" for port in ports) + "}"
    if shield is not None:
        if sides is None:
            raise LayoutError(f"{cell.name}: a shield needs port sides")
        net, quiet = shield
        nets = {name for part in cell.devices for name in (part.drain, part.gate, part.source)}
        strangers = [name for name in [net, *quiet] if name not in nets]
        if strangers:
            raise LayoutError(f"{cell.name}: the shield names nets the cell does not have: " + ", ".join(strangers))
        line += f" {{{tcl_word(net)} {{{' '.join(tcl_word(name) for name in quiet)}}}}}"
    body.append(line)
    return wrapped(cell.name, work, body)


def slot_of(name: str) -> tuple[int, int]:
    """Row and column of a matrix device from its name (U_3_m1 is row 3, column -1)."""
    parts = name.split("_")
    if len(parts) != 3:
        raise LayoutError(f"{name} names no slot")
    try:
        row, column = (-int(part[1:]) if part.startswith("m") else int(part) for part in parts[1:])
    except ValueError as error:
        raise LayoutError(f"{name} names no slot") from error
    return row, column


def array_script(cell: Cell, work: Path, mag: Path, gds: Path) -> str:
    """The source matrix: each source size drawn once and placed in the slots of the schematic.

    The dummies hold the unit source, which sets the slot pitch. A segment's narrower or shorter
    source gets a cell of its own (MU2, MU3 and so on) and sits centred in its slot."""
    units = [part for part in cell.devices if part.name.startswith("U_")]
    if not units:
        raise LayoutError(f"{cell.name} has no unit source")
    dummies = [part for part in cell.devices if not part.name.startswith("U_")]
    if not dummies:
        raise LayoutError(f"{cell.name} has no dummy")
    pitch_sizes = sorted({size_key(part) for part in dummies})
    if len(pitch_sizes) != 1:
        raise LayoutError(f"{cell.name} mixes source sizes among its dummies: {pitch_sizes}")

    # one source cell per size, the dummies' first
    unit = pitch_sizes[0]
    names = {unit: "MU"}
    for part in units:
        size = size_key(part)
        if size in names:
            continue
        if size[0] != unit[0] or size[3] != unit[3] or size[1] > unit[1] or size[2] > unit[2]:
            raise LayoutError(f"{part.name} ({part.model} w={part.w:g} l={part.l:g} nf={part.nf}) does not fit "
                              f"the slot of the unit source ({unit[0]} w={unit[1]:g} l={unit[2]:g} nf={unit[3]})")
        names[size] = f"MU{len(names) + 1}"
    body = [f"    source {tcl_word(generator_tcl('array.tcl'))}"]
    for size, name in names.items():
        template = next(part for part in units + dummies if size_key(part) == size)
        body.append(device_line(replace(template, name=name, drain="d", gate="vbias", source="vss", bulk="vss")))

    for part in cell.devices:
        row, column = slot_of(part.name)
        segment = part.drain if part.name.startswith("U_") else "dummy"
        line = f"    tersize::array::slot {row} {column} {tcl_word(segment)}"
        if names[size_key(part)] != "MU":
            line += f" {names[size_key(part)]}"
        body.append(line)
    outputs = " ".join(tcl_word(port) for port, kind in cell.ports if kind == "out")
    ports = " ".join(tcl_word(port) for port, _ in cell.ports)
    body.append(f"    tersize::array::finish MU {{{outputs}}} {{{ports}}} {tcl_word(mag.resolve())} "
                f"{tcl_word(gds.resolve())}")
    return wrapped(cell.name, work, body)


def size_key(part) -> tuple:
    return part.model, part.w, part.l, part.nf


def sides_of(cell: Cell, prefix: str) -> dict[str, str] | None:
    """Edges of the met3 port risers of a cell that the core places, None for a cell with met1 labels."""

    if cell.name.startswith(f"{prefix}_switch"):
        return floorplan.SWITCH_SIDES
    if cell.name == f"{prefix}_latch":
        return floorplan.LATCH_SIDES
    if cell.name.startswith(f"{prefix}_bias"):
        return floorplan.BIAS_SIDES
    if cell.name == f"{prefix}_decoder":
        return {port: "top" for port in port_names(cell)}
    return None


def draw(cell: Cell, script_of, layout_dir: Path) -> Path:
    work = layout_dir / "work" / cell.name
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    mag = layout_dir / f"{cell.name}.mag"
    gds = layout_dir / f"{cell.name}.gds"
    for path in (mag, gds):
        path.unlink(missing_ok=True)

    script = work / f"{cell.name}.tcl"
    script.write_text(script_of(cell, work, mag, gds))
    log = run_magic(script, work, work / f"{cell.name}.log")
    if f"tersize: wrote {cell.name}" not in log:
        raise LayoutError(f"magic did not finish {cell.name}, see {work / f'{cell.name}.log'}")
    for path in (mag, gds):
        if not path.is_file() or path.stat().st_size == 0:
            raise LayoutError(f"magic wrote no {path}")
    check_pins(gds, cell.name, port_names(cell))
    return gds


def build_layouts(sizing: dict, build_dir: Path) -> list[Path]:
    """Draws every cell with Magic and writes build_dir/layout/{cell}.mag and .gds, the core last."""

    build_dir = Path(build_dir)
    layout_dir = build_dir / "layout"
    layout_dir.mkdir(parents=True, exist_ok=True)
    prefix = build_dir.name
    core_list = core_cells(sizing, prefix)
    core = core_list[-1]

    written = []
    for cell in design_cells(sizing, prefix) + core_list[:-1]:
        if cell.name == f"{prefix}_array":
            script_of = array_script
        else:
            sides = sides_of(cell, prefix)
            shield = floorplan.LATCH_SHIELD if cell.name == f"{prefix}_latch" else None
            script_of = lambda cell, work, mag, gds, sides=sides, shield=shield: cell_script(
                cell, work, mag, gds, sides, shield)
        written.append(draw(cell, script_of, layout_dir))

    # the core from the drawn cells' outlines and pins
    cells = {cell.name: cell for cell in design_cells(sizing, prefix) + core_list}
    drawn = {name: floorplan.cell_pins(layout_dir / f"{name}.gds", name)
             for name in {block.cell for block in core.blocks}}
    rows, channels = floorplan.plan(core, cells, drawn)
    written.append(draw(core, lambda cell, work, mag, gds: floorplan.core_script(
        cell, rows, channels, work, mag, gds, layout_dir), layout_dir))
    floorplan.write_lef(layout_dir / "work" / core.name, core.name, build_dir / "lef" / f"{core.name}.lef")
    return written


def port_labels(gds_path: Path, cell: str) -> dict[str, str]:
    """Text labels in the top cell, each as 'layer/purpose'; a metal layer wins when a text has several."""
    layout, top = read_top(gds_path, cell)
    labels: dict[str, str] = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text_string
            place = f"{info.layer}/{info.datatype}"
            if text not in labels or (info.layer in METAL_LAYERS and not is_metal(labels[text])):
                labels[text] = place
    return labels


def is_metal(place: str) -> bool:
    return int(place.split("/")[0]) in METAL_LAYERS


def check_pins(gds_path: Path, cell: str, ports: list[str]):
    """Raises unless every port has a text label on metal in the top cell and every label is a port."""
    labels = port_labels(gds_path, cell)
    missing = [port for port in ports if port not in labels]
    off_metal = [f"{port} on {labels[port]}" for port in ports if port in labels and not is_metal(labels[port])]
    extra = sorted(set(labels) - set(ports))
    problems = []
    if missing:
        problems.append("no label for " + ", ".join(missing))
    if off_metal:
        problems.append("no metal label for " + ", ".join(off_metal))
    if extra:
        problems.append("labels that name no port: " + ", ".join(extra))
    if problems:
        raise LayoutError(f"{gds_path} ({cell}): " + "; ".join(problems))

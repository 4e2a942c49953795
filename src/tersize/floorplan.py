"""Floorplan of dac8_core: rows of drawn cells with routing channels between them.

Rows from the top: dac8_bias and dac8_array, the switch row, the latch row and the decoder.
Every port of a row cell rises on met3 to the cell's top or bottom edge. A channel between two
rows holds one met4 trunk per net, and each pin reaches its trunk on a met3 line straight
down or up. vdd and vss have a 4 um trunk in every channel, joined by met3 straps left of the rows.
"""

from dataclasses import dataclass, field
from pathlib import Path

from tersize.cells import Cell, expand, port_names
from tersize.magic import read_top, tcl_word, wrapped

# edge of each port's riser, by cell
SWITCH_SIDES = {"src": "top", "vcas": "top", "outp": "top", "outn": "top", "dp": "bottom", "dn": "bottom",
                "vss": "bottom"}
LATCH_SIDES = {"dp": "top", "dn": "top", "vdd": "top", "vss": "top", "d": "bottom", "clk": "bottom"}
BIAS_SIDES = {"iref": "bottom", "vcas": "bottom", "vdd": "bottom", "vss": "bottom"}

# The latch's storage nodes are the switch gates, and a logic net beside them kicks outp while
# the latch holds, so their tracks lie above a vss track and away from d, db, clk, sb and rb.
LATCH_SHIELD = ("vss", ["dp", "dn", "mdp1", "mdn1"])

CELL_GAP = 2.0
ROW_START = 8.0
STRAPS = {"vss": 2.0, "vdd": 4.5}
SUPPLY_USE = {"vdd": "power", "vss": "ground"}
PORT_CLASS = {"in": "input", "out": "output", "inout": "inout"}
STRAP_WIDTH = 1.0
LINE = 0.34
LINE_SPACING = 0.7
TRUNK = 0.4
WIDE_TRUNK = 1.2
WIDE = {"outp", "outn"}
SUPPLY_TRUNK = 4.0
TRUNK_SPACE = 0.4
CHANNEL_MARGIN = 1.2
OVERLAP = 0.3

PIN_LABEL = (70, 5)


class FloorplanError(RuntimeError):
    pass


def trunk_width(net: str) -> float:
    if net in STRAPS:
        return SUPPLY_TRUNK
    return WIDE_TRUNK if net in WIDE else TRUNK


@dataclass
class Pin:
    net: str
    x: float
    side: str


@dataclass
class Instance:
    name: str
    cell: str
    x: float
    width: float
    height: float
    pins: list[Pin]
    y: float = 0.0


@dataclass
class Channel:
    upper: list[Instance]
    lower: list[Instance]
    external: set[str] = field(default_factory=set)
    tracks: list[list[str]] = field(default_factory=list)
    spans: dict[str, tuple[float, float]] = field(default_factory=dict)
    heights: list[float] = field(default_factory=list)
    top: float = 0.0

    def height(self) -> float:
        return 2 * CHANNEL_MARGIN + sum(self.heights) + TRUNK_SPACE * max(len(self.heights) - 1, 0)

    def trunk_y(self) -> dict[str, float]:
        places = {}
        y = self.top - CHANNEL_MARGIN
        for nets, height in zip(self.tracks, self.heights):
            for net in nets:
                places[net] = y - height / 2
            y -= height + TRUNK_SPACE
        return places


def cell_pins(gds: Path, name: str) -> tuple[float, float, list[tuple[str, float, str]]]:
    """Width, height and the met3 edge pins (port, x, side) of a drawn cell, from the cell's origin at lower left."""

    layout, top = read_top(gds, name)
    box = top.dbbox()
    pins = []
    for shape in top.shapes(layout.layer(*PIN_LABEL)).each():
        if not shape.is_text():
            continue
        point = shape.text_dpos
        side = "top" if box.top - point.y < point.y - box.bottom else "bottom"
        pins.append((shape.text_string, point.x - box.left, side))
    return box.width(), box.height(), pins


def instance(name: str, cell: str, nodes: list[str], ports: list[str], drawn, x: float) -> Instance:
    width, height, pins = drawn
    if len(nodes) != len(ports):
        raise FloorplanError(f"{name}: {len(nodes)} nodes for {len(ports)} ports of {cell}")
    net_of = dict(zip(ports, nodes))
    placed = []
    for port, offset, side in pins:
        if port not in net_of:
            raise FloorplanError(f"{cell} has a pin {port} that is not a port")
        placed.append(Pin(net_of[port], x + offset, side))
    missing = set(ports) - {port for port, _, _ in pins}
    if missing:
        raise FloorplanError(f"{cell} has no met3 pin for " + ", ".join(sorted(missing)))
    return Instance(name, cell, x, width, height, placed)


def route(channel: Channel):
    """Trunk of every net, packed into tracks from the top with upper pins' nets above lower pins' at shared x."""
    upper = [pin for block in channel.upper for pin in block.pins if pin.side == "bottom"]
    lower = [pin for block in channel.lower for pin in block.pins if pin.side == "top"]
    for side in (upper, lower):
        ordered = sorted(side, key=lambda pin: pin.x)
        for first, second in zip(ordered, ordered[1:]):
            if first.net != second.net and second.x - first.x < LINE_SPACING:
                raise FloorplanError(f"pins of {first.net} and {second.net} lie {second.x - first.x:.3f} um apart")

    spans: dict[str, list[float]] = {}
    for pin in upper + lower:
        spans.setdefault(pin.net, []).append(pin.x)
    # external nets reach the left edge, and vdd and vss their straps beside it
    for net in channel.external | (set(STRAPS) & set(spans)):
        spans.setdefault(net, []).append(0.0)
    channel.spans = {net: (min(xs) - TRUNK, max(xs) + TRUNK) for net, xs in spans.items()}

    # an upper pin's line must end above a lower pin's line at nearly the same x
    above: dict[str, set[str]] = {net: set() for net in spans}
    for top_pin in upper:
        for bottom_pin in lower:
            if top_pin.net != bottom_pin.net and abs(top_pin.x - bottom_pin.x) < LINE_SPACING:
                above[bottom_pin.net].add(top_pin.net)

    left = set(spans)
    tracks = []
    while left:
        ready = sorted((net for net in left if not (above[net] & left)), key=lambda net: (channel.spans[net][0], net))
        track, end = [], None
        for net in ready:
            start, stop = channel.spans[net]
            if end is None or start > end + TRUNK_SPACE + SUPPLY_TRUNK:
                track.append(net)
                end = stop
        if not track:
            raise FloorplanError("the channel has a cycle of pins: " + ", ".join(sorted(left)))
        tracks.append(track)
        left -= set(track)
    channel.tracks = tracks
    channel.heights = [max(trunk_width(net) for net in track) for track in tracks]


def row(blocks: list[tuple[str, Cell, list[str], tuple]], start: float, centres: list[float] | None = None):
    placed = []
    x = start
    for index, (name, cell, nodes, drawn) in enumerate(blocks):
        if centres is not None:
            x = centres[index] - drawn[0] / 2
        placed.append(instance(name, cell.name, nodes, port_names(cell), drawn, x))
        x += drawn[0] + CELL_GAP
    return placed


def plan(core: Cell, cells: dict[str, Cell], drawn: dict[str, tuple]):
    """Instances with their places and the three channels, routed, from the core's blocks."""
    blocks = {block.name: block for block in core.blocks}

    def entry(name):
        block = blocks[name]
        return name, cells[block.cell], block.nodes, drawn[block.cell]

    latches = [name for name in blocks if name.startswith("XL_")]
    switches = [name for name in blocks if name.startswith("XS_")]
    latch_row = row([entry(name) for name in latches], ROW_START)
    centres = [block.x + block.width / 2 for block in latch_row]
    switch_row = row([entry(name) for name in switches], 0.0, centres)
    for first, second in zip(switch_row, switch_row[1:]):
        if second.x - (first.x + first.width) < CELL_GAP:
            raise FloorplanError(f"{first.name} and {second.name} overlap in the switch row")
    top_row = row([entry("XBIAS"), entry("XARRAY")], ROW_START)
    decoder_row = row([entry("XDEC")], ROW_START)

    external = {port for port in port_names(core)} - set(STRAPS)
    channels = {
        "A": Channel(top_row, switch_row, {"outp", "outn", "iref"} & external),
        "B": Channel(switch_row, latch_row),
        "C": Channel(latch_row, decoder_row, external - {"outp", "outn", "iref"}),
    }
    for channel in channels.values():
        route(channel)

    # rows and channels from the bottom up
    y = 0.0
    rows = [decoder_row, latch_row, switch_row, top_row]
    for index, placed in enumerate(rows):
        height = max(block.height for block in placed)
        for block in placed:
            block.y = y
        y += height
        if index < 3:
            channel = channels["CBA"[index]]
            y += channel.height()
            channel.top = y
    return rows, channels


def drawing(rows, channels) -> tuple[list[tuple], list[tuple]]:
    """Instances (cell, x, y) and rectangles (layer, x1, y1, x2, y2) and vias (kind, x, y) of the core."""
    places = [(block.cell, block.x, block.y) for placed in rows for block in placed]
    shapes = []
    straps: dict[str, list[float]] = {}
    for channel in channels.values():
        trunks = channel.trunk_y()
        for net, (start, stop) in channel.spans.items():
            y = trunks[net]
            half = trunk_width(net) / 2
            shapes.append(("metal4", start, y - half, stop, y + half))
            if net in STRAPS:
                straps.setdefault(net, []).append(y)
                shapes.append(("via3", STRAPS[net], y))
        for block in channel.upper:
            for pin in block.pins:
                if pin.side == "bottom":
                    y = trunks[pin.net]
                    shapes.append(("metal3", pin.x - LINE / 2, y - 0.2, pin.x + LINE / 2, block.y + OVERLAP))
                    shapes.append(("via3", pin.x, y))
        for block in channel.lower:
            for pin in block.pins:
                if pin.side == "top":
                    y = trunks[pin.net]
                    shapes.append(("metal3", pin.x - LINE / 2, block.y + block.height - OVERLAP, pin.x + LINE / 2,
                                   y + 0.2))
                    shapes.append(("via3", pin.x, y))
    for net, ys in straps.items():
        x = STRAPS[net]
        shapes.append(("metal3", x - STRAP_WIDTH / 2, min(ys) - 0.6, x + STRAP_WIDTH / 2, max(ys) + 0.6))
    return places, shapes


def core_script(core: Cell, rows, channels, work: Path, mag: Path, gds: Path, library: Path) -> str:

    places, shapes = drawing(rows, channels)
    body = [f"    addpath {tcl_word(library.resolve())}"]
    for cell, x, y in places:
        body.append("    box values 0 0 0 0")
        body.append(f"    getcell {tcl_word(cell)} child ll parent {x:.3f}um {y:.3f}um")
    body.append("    select clear")
    for shape in shapes:
        if shape[0] == "via3":
            body.append(f"    tersize::via3 {shape[1]:.3f} {shape[2]:.3f}")
        else:
            layer, x1, y1, x2, y2 = shape
            body.append(f"    tersize::rect {layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")

    # ports at the left end of their trunk in the lowest channel that holds it
    directions = {bit: direction for port, direction in core.ports for bit in expand(port)}
    for index, port in enumerate(directions, start=1):
        for key in "CBA":
            channel = channels[key]
            if port in channel.spans:
                start, _ = channel.spans[port]
                y = channel.trunk_y()[port]
                half = trunk_width(port) / 2
                body.append(f"    box values {start:.3f}um {y - half:.3f}um {start + 2 * half:.3f}um {y + half:.3f}um")
                body.append(f"    label {{{port}}} c metal4")
                body.append(f"    port make {index}")
                body.append(f"    port class {PORT_CLASS[directions[port]]}")
                if port in SUPPLY_USE:
                    body.append(f"    port use {SUPPLY_USE[port]}")
                break
        else:
            raise FloorplanError(f"port {port} reaches no channel")
    body.append(f"    tersize::write_cell {tcl_word(mag.resolve())} {tcl_word(gds.resolve())}")
    body.append(f"    lef write {tcl_word((work / core.name).resolve())} -hide")
    return wrapped(core.name, work, body)


def write_lef(work: Path, name: str, lef: Path) -> Path:
    """Magic's abstract of the core, under a line that names its generator."""
    written = work / f"{name}.lef"
    if not written.is_file() or "MACRO" not in written.read_text():
        raise FloorplanError(f"magic wrote no LEF of {name} in {work}")
    lef.parent.mkdir(parents=True, exist_ok=True)
    lef.write_text(f"# written by tersize build: abstract of {name} by Magic's lef write -hide\n"
                   + written.read_text())
    return lef

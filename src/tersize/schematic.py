"""Sized xschem schematics and symbols of the dac8 cells, and their netlists."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from tersize import rules
from tersize.spice import logical_lines, read_subckts

XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"
XSCHEM_TIMEOUT = 120
NATIVE_CASCODE = "nfet_03v3_nvt"
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}

UNIT_PORTS = [
    ("outp", "out"),
    ("outn", "out"),
    ("dp", "in"),
    ("dn", "in"),
    ("vbias", "in"),
    ("vcas", "in"),
    ("vss", "inout"),
]
BIAS_PORTS = [
    ("iref", "in"),
    ("vcas", "out"),
    ("vdd", "inout"),
    ("vss", "inout"),
]


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    nf: int

    @property
    def terminals(self):
        return {"D": self.drain, "G": self.gate, "S": self.source, "B": self.bulk}


@dataclass
class Block:
    name: str
    cell: str
    nodes: list[str]


@dataclass
class Cell:
    name: str
    ports: list[tuple[str, str]]
    devices: list[Device]
    blocks: list[Block] = field(default_factory=list)


def kit_xschem() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "sky130A" / "libs.tech" / "xschem"
    if not (folder / "xschemrc").is_file():
        raise FileNotFoundError(f"no xschemrc of sky130A in {folder}")
    return folder


def size_of(sizing: dict, path: str) -> dict:
    entry = sizing
    for key in path.split("."):
        if not isinstance(entry, dict) or key not in entry:
            raise ValueError(f"sizing has no {path}")
        entry = entry[key]
    for key in ("model", "w", "l", "nf"):
        if key not in entry:
            raise ValueError(f"sizing entry {path} has no {key}")
    w, l, nf = float(entry["w"]), float(entry["l"]), entry["nf"]
    if not (w > 0 and l > 0) or not isinstance(nf, int) or nf < 1:
        raise ValueError(f"sizing entry {path} has a bad size: w={entry['w']} l={entry['l']} nf={nf}")
    return {"model": entry["model"], "w": w, "l": l, "nf": nf}


def device(name, drain, gate, source, bulk, size, model=None):
    if model is not None and size["model"] != model:
        raise ValueError(f"{name} must be {model}, sizing gives {size['model']}")
    return Device(name, drain, gate, source, bulk, size["model"], size["w"], size["l"], size["nf"])


def unit_cell(name: str, sizing: dict, cascode: str) -> Cell:
    source = size_of(sizing, "unit.source")
    switch = size_of(sizing, "unit.switch")
    devices = [
        device("MS", "ns", "vbias", "vss", "vss", source, "nfet_01v8_lvt"),
        device("MC", "nc", "vcas", "ns", "vss", size_of(sizing, f"unit.cascode.{cascode}"), cascode),
        device("MP", "outp", "dp", "nc", "vss", switch, "nfet_01v8_lvt"),
        device("MN", "outn", "dn", "nc", "vss", switch, "nfet_01v8_lvt"),
    ]
    return Cell(name, UNIT_PORTS, devices)


def bias_cell(name: str, sizing: dict, cascode: str) -> Cell:
    mirror = size_of(sizing, "bias.mirror")
    devices = [
        device("MR", "nr", "iref", "vss", "vss", size_of(sizing, "unit.source"), "nfet_01v8_lvt"),
        device("MCR", "iref", "vcas", "nr", "vss", size_of(sizing, f"unit.cascode.{cascode}"), cascode),
        device("MN2", "pg", "iref", "vss", "vss", size_of(sizing, "bias.copy"), "nfet_01v8_lvt"),
        device("MP1", "pg", "pg", "vdd", "vdd", mirror, "pfet_01v8_lvt"),
        device("MP2", "vcas", "pg", "vdd", "vdd", mirror, "pfet_01v8_lvt"),
        device("MV", "vcas", "vcas", "vss", "vss", size_of(sizing, f"bias.cascode_diode.{cascode}"), cascode),
    ]
    return Cell(name, BIAS_PORTS, devices)


def design_cells(sizing: dict, prefix: str) -> list[Cell]:
    """The unit and bias cells with the chosen cascode, then with the other type."""
    chosen = sizing.get("cascode")
    cascodes = sizing.get("unit", {}).get("cascode", {})
    if chosen not in cascodes:
        raise ValueError(f"sizing's cascode {chosen!r} has no entry in unit.cascode")
    others = [model for model in cascodes if model != chosen]
    if len(others) != 1:
        raise ValueError(f"unit.cascode must hold exactly two types, it holds {sorted(cascodes)}")
    other = others[0]

    # the other type's cells carry its threshold flavour as suffix (dac8_unit_nvt)
    suffix = "_" + other.rsplit("_", 1)[-1]
    return [
        unit_cell(f"{prefix}_unit", sizing, chosen),
        bias_cell(f"{prefix}_bias", sizing, chosen),
        unit_cell(f"{prefix}_unit{suffix}", sizing, other),
        bias_cell(f"{prefix}_bias{suffix}", sizing, other),
    ]


# Buses

BUS = re.compile(r"^(\w+)\[(\d+):(\d+)\]$")


def expand(port: str) -> list[str]:
    """Bit names of a port as xschem netlists them, d[7:0] giving d[7] d[6] ... d[0]."""
    match = BUS.match(port)
    if not match:
        return [port]
    name, first, last = match.group(1), int(match.group(2)), int(match.group(3))
    step = -1 if first > last else 1
    return [f"{name}[{bit}]" for bit in range(first, last + step, step)]


def port_names(cell: Cell) -> list[str]:
    return [bit for port, _ in cell.ports for bit in expand(port)]


def scaled(size: dict, weight: int) -> dict:
    # rounded, so that the size reads back from the netlist as the same float
    return dict(size, w=round(size["w"] * weight, 6), nf=size["nf"] * weight)


# Segment switches

SWITCH_PORTS = [
    ("src", "inout"),
    ("vcas", "in"),
    ("dp", "in"),
    ("dn", "in"),
    ("outp", "out"),
    ("outn", "out"),
    ("vss", "inout"),
]


def switch_cell(name: str, sizing: dict, weight: int) -> Cell:
    cascode = sizing.get("cascode")
    unit_cascode = size_of(sizing, f"unit.cascode.{cascode}")
    switch = scaled(size_of(sizing, "unit.switch"), weight)
    devices = [
        device("MC", "nc", "vcas", "src", "vss", scaled(unit_cascode, weight), cascode),
        device("MP", "outp", "dp", "nc", "vss", switch, "nfet_01v8_lvt"),
        device("MN", "outn", "dn", "nc", "vss", switch, "nfet_01v8_lvt"),
    ]
    return Cell(name, SWITCH_PORTS, devices)


# Latch

LATCH_PORTS = [
    ("d", "in"),
    ("clk", "in"),
    ("dp", "out"),
    ("dn", "out"),
    ("vdd", "inout"),
    ("vss", "inout"),
]


def inverter(name: str, output: str, gate: str, sizes: tuple[dict, dict]) -> list[Device]:
    n, p = sizes
    return [
        device(f"{name}N", output, gate, "vss", "vss", n, rules.NFET),
        device(f"{name}P", output, gate, "vdd", "vdd", p, rules.PFET),
    ]


def clocked_inverter(name: str, output: str, gate: str, on: str, off: str, sizes: tuple[dict, dict]) -> list[Device]:
    """Inverter that drives output while on is high and off is low; the clocked pair sits at the output."""
    n, p = sizes
    inner = name.lower()
    return [
        device(f"{name}N1", f"{inner}n", gate, "vss", "vss", n, rules.NFET),
        device(f"{name}N2", output, on, f"{inner}n", "vss", n, rules.NFET),
        device(f"{name}P1", f"{inner}p", gate, "vdd", "vdd", p, rules.PFET),
        device(f"{name}P2", output, off, f"{inner}p", "vdd", p, rules.PFET),
    ]


def latch_cell(name: str, sizing: dict, weight: int) -> Cell:
    """Static D latch: x takes d and xb its inverse while clk is high, and a cross-coupled pair of
    clocked inverters holds both while clk is low. dp = not xb and dn = not x."""
    sizes = rules.latch_sizes()
    driver = rules.driver_sizes(scaled(size_of(sizing, "unit.switch"), weight))
    devices = inverter("MK", "clkb", "clk", sizes["clock"]) + inverter("MB", "db", "d", sizes["input"])

    # write while clk is high
    devices += clocked_inverter("MWB", "xb", "d", "clk", "clkb", sizes["write"])
    devices += clocked_inverter("MWX", "x", "db", "clk", "clkb", sizes["write"])

    # hold while clk is low
    devices += clocked_inverter("MHB", "xb", "x", "clkb", "clk", sizes["keep"])
    devices += clocked_inverter("MHX", "x", "xb", "clkb", "clk", sizes["keep"])

    devices += inverter("MDP", "dp", "xb", driver) + inverter("MDN", "dn", "x", driver)
    return Cell(name, LATCH_PORTS, devices)


# AND/OR expressions and their transistor networks

TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


def parse_expression(text: str):
    """Reads 'b3 | b2 & (b1 | b0)' into nested tuples ('or', ...), ('and', ...) and names; & binds first."""
    tokens = []
    for match in TOKEN.finditer(text):
        if match.group(1):
            tokens.append(match.group(1))
        elif match.group(2) in "&|()":
            tokens.append(match.group(2))
        elif match.group(2).strip():
            raise ValueError(f"expression {text!r} holds {match.group(2)!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        if position >= len(tokens):
            raise ValueError(f"expression {text!r} ends too early")
        position += 1
        return tokens[position - 1]

    def terms(operator, lower, tag):
        items = [lower()]
        while peek() == operator:
            take()
            items.append(lower())
        return items[0] if len(items) == 1 else (tag, *items)

    def atom():
        token = take()
        if token == "(":
            inner = either()
            if take() != ")":
                raise ValueError(f"expression {text!r} misses a ')'")
            return inner
        if token in "&|)":
            raise ValueError(f"expression {text!r} has {token!r} where a name belongs")
        return token

    def both():
        return terms("&", atom, "and")

    def either():
        return terms("|", both, "or")

    if not tokens:
        raise ValueError("empty expression")
    tree = either()
    if position != len(tokens):
        raise ValueError(f"expression {text!r} has {tokens[position]!r} left over")
    return tree


def evaluate(tree, values: dict[str, bool]) -> bool:
    if isinstance(tree, str):
        return values[tree]
    results = [evaluate(item, values) for item in tree[1:]]
    return all(results) if tree[0] == "and" else any(results)


def literals(tree) -> list[str]:
    if isinstance(tree, str):
        return [tree]
    return [name for item in tree[1:] for name in literals(item)]


def series_depth(tree, kind: str) -> int:
    """Longest chain of devices in series: AND is series in the pull-down and OR in the pull-up."""
    if isinstance(tree, str):
        return 1
    depths = [series_depth(item, kind) for item in tree[1:]]
    in_series = (tree[0] == "and") == (kind == "n")
    return sum(depths) if in_series else max(depths)


def network(tree, top: str, bottom: str, kind: str, node) -> list[tuple[str, str, str]]:
    """Switches (gate, top side, bottom side) between two nets; node() names a new inner net."""
    if isinstance(tree, str):
        return [(tree, top, bottom)]
    items = tree[1:]
    if (tree[0] == "and") != (kind == "n"):
        return [edge for item in items for edge in network(item, top, bottom, kind, node)]
    edges = []
    upper = top
    for index, item in enumerate(items):
        lower = bottom if index == len(items) - 1 else node()
        edges += network(item, upper, lower, kind, node)
        upper = lower
    return edges


def conducts(edges: list[tuple[str, str, str]], top: str, bottom: str, on) -> bool:
    """Whether the switches whose gate on() accepts join top to bottom."""
    reached, changed = {top}, True
    while changed:
        changed = False
        for gate, a, b in edges:
            if on(gate) and (a in reached) != (b in reached):
                reached |= {a, b}
                changed = True
    return bottom in reached


def greater_than(value: int, bits: list[str]):
    """Expression of 'the word on bits (MSB first) exceeds value', or False when it never can."""
    tree = False
    for position, bit in enumerate(reversed(bits)):
        if value >> position & 1:
            tree = False if tree is False else ("and", bit, tree)
        else:
            tree = bit if tree is False else ("or", bit, tree)
    return flatten(tree)


def flatten(tree):
    if isinstance(tree, (str, bool)):
        return tree
    items = []
    for item in (flatten(item) for item in tree[1:]):
        items += list(item[1:]) if isinstance(item, tuple) and item[0] == tree[0] else [item]
    return (tree[0], *items)


def compound_gate(name: str, output: str, tree) -> list[Device]:
    """output = not tree, nfets in the pull-down and the dual network of pfets in the pull-up."""
    n, p = rules.gate_sizes(series_depth(tree, "n"), series_depth(tree, "p"))
    devices = []
    for kind, top, bottom, size, model in (("n", output, "vss", n, rules.NFET), ("p", "vdd", output, p, rules.PFET)):
        count = 0

        def node():
            nonlocal count
            count += 1
            return f"{name.lower()}{kind}{count}"

        for index, (gate, upper, lower) in enumerate(network(tree, top, bottom, kind, node)):
            # nfet drains face the output; pfet sources face vdd
            drain, source = (upper, lower) if kind == "n" else (lower, upper)
            bulk = "vss" if kind == "n" else "vdd"
            devices.append(device(f"{name}{kind.upper()}{index + 1}", drain, gate, source, bulk, size, model))
    return devices


# Thermometer decoder

def decoder_outputs(bits: int) -> list[str]:
    return [f"t{k}" for k in reversed(range(2**bits - 1))]


def decoder_inputs(bits: int) -> list[str]:
    return [f"b{k}" for k in reversed(range(bits))]


def decoder_cell(name: str, bits: int) -> Cell:
    """t_k is high while the word on the inputs exceeds k, each a compound gate and an inverter."""
    inputs = decoder_inputs(bits)
    ports = [(bit, "in") for bit in inputs] + [(out, "out") for out in decoder_outputs(bits)]
    ports += [("vdd", "inout"), ("vss", "inout")]
    devices = []
    for k in range(2**bits - 1):
        tree = greater_than(k, inputs)
        if isinstance(tree, str):
            devices += inverter(f"M{k}B", f"tb{k}", tree, rules.inverter_sizes())
        else:
            devices += compound_gate(f"M{k}G", f"tb{k}", tree)
        devices += inverter(f"M{k}O", f"t{k}", f"tb{k}", rules.inverter_sizes())
    return Cell(name, ports, devices)


# Source matrix

def slot_segments(thermometer_bits: int = 4, binary_bits: int = 4) -> dict[tuple[int, int], str]:
    """Segment of each slot (row, column) of the square source matrix.

    Slots fall into orbits of four under a quarter turn about the centre, and every segment of
    four or more units takes whole orbits, so its centroid is the centre. The central orbit holds
    the 2-unit segment on one diagonal, and the 1-unit segment and the spare dummy on the other.
    """
    if binary_bits < 2 or thermometer_bits < 1:
        raise ValueError(f"the matrix needs at least 2 binary bits and 1 thermometer bit, "
                         f"not {binary_bits} and {thermometer_bits}")
    slots = 2 ** (thermometer_bits + binary_bits)
    side = round(slots**0.5)
    if side * side != slots or side % 2:
        raise ValueError(f"{slots} slots make no square matrix of even side")

    # orbits by their slot in the first quadrant, in doubled coordinates (odd numbers)
    quadrant = [(2 * i + 1, 2 * j + 1) for i in range(side // 2) for j in range(side // 2)]
    quadrant.sort(key=lambda point: (point[0] ** 2 + point[1] ** 2, point[1], point[0]))

    def orbit(x, y):
        return [(x, y), (-y, x), (-x, -y), (y, -x)]

    def slot(x, y):
        return ((y + side - 1) // 2, (x + side - 1) // 2)

    # segments of four or more units share out the other orbits
    demands = {f"s{k}": 2**binary_bits // 4 for k in range(2**thermometer_bits - 1)}
    demands.update({f"b{bit}": 2**bit // 4 for bit in reversed(range(2, binary_bits))})
    radii = [x * x + y * y for x, y in quadrant[1:]]
    owners = share_orbits(radii, demands)

    segments = {}
    centre = orbit(*quadrant[0])
    for point, owner in zip(centre, ["b1", "b0", "b1", "dummy"]):
        segments[slot(*point)] = owner
    for point, owner in zip(quadrant[1:], owners):
        for member in orbit(*point):
            segments[slot(*member)] = owner
    return segments


def share_orbits(radii: list[int], demands: dict[str, int]) -> list[str]:
    """Owner of each orbit, so that each segment's sum of squared radii is as near its share as the
    orbits allow. Within an orbit of a quarter turn the linear and the x*y and x^2 - y^2 parts of a
    gradient cancel, so this sum is what is left of a gradient to second order."""
    if sum(demands.values()) != len(radii):
        raise ValueError(f"{sum(demands.values())} orbits wanted, {len(radii)} to share")
    names = list(demands)
    count, total = len(radii), sum(radii)

    # deviations from the share are kept multiplied by count, so that they stay integers
    def deviation(name, radius_sum):
        return radius_sum * count - demands[name] * total

    # largest radii first, each to the segment furthest below its share per orbit still open
    owners = [""] * count
    sums = {name: 0 for name in names}
    left = dict(demands)
    for index in sorted(range(count), key=lambda index: (-radii[index], index)):
        name = max((name for name in names if left[name]),
                   key=lambda name: (-deviation(name, sums[name]) / left[name], -names.index(name)))
        owners[index] = name
        sums[name] += radii[index]
        left[name] -= 1

    # then swap pairs of orbits while that lowers the sum of squared deviations
    improved = True
    while improved:
        improved = False
        for first in range(count):
            for second in range(first + 1, count):
                a, b = owners[first], owners[second]
                if a == b:
                    continue
                step = radii[second] - radii[first]
                before = deviation(a, sums[a]) ** 2 + deviation(b, sums[b]) ** 2
                after = deviation(a, sums[a] + step) ** 2 + deviation(b, sums[b] - step) ** 2
                if after < before:
                    owners[first], owners[second] = b, a
                    sums[a] += step
                    sums[b] -= step
                    improved = True
    return owners


def slot_name(kind: str, row: int, column: int) -> str:
    def index(value):
        return f"m{-value}" if value < 0 else str(value)

    return f"{kind}_{index(row)}_{index(column)}"


def array_outputs(thermometer_bits: int, binary_bits: int) -> list[str]:
    return [f"s{k}" for k in reversed(range(2**thermometer_bits - 1))] + [f"b{k}" for k in reversed(range(binary_bits))]


def array_cell(name: str, sizing: dict, thermometer_bits: int = 4, binary_bits: int = 4) -> Cell:
    """Unit sources in their slots, with a ring of dummies one slot wide; dummies are tied to vss."""
    source = size_of(sizing, "unit.source")
    segments = slot_segments(thermometer_bits, binary_bits)
    side = round(len(segments) ** 0.5)
    ports = [("vbias", "in"), ("vss", "inout")] + [(net, "out") for net in array_outputs(thermometer_bits, binary_bits)]
    devices = []
    for row in range(-1, side + 1):
        for column in range(-1, side + 1):
            segment = segments.get((row, column), "dummy")
            if segment == "dummy":
                devices.append(device(slot_name("D", row, column), "vss", "vss", "vss", "vss", source, "nfet_01v8_lvt"))
            else:
                devices.append(device(slot_name("U", row, column), segment, "vbias", "vss", "vss", source,
                                      "nfet_01v8_lvt"))
    return Cell(name, ports, devices)


# The whole block

def device_count(cell: Cell, cells: dict[str, Cell]) -> int:
    """Kit devices in a cell and, once per instance, in the cells below it."""
    count = len(cell.devices)
    for block in cell.blocks:
        if block.cell not in cells:
            raise ValueError(f"{cell.name}: no cell {block.cell} for instance {block.name}")
        count += device_count(cells[block.cell], cells)
    return count


def core_cells(sizing: dict, prefix: str, thermometer_bits: int = 4, binary_bits: int = 4) -> list[Cell]:
    """Switches by weight, latch, decoder, source matrix and the core, children before parents."""
    chosen = sizing.get("cascode")
    if chosen not in sizing.get("unit", {}).get("cascode", {}):
        raise ValueError(f"sizing's cascode {chosen!r} has no entry in unit.cascode")
    top_weight = 2**binary_bits
    weights = [2**bit for bit in range(binary_bits)] + [top_weight]
    switches = {weight: switch_cell(f"{prefix}_switch{weight}", sizing, weight) for weight in weights}
    latch = latch_cell(f"{prefix}_latch", sizing, top_weight)
    decoder = decoder_cell(f"{prefix}_decoder", thermometer_bits)
    array = array_cell(f"{prefix}_array", sizing, thermometer_bits, binary_bits)

    bits = thermometer_bits + binary_bits
    data = [f"d[{bit}]" for bit in reversed(range(bits))]
    ports = [("vdd", "inout"), ("vss", "inout"), (f"d[{bits - 1}:0]", "in"), ("clk", "in"), ("iref", "in"),
             ("outp", "out"), ("outn", "out")]

    # bias of the chosen type; its iref line is the gate line of every source
    thermometer = [f"t{k}" for k in reversed(range(2**thermometer_bits - 1))]
    binary = [f"b{k}" for k in reversed(range(binary_bits))]
    blocks = [
        Block("XBIAS", f"{prefix}_bias", ["iref", "vcas", "vdd", "vss"]),
        Block("XARRAY", array.name, ["iref", "vss"] + [f"src_{segment}" for segment in thermometer + binary]),
        Block("XDEC", decoder.name, data[:thermometer_bits] + [f"th{segment[1:]}" for segment in thermometer]
              + ["vdd", "vss"]),
    ]
    inputs = {segment: f"th{segment[1:]}" for segment in thermometer}
    inputs.update({f"b{bit}": f"d[{bit}]" for bit in range(binary_bits)})
    for segment in thermometer + binary:
        blocks.append(Block(f"XL_{segment}", latch.name, [inputs[segment], "clk", f"dp_{segment}", f"dn_{segment}",
                                                          "vdd", "vss"]))
    for segment in thermometer + binary:
        weight = top_weight if segment.startswith("t") else 2 ** int(segment[1:])
        blocks.append(Block(f"XS_{segment}", switches[weight].name,
                            [f"src_{segment}", "vcas", f"dp_{segment}", f"dn_{segment}", "outp", "outn", "vss"]))
    core = Cell(f"{prefix}_core", ports, [], blocks)
    return [switches[weight] for weight in weights] + [latch, decoder, array, core]


def number(value: float) -> str:
    return f"{value:.10g}"


def symbol_pins(path: Path) -> dict[str, tuple[float, float]]:
    """Pin centres of an xschem symbol, by pin name."""
    pins = {}
    for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", path.read_text(), re.M):
        x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
        name = re.search(r"name=(\S+)", match.group(5))
        if name:
            pins[name.group(1)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise ValueError(f"no pins in symbol {path}")
    return pins


def header(what: str) -> list[str]:
    # xschem skips an unknown record up to the end of its line, so the generator
    # line can stand before the version record
    return [f"* written by tersize build: {what}", f"v {{{XSCHEM_VERSION}}}", "G {}"]


ROW_LENGTH = 24


def schematic_text(cell: Cell, kit: Path, source: str, cells: dict[str, Cell] | None = None) -> str:
    lines = header(f"{cell.name} from {source}") + ["K {}", "V {}", "S {}", "E {}"]
    labels = 0

    def label(x, y, flip, net):
        nonlocal labels
        labels += 1
        lines.append(f"C {{lab_pin.sym}} {number(x)} {number(y)} 0 {flip} {{name=l{labels} lab={net}}}")

    # ports, in the order of the subcircuit
    for index, (port, direction) in enumerate(cell.ports):
        lines.append(f"C {{{PIN_SYMBOLS[direction]}}} -200 {40 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    # devices in rows, each terminal named by a label
    for index, part in enumerate(cell.devices):
        symbol = f"sky130_fd_pr/{part.model}.sym"
        symbol_path = kit / symbol
        if not symbol_path.is_file():
            raise FileNotFoundError(f"the kit has no xschem symbol {symbol}")
        x, y = 200 * (index % ROW_LENGTH), 200 * (index // ROW_LENGTH)
        attributes = (
            f"name={part.name} W={number(part.w)} L={number(part.l)} nf={part.nf} mult=1 "
            f"model={part.model} spiceprefix=X"
        )
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}")
        pins = symbol_pins(symbol_path)
        for terminal, net in part.terminals.items():
            if terminal not in pins:
                raise ValueError(f"symbol {symbol} has no pin {terminal}")
            px, py = pins[terminal]
            label(x + px, y + py, 0 if px < 0 else 1, net)

    # subcircuit instances in a column beside the devices, a label on every pin
    y = 0
    for block in cell.blocks:
        if cells is None or block.cell not in cells:
            raise ValueError(f"{cell.name}: no cell {block.cell} for instance {block.name}")
        child = cells[block.cell]
        if len(block.nodes) != len(port_names(child)):
            raise ValueError(f"{cell.name}: {block.name} has {len(block.nodes)} nodes, "
                             f"{block.cell} has {len(port_names(child))} ports")
        x = -600
        lines.append(f"C {{{block.cell}.sym}} {x} {y} 0 0 {{name={block.name}}}")
        nodes = iter(block.nodes)
        for port, (px, py) in symbol_layout(child).items():
            net = ",".join(next(nodes) for _ in expand(port))
            label(x + px, y + py, 0 if px < 0 else 1, net)
        y += symbol_height(child) + 100
    return "\n".join(lines) + "\n"


def symbol_sides(cell: Cell) -> tuple[list[str], list[str]]:
    left = [port for port, direction in cell.ports if direction == "in"]
    right = [port for port, direction in cell.ports if direction != "in"]
    return left, right


def symbol_height(cell: Cell) -> int:
    left, right = symbol_sides(cell)
    return 20 * (max(len(left), len(right)) + 1)


def symbol_layout(cell: Cell) -> dict[str, tuple[int, int]]:
    """Pin ends of a cell's symbol by port, in port order: inputs on the left, the rest on the right."""
    left, right = symbol_sides(cell)
    pins = {}
    for port, direction in cell.ports:
        if direction == "in":
            pins[port] = (-80, 20 * (left.index(port) + 1))
        else:
            pins[port] = (80, 20 * (right.index(port) + 1))
    return pins


def symbol_text(cell: Cell, source: str) -> str:
    height = symbol_height(cell)
    lines = header(f"symbol of {cell.name} from {source}")
    lines += [
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 -60 0 60 0 {{}}",
        f"L 4 -60 {height} 60 {height} {{}}",
        f"L 4 -60 0 -60 {height} {{}}",
        f"L 4 60 0 60 {height} {{}}",
    ]

    # pin records in port order, because xschem takes the pin list from them
    for (port, direction), (x, y) in zip(cell.ports, symbol_layout(cell).values()):
        edge = -60 if direction == "in" else 60
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        if direction == "in":
            lines.append(f"T {{{port}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{port}}} 55 {y - 6} 0 1 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -40 {height + 5} 0 0 0.25 0.25 {{}}")
    lines.append("T {@name} -40 -20 0 0 0.25 0.25 {}")
    return "\n".join(lines) + "\n"


def xschem_home(build_dir: Path) -> Path:
    # xschem may exit with no netlist when HOME has no .xschem folder, and CI runs
    # with an empty HOME, so every run gets its own HOME under build/
    home = build_dir / ".xschem_home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    return home.resolve()


def run_xschem(schematic: Path, netlist: Path, library: list[Path], home: Path, subckt: bool) -> str:
    """Netlists one schematic in batch mode and returns the netlist text."""
    kit = kit_xschem()
    if not schematic.is_file():
        raise FileNotFoundError(f"no schematic {schematic}")
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.unlink(missing_ok=True)

    # undo in memory, because runs in the same second share undo files; no
    # bespice listener, which the kit's xschemrc would open on a TCP port
    tcl = ["set undo_type memory", "set bespice_listen_port {}", f"set top_is_subckt {int(subckt)}"]
    tcl += [f"append XSCHEM_LIBRARY_PATH :{folder.resolve()}" for folder in library]
    command = [
        "xschem", "-n", "-s", "-r", "-q", "-x",
        "--rcfile", str(kit / "xschemrc"),
        "--tcl", "; ".join(tcl),
        "-o", str(netlist.parent.resolve()),
        "-N", netlist.name,
        str(schematic.resolve()),
    ]
    environment = dict(os.environ, HOME=str(home))
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    except FileNotFoundError as error:
        raise RuntimeError("xschem is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"xschem took more than {XSCHEM_TIMEOUT} s on {schematic}") from error

    log = f"{result.stdout}\n{result.stderr}"
    if result.returncode != 0:
        raise RuntimeError(f"xschem exited with {result.returncode} on {schematic}:\n{log}")
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise RuntimeError(f"xschem wrote no netlist {netlist}:\n{log}")
    text = netlist.read_text()
    if "IS MISSING" in text or "Symbol not found" in log:
        raise RuntimeError(f"xschem found no symbol for a part of {schematic}:\n{log}")
    return text


def subckt_lines(text: str, name: str) -> list[str]:
    body, inside = [], False
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt" and line.split()[1:2] == [name]:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(line)
    return body


def check_netlist(cell: Cell, text: str, path: Path, cells: dict[str, Cell] | None = None):
    """Compares a netlist with its cell: ports, devices with nodes, model and size, and instances.

    The definitions of the cells that a hierarchical cell instantiates must be in the same
    netlist, as xschem writes them, and are checked against cells in the same way.
    """
    found_cells = read_subckts(text)
    if cell.name not in found_cells:
        raise RuntimeError(f"{path} has no .subckt {cell.name}")
    found = found_cells[cell.name]
    ports = port_names(cell)
    if found.ports != ports:
        raise RuntimeError(f"{path}: ports {found.ports}, expected {ports}")

    # the reader keeps X lines only, so anything else in the body is caught here
    for line in subckt_lines(text, cell.name):
        if not line.lower().startswith("x"):
            raise RuntimeError(f"{path}: {cell.name} holds a line that is no instance: {line}")

    expected = {f"X{part.name}" for part in cell.devices} | {block.name for block in cell.blocks}
    if set(found.instances) != expected:
        missing, extra = sorted(expected - set(found.instances)), sorted(set(found.instances) - expected)
        raise RuntimeError(f"{path}: {cell.name} devices differ, missing {missing[:10]}, extra {extra[:10]}")
    for part in cell.devices:
        instance = found.instances[f"X{part.name}"]
        nodes = [part.drain, part.gate, part.source, part.bulk]
        if instance.nodes != nodes or instance.model != f"sky130_fd_pr__{part.model}":
            raise RuntimeError(f"{path}: X{part.name} reads {instance.nodes} {instance.model}")
        try:
            size = (float(instance.params["w"]), float(instance.params["l"]), int(instance.params["nf"]))
        except (KeyError, ValueError) as error:
            raise RuntimeError(f"{path}: X{part.name} has no plain W, L and nf") from error
        if size != (part.w, part.l, part.nf):
            raise RuntimeError(f"{path}: X{part.name} is {size}, sizing gives {(part.w, part.l, part.nf)}")

    for block in cell.blocks:
        instance = found.instances[block.name]
        if instance.nodes != block.nodes or instance.model != block.cell or instance.params:
            raise RuntimeError(f"{path}: {block.name} reads {instance.nodes} {instance.model}, "
                               f"expected {block.nodes} {block.cell}")
    for name in sorted({block.cell for block in cell.blocks}):
        if cells is None or name not in cells:
            raise RuntimeError(f"{path}: no cell {name} given to check the definition that {cell.name} uses")
        check_netlist(cells[name], text, path, cells)


def netlist_header(text: str, cell: str) -> str:
    # xschem's first line is its sch_path comment; the generator line goes before it
    return f"* written by tersize build: netlist of {cell}, by xschem\n{text}"


def build_schematics(sizing: dict, design: Path, build_dir: Path) -> list[Path]:
    """Writes the cells' schematics and symbols, and netlists them with xschem."""
    design, build_dir = Path(design), Path(build_dir)
    kit = kit_xschem()
    cells = design_cells(sizing, design.name) + core_cells(sizing, design.name)
    by_name = {cell.name: cell for cell in cells}
    source = f"{design.as_posix()}/sizing.json"
    xschem_dir = build_dir / "xschem"
    netlist_dir = build_dir / "netlist"
    xschem_dir.mkdir(parents=True, exist_ok=True)
    home = xschem_home(build_dir)

    for cell in cells:
        (xschem_dir / f"{cell.name}.sch").write_text(schematic_text(cell, kit, source, by_name))
        (xschem_dir / f"{cell.name}.sym").write_text(symbol_text(cell, source))

    netlists = []
    for cell in cells:
        netlist = netlist_dir / f"{cell.name}.spice"
        text = run_xschem(xschem_dir / f"{cell.name}.sch", netlist, [xschem_dir], home, subckt=True)
        check_netlist(cell, text, netlist, by_name)
        netlist.write_text(netlist_header(text, cell.name))
        netlists.append(netlist)
    return netlists

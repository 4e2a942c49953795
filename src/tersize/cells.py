"""Device-level topology of the dac8 cells."""

import math
import re
from dataclasses import dataclass, field

from tersize import rules
from tersize.logic import greater_than, products
from tersize.matrix import segment_units, slot_name, slot_segments

NATIVE_CASCODE = "nfet_03v3_nvt"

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
SWITCH_PORTS = [
    ("src", "inout"),
    ("vcas", "in"),
    ("dp", "in"),
    ("dn", "in"),
    ("outp", "out"),
    ("outn", "out"),
    ("vss", "inout"),
]
LATCH_PORTS = [
    ("d", "in"),
    ("clk", "in"),
    ("dp", "out"),
    ("dn", "out"),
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


# Sizes

def size_of(sizing: dict, path: str) -> dict:
    entry = sizing
    for key in path.split("."):
        if not isinstance(entry, dict) or key not in entry:
            raise ValueError(f"sizing has no {path}")
        entry = entry[key]
    for key in ("model", "w", "l", "nf"):
        if key not in entry:
            raise ValueError(f"sizing entry {path} has no {key}")
    w, l, nf = entry["w"], entry["l"], entry["nf"]
    numbers = all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (w, l))
    if not (numbers and math.isfinite(w) and math.isfinite(l) and w > 0 and l > 0) \
            or not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ValueError(f"sizing entry {path} has a bad size: w={w!r} l={l!r} nf={nf!r}")
    return {"model": entry["model"], "w": float(w), "l": float(l), "nf": nf}


def scaled(size: dict, weight: int) -> dict:
    # Round the width, so that it reads back from the netlist as the same float.
    return dict(size, w=round(size["w"] * weight, 6), nf=size["nf"] * weight)


def device(name, drain, gate, source, bulk, size, model=None):
    if model is not None and size["model"] != model:
        raise ValueError(f"{name} must be {model}, sizing gives {size['model']}")
    return Device(name, drain, gate, source, bulk, size["model"], size["w"], size["l"], size["nf"])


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


# Unit and bias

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


# Gate capacitor on vcas, about 7.3 pF at every corner. The rising switch gates of a full step
# couple charge into vcas, which only the 1 uA diode restores (about 245 ns), and vcas passes it
# to every source gate through the sources' Cgd. Against 1.2 pF of wiring and cascode gates the
# step kept 3.7 mV on vcas and 0.44 LSB on outp 30 ns after the clk edge (fs_m40C_1v32).
VCAS_DECAP = {"model": "nfet_01v8", "w": 100.0, "l": 10.0, "nf": 10}


def bias_cell(name: str, sizing: dict, cascode: str) -> Cell:
    mirror = size_of(sizing, "bias.mirror")
    devices = [
        device("MR", "nr", "iref", "vss", "vss", size_of(sizing, "unit.source"), "nfet_01v8_lvt"),
        device("MCR", "iref", "vcas", "nr", "vss", size_of(sizing, f"unit.cascode.{cascode}"), cascode),
        device("MN2", "pg", "iref", "vss", "vss", size_of(sizing, "bias.copy"), "nfet_01v8_lvt"),
        device("MP1", "pg", "pg", "vdd", "vdd", mirror, "pfet_01v8_lvt"),
        device("MP2", "vcas", "pg", "vdd", "vdd", mirror, "pfet_01v8_lvt"),
        device("MV", "vcas", "vcas", "vss", "vss", size_of(sizing, f"bias.cascode_diode.{cascode}"), cascode),
        device("MDC", "vss", "vcas", "vss", "vss", VCAS_DECAP),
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

    # threshold flavour of the other type as suffix (dac8_unit_nvt)
    suffix = "_" + other.rsplit("_", 1)[-1]
    return [
        unit_cell(f"{prefix}_unit", sizing, chosen),
        bias_cell(f"{prefix}_bias", sizing, chosen),
        unit_cell(f"{prefix}_unit{suffix}", sizing, other),
        bias_cell(f"{prefix}_bias{suffix}", sizing, other),
    ]


# Segment switches

# Widest finger of a segment's switches and cascode. The unit's fingers times the weight would
# give the weight-16 segment 64 switch and 16 cascode fingers, and Magic extracts each as its
# own transistor. Switch fingers of 20 um left the 0 to 128 step of the settle testbench 0.63
# LSB outside its band, so 10 um stays.
SEGMENT_FINGER = 10.0


def segment_size(size: dict, weight: int) -> dict:
    """The unit's device times the weight, in as few fingers as SEGMENT_FINGER allows."""
    w = round(size["w"] * weight, 6)
    return dict(size, w=w, nf=max(1, math.ceil(w / SEGMENT_FINGER - 1e-9)))


def switch_cell(name: str, sizing: dict, weight: int) -> Cell:
    cascode = sizing.get("cascode")
    unit_cascode = size_of(sizing, f"unit.cascode.{cascode}")
    switch = segment_size(size_of(sizing, "unit.switch"), weight)
    devices = [
        device("MC", "nc", "vcas", "src", "vss", segment_size(unit_cascode, weight), cascode),
        device("MP", "outp", "dp", "nc", "vss", switch, "nfet_01v8_lvt"),
        device("MN", "outn", "dn", "nc", "vss", switch, "nfet_01v8_lvt"),
    ]
    return Cell(name, SWITCH_PORTS, devices)


# Gates

def inverter(name: str, output: str, gate: str, sizes: tuple[dict, dict]) -> list[Device]:
    n, p = sizes
    return [
        device(f"{name}N", output, gate, "vss", "vss", n, rules.NFET),
        device(f"{name}P", output, gate, "vdd", "vdd", p, rules.PFET),
    ]


def nand(name: str, output: str, inputs: list[str], sizes: tuple[dict, dict], first_pull_up: dict | None = None) \
        -> list[Device]:
    """output = not (all inputs), nfets in series with the first input next to the output, pfets side by side.

    first_pull_up, when given, sizes the pfet of the first input instead of the common pfet size."""
    n, p = sizes
    inner = name.lower()
    devices = []
    for index, gate in enumerate(inputs, start=1):
        drain = output if index == 1 else f"{inner}{index - 1}"
        source = "vss" if index == len(inputs) else f"{inner}{index}"
        devices.append(device(f"{name}N{index}", drain, gate, source, "vss", n, rules.NFET))
    for index, gate in enumerate(inputs, start=1):
        size = first_pull_up if index == 1 and first_pull_up is not None else p
        devices.append(device(f"{name}P{index}", output, gate, "vdd", "vdd", size, rules.PFET))
    return devices


# Latch

def latch_cell(name: str, sizing: dict, weight: int) -> Cell:
    """Gated SR latch of NAND gates whose storage nodes are the switch gates dp and dn.

    sb or rb falls while clk is high and pulls dp or dn up through a single pfet, and the
    cross-coupled pair holds both while clk is low."""
    sizes = rules.latch_sizes()
    driver = rules.driver_sizes(scaled(size_of(sizing, "unit.switch"), weight), 2)

    # Set and reset while clk is high. The clk nfet sits next to the output, so that a change of d
    # while clk is low cannot share the charge of sb or rb with the stack's inner node, and a wide
    # clk pfet holds sb and rb while d moves, because both gate the driver pfets beside dp and dn.
    devices = inverter("MB", "db", "d", sizes["input"])
    for gate, output, data in (("MS", "sb", "d"), ("MR", "rb", "db")):
        devices += nand(gate, output, ["clk", data], sizes["write"], sizes["hold"])

    # Storage and switch drivers in one. The weak nfets let the falling gate go only once the
    # rising one is near its pfet's turn-off, so one switch of a pair is on before the other is off.
    devices += nand("MDP", "dp", ["sb", "dn"], driver) + nand("MDN", "dn", ["rb", "dp"], driver)
    return Cell(name, LATCH_PORTS, devices)


# Thermometer decoder

def decoder_outputs(bits: int) -> list[str]:
    return [f"t{k}" for k in reversed(range(2**bits - 1))]


def decoder_inputs(bits: int) -> list[str]:
    return [f"b{k}" for k in reversed(range(bits))]


def term_net(term: tuple[str, ...]) -> str:
    """Net that is low while the product holds: b3b for b3 alone, nand32 for b3 and b2."""
    if len(term) == 1:
        return f"{term[0]}b"
    return "nand" + "".join(bit[1:] for bit in term)


def decoder_cell(name: str, bits: int) -> Cell:
    """t_k is high while the word on the inputs exceeds k.

    Each output is a NAND of its products' complements, single bits through an input inverter and
    longer products through a NAND of the bits, so that every rising node has one pfet above it."""
    inputs = decoder_inputs(bits)
    ports = [(bit, "in") for bit in inputs] + [(out, "out") for out in decoder_outputs(bits)]
    ports += [("vdd", "inout"), ("vss", "inout")]
    outputs = {k: products(greater_than(k, inputs)) for k in range(2**bits - 1)}

    # gate width that each term's net drives
    loads: dict[tuple[str, ...], float] = {}
    for terms in outputs.values():
        for term in terms:
            loads[term] = loads.get(term, 0.0) + rules.line_load(len(terms))

    devices = []
    for term in sorted(loads, key=lambda term: (len(term), term_net(term))):
        sizes = rules.stage_sizes(loads[term], len(term))
        if len(term) == 1:
            devices += inverter(f"MI{term[0][1:]}", term_net(term), term[0], sizes)
        else:
            devices += nand(f"M{term_net(term).upper()}", term_net(term), list(term), sizes)
    for k, terms in outputs.items():
        nets = [term_net(term) for term in terms]
        if len(nets) == 1:
            devices += inverter(f"M{k}L", f"t{k}", nets[0], rules.line_sizes())
        else:
            devices += nand(f"M{k}L", f"t{k}", nets, rules.line_sizes(len(nets)))
    return Cell(name, ports, devices)


# Source matrix

def array_outputs(thermometer_bits: int, binary_bits: int) -> list[str]:
    return [f"s{k}" for k in reversed(range(2**thermometer_bits - 1))] + [f"b{k}" for k in reversed(range(binary_bits))]


def segment_sources(sizing: dict, thermometer_bits: int = 4, binary_bits: int = 4) -> dict[str, dict]:
    """Source size of each segment's units from sizing's segments table."""
    unit = size_of(sizing, "unit.source")
    table = sizing.get("segments")
    if not isinstance(table, dict):
        raise ValueError("sizing has no segments table")
    wanted = segment_units(thermometer_bits, binary_bits)
    strangers = sorted(set(table) - set(wanted))
    if strangers:
        raise ValueError(f"sizing's segments table names no segment of the matrix: {', '.join(strangers)}")

    sources = {}
    for segment, units in wanted.items():
        entry = table.get(segment)
        if not isinstance(entry, dict):
            raise ValueError(f"sizing has no entry segments.{segment}")
        count = entry.get("units")
        if type(count) is not int or count != units:
            raise ValueError(f"sizing entry segments.{segment} gives {count!r} units, the matrix holds {units}")
        source = size_of(sizing, f"segments.{segment}.source")
        if (source["model"], source["nf"]) != (unit["model"], unit["nf"]):
            raise ValueError(f"segments.{segment}.source is {source['model']} with nf={source['nf']}, "
                             f"unit.source is {unit['model']} with nf={unit['nf']}")

        # The unit source sets the slot pitch of the matrix, so no segment may outgrow it.
        if source["w"] > unit["w"] or source["l"] > unit["l"]:
            raise ValueError(f"segments.{segment}.source (w={source['w']:g} l={source['l']:g}) is wider or longer "
                             f"than unit.source (w={unit['w']:g} l={unit['l']:g}), which sets the matrix slots")
        sources[segment] = source
    return sources


def array_cell(name: str, sizing: dict, thermometer_bits: int = 4, binary_bits: int = 4) -> Cell:
    """Unit sources in their slots inside a ring of dummies one slot wide, every dummy on vss.

    Each unit takes its segment's source size, and the dummies take the unit's."""
    source = size_of(sizing, "unit.source")
    sources = segment_sources(sizing, thermometer_bits, binary_bits)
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
                devices.append(device(slot_name("U", row, column), segment, "vbias", "vss", "vss", sources[segment],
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

    # bias of the chosen type, its iref line feeding every source gate
    thermometer = [f"t{k}" for k in reversed(range(2**thermometer_bits - 1))]
    binary = [f"b{k}" for k in reversed(range(binary_bits))]
    blocks = [
        Block("XBIAS", f"{prefix}_bias", ["iref", "vcas", "vdd", "vss"]),
        Block("XARRAY", array.name, ["iref", "vss"] + [f"src_{segment}" for segment in thermometer + binary]),
        Block("XDEC", decoder.name, data[:thermometer_bits] + [f"th{segment[1:]}" for segment in thermometer]
              + ["vdd", "vss"]),
    ]

    # latches, then switches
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

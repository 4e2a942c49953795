"""RC extraction of the core for simulation: Magic's resistor networks of the signal nets, reduced."""

import hashlib
import heapq
import itertools
import re
import shutil
import tempfile
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tersize.cells import core_cells, port_names
from tersize.magic import LayoutError, generator_tcl, read_top, run_magic, tcl_word

# The supplies keep their capacitance only, as power nets do in most sign-off extraction. Their
# resistance is judged by a run on Magic's whole RC network instead (dac8 description, Extraction).
SUPPLIES = ("vdd", "vss")

# Pieces joined by less than this are one node. The core's signal nets carry at most the full-scale
# current of 255 uA, so a merged resistor moves a node by 8 mV at most, and only on outp and outn,
# whose current is set by the cascodes above them.
MERGE_OHMS = 30.0

# Inner nodes of a net with at most this many resistors are removed exactly (series and star to mesh).
# More would trade nodes for denser rows in ngspice's matrix.
STAR_DEGREE = 3

# Magic prints six digits, and a value that sits on a rounding edge (474.8555 ohm in every latch) comes
# out with either last digit from one run to the next. Four digits are far inside the extraction's
# own accuracy and leave one value for one layout.
DIGITS = 4

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumk]?)", re.IGNORECASE)
PIECE = re.compile(r"(.+)\.([nt]\d+)")
PLACED = re.compile(r"(.+)\.(p\w+)")
RNODE = re.compile(r'rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)')


class ExtractionError(RuntimeError):
    pass


@dataclass
class Netlist:
    name: str
    ports: list[str]
    devices: list[list[str]] = field(default_factory=list)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)
    capacitors: list[tuple[str, str, float]] = field(default_factory=list)


def value(text: str, where: str) -> float:
    match = NUMBER.fullmatch(text)
    if not match:
        raise ExtractionError(f"{where}: {text!r} is not a value")
    return float(match[1]) * SCALE[match[2].lower()]


def read_netlist(path: Path) -> Netlist:
    """The single subcircuit of a flat Magic netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no netlist {path}")
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    netlist, ended = None, False
    for number, line in enumerate(lines, 1):
        words = line.split("$", 1)[0].split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise ExtractionError(f"{where}: a second subcircuit")
            netlist = Netlist(words[1], words[2:])
        elif head == ".ends":
            ended = True
        elif head == ".end":
            continue
        elif netlist is None or ended:
            raise ExtractionError(f"{where}: an element outside the subcircuit")
        elif head[0] == "x":
            model = [index for index, word in enumerate(words) if "=" not in word][-1]
            if model < 3:
                raise ExtractionError(f"{where}: a device with fewer than two terminals")
            netlist.devices.append(words)
        elif head[0] in "rc":
            if len(words) != 4:
                raise ExtractionError(f"{where}: expected name, two nodes and a value")
            element = (words[1], words[2], value(words[3], where))
            (netlist.resistors if head[0] == "r" else netlist.capacitors).append(element)
        else:
            raise ExtractionError(f"{where}: unknown element {words[0]}")
    if netlist is None or not ended:
        raise ExtractionError(f"{path}: no complete subcircuit")
    return netlist


def terminals(device: list[str]) -> list[str]:
    model = [index for index, word in enumerate(device) if "=" not in word][-1]
    return device[1:model]


def kind(device: list[str]) -> list[str]:
    """Model and parameters."""
    return device[len(terminals(device)) + 1:]


def net_of(node: str) -> str:
    match = PIECE.fullmatch(node) or PLACED.fullmatch(node)
    return (match[1] if match else node).rstrip("#")


# Canonical order

def read_places(path: Path) -> dict[str, tuple[int, int]]:
    """The place of every piece of Magic's resistance extraction (its .res.ext file)."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no resistance extraction {path}")
    places = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("rnode"):
            match = RNODE.match(line)
            if not match:
                raise ExtractionError(f"{path}:{number}: garbled rnode line")
            places[match[1]] = (int(match[2]), int(match[3]))
    if not places:
        raise ExtractionError(f"{path}: no pieces")
    return places


def rounded(number: float) -> float:
    return float(f"{number:.{DIGITS}g}")


def digest(*parts) -> str:
    return hashlib.sha1(repr(parts).encode()).hexdigest()[:16]


def piece_names(resist: Netlist, places: dict[str, tuple[int, int]]) -> dict[str, str]:
    """A name for every piece from its net and place, the same whatever order Magic wrote.

    Pieces that share a net and a place (the layers of a via stack) are told apart by the resistors
    and devices they join, refined until no class splits further."""
    pieces = {node for device in resist.devices for node in terminals(device)}
    pieces |= {node for a, b, _ in resist.resistors + resist.capacitors for node in (a, b)}
    pieces = {node for node in pieces if PIECE.fullmatch(node)}
    for node in pieces:
        if node not in places:
            raise ExtractionError(f"piece {node} has no place in the resistance extraction")

    def base(node):
        if node in pieces:
            x, y = places[node]
            return f"{net_of(node)}.p{x}_{y}".replace("-", "m")
        return node.rstrip("#")

    label = {node: base(node) for node in pieces}
    links = defaultdict(list)
    # Magic's piece capacitances change with the way round it draws a network, so they take no part
    for a, b, number in resist.resistors:
        links[a].append(("r", rounded(number), b))
        links[b].append(("r", rounded(number), a))
    for device in resist.devices:
        ends = terminals(device)
        for place, node in enumerate(ends):
            links[node].append(("x", tuple(kind(device)), place, tuple(ends)))

    def name(node):
        return label.get(node, node.rstrip("#"))

    classes = len(set(label.values()))
    while True:
        signature = {}
        for node in pieces:
            around = sorted(
                (link[0], link[1], name(link[2])) if link[0] != "x" else
                (link[0], link[1], link[2], tuple(name(end) for end in link[3]))
                for link in links[node])
            signature[node] = digest(label[node], around)
        refined = {node: f"{label[node].split('#')[0]}#{signature[node]}" for node in pieces}
        count = len(set(refined.values()))
        label = refined
        if count == classes:
            break
        classes = count

    names, by_base = {}, defaultdict(set)
    for node in pieces:
        by_base[label[node].split("#")[0]].add(label[node])
    for node in pieces:
        stem, tied = label[node].split("#")[0], sorted(by_base[label[node].split("#")[0]])
        names[node] = stem if len(tied) == 1 else f"{stem}_{tied.index(label[node])}"
    return names


def canonical(resist: Netlist, plain: Netlist, places: dict[str, tuple[int, int]]) -> tuple[Netlist, Netlist]:
    """Both extractions with pieces named by place, values rounded and every list sorted, so that
    one layout gives one netlist."""
    names = piece_names(resist, places)

    def rename(node):
        return names.get(node, node)

    pairs = []
    for first, second in zip(resist.devices, plain.devices):
        count = len(terminals(first))
        renamed = [first[0], *(rename(node) for node in first[1:count + 1]), *first[count + 1:]]
        pairs.append((renamed, second))
    if len(resist.devices) != len(plain.devices):
        raise ExtractionError("the two extractions hold different devices")
    pairs.sort(key=lambda pair: (terminals(pair[0]), kind(pair[0]), terminals(pair[1])))
    devices, plain_devices = [], []
    for index, (first, second) in enumerate(pairs):
        devices.append([f"X{index}", *first[1:]])
        plain_devices.append([f"X{index}", *second[1:]])

    def elements(items, rename_node):
        return sorted((*sorted((rename_node(a), rename_node(b))), rounded(number)) for a, b, number in items)

    ordered = Netlist(resist.name, list(resist.ports), devices,
                      elements(resist.resistors, rename), elements(resist.capacitors, rename))
    plain_ordered = Netlist(plain.name, list(plain.ports), plain_devices, plain.resistors,
                            sorted((*sorted((a, b)), number) for a, b, number in plain.capacitors))
    return ordered, plain_ordered


class Nodes:
    """Union of pieces, with ports as the names that win."""

    def __init__(self, ports):
        self.parent, self.ports = {}, set(ports)

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while node != root:
            self.parent[node], node = root, self.parent.get(node, node)
        return root

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        if b in self.ports or (a not in self.ports and b < a):
            a, b = b, a
        self.parent[b] = a


def centre(pieces: list[str], links) -> str:
    """The piece with the least summed resistance to the others of its connected group, the
    largest group of the net, with ties to the first name."""
    group, groups, seen = None, [], set()
    for piece in pieces:
        if piece in seen:
            continue
        found, queue = {piece}, [piece]
        while queue:
            for other in links.get(queue.pop(), {}):
                if other not in found:
                    found.add(other)
                    queue.append(other)
        seen |= found
        groups.append(sorted(found))
    group = max(groups, key=len)
    if len(group) == 1:
        return group[0]

    index = {piece: place for place, piece in enumerate(group)}
    laplacian = np.zeros((len(group), len(group)))
    for piece in group:
        for other, siemens in links[piece].items():
            laplacian[index[piece], index[other]] -= siemens
            laplacian[index[piece], index[piece]] += siemens
    inverse = np.linalg.pinv(laplacian)
    diagonal = np.diag(inverse)
    sums = len(group) * diagonal + diagonal.sum() - 2 * inverse.sum(axis=1)

    # six digits, so that a network built in another order picks the same piece
    return min(group, key=lambda piece: (float(f"{sums[index[piece]]:.6g}"), piece))


def reduce(resist: Netlist, plain: Netlist, merge_ohms=MERGE_OHMS, star_degree=STAR_DEGREE) -> Netlist:
    """resist's devices and resistors, reduced, with plain's capacitors on the centre of each net."""
    if [kind(device) for device in resist.devices] != [kind(device) for device in plain.devices]:
        raise ExtractionError("the two extractions hold different devices")
    if [net_of(port) for port in resist.ports] != plain.ports:
        raise ExtractionError("the two extractions have different ports")
    for first, second in zip(resist.devices, plain.devices):
        if [net_of(node) for node in terminals(first)] != [node.rstrip("#") for node in terminals(second)]:
            raise ExtractionError(f"device {first[0]} sits on other nets in the two extractions")
    nets = {node.rstrip("#") for device in plain.devices for node in terminals(device)} | set(plain.ports)
    for a, b, ohms in resist.resistors:
        for node in (a, b):
            if net_of(node) not in nets:
                raise ExtractionError(f"resistor piece {node} belongs to no net of the devices")
        if net_of(a) != net_of(b):
            raise ExtractionError(f"a resistor joins two nets, {a} and {b}")
        if not ohms > 0:
            raise ExtractionError(f"a resistor of {ohms} ohm between {a} and {b}")

    # merge the low-ohm pieces
    nodes = Nodes(plain.ports)
    for a, b, ohms in resist.resistors:
        if ohms < merge_ohms:
            nodes.join(a, b)
    devices = [[device[0], *(nodes.find(node) for node in terminals(device)),
                *device[len(terminals(device)) + 1:]] for device in resist.devices]
    kept = set(plain.ports) | {node for device in devices for node in terminals(device)}

    links = defaultdict(dict)
    for a, b, ohms in resist.resistors:
        a, b = nodes.find(a), nodes.find(b)
        if a != b and ohms >= merge_ohms:
            links[a][b] = links[b][a] = links[a].get(b, 0.0) + 1.0 / ohms

    # inner nodes out, exactly
    queue = [(len(around), node) for node, around in links.items() if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        if node not in links or len(links[node]) != degree or degree > star_degree:
            continue
        around = links.pop(node)
        total = sum(around.values())
        for a, b in itertools.combinations(around, 2):
            links[a][b] = links[b][a] = links[a].get(b, 0.0) + around[a] * around[b] / total
        for other in around:
            del links[other][node]
            if other not in kept:
                heapq.heappush(queue, (len(links[other]), other))

    # Each net's capacitance goes to its electrical centre, the piece with the least summed
    # resistance to its other pieces. Magic's own piece capacitances would say where the charge
    # sits, but Magic draws some small networks either way round from one run to the next.
    pieces_of = defaultdict(set)
    for device in devices:
        for node in terminals(device):
            pieces_of[net_of(node)].add(node)
    for node in links:
        pieces_of[net_of(node)].add(node)
    centres = {}
    for a, b, farads in plain.capacitors:
        a, b = a.rstrip("#"), b.rstrip("#")
        if a == b or farads == 0:
            continue
        for net in (a, b):
            if net not in nets:
                raise ExtractionError(f"a capacitor on {net}, which no device or port holds")
            if net not in centres:
                centres[net] = centre(sorted(pieces_of.get(net) or {net}), links)
    shares = Counter()
    for a, b, farads in plain.capacitors:
        a, b = a.rstrip("#"), b.rstrip("#")
        if a != b and farads != 0:
            shares[tuple(sorted((centres[a], centres[b])))] += farads

    resistors = [(a, b, 1.0 / siemens) for a, around in links.items() for b, siemens in around.items() if a < b]
    capacitors = [(a, b, farads) for (a, b), farads in shares.items()]
    return Netlist(plain.name, list(plain.ports), devices, sorted(resistors), sorted(capacitors))


def node_names(netlist: Netlist) -> dict[str, str]:
    """Names that ngspice reads: ports as they are, pieces as NET__PIECE with word characters only."""
    names, taken = {}, set(netlist.ports)
    for port in netlist.ports:
        names[port] = port
    every = {node for device in netlist.devices for node in terminals(device)}
    every |= {node for a, b, _ in netlist.resistors + netlist.capacitors for node in (a, b)}
    for node in sorted(every - set(netlist.ports)):
        match = PIECE.fullmatch(node) or PLACED.fullmatch(node)
        base = re.sub(r"\W", "_", (match[1] if match else node).rstrip("#"))
        name = f"{base}__{match[2]}" if match else base
        while name in taken:
            name += "_"
        names[node] = name
        taken.add(name)
    return names


def write_netlist(netlist: Netlist, ports: list[str], path: Path, title: str):
    if sorted(ports) != sorted(netlist.ports):
        raise ExtractionError(f"the layout's ports {' '.join(netlist.ports)} are not the schematic's {' '.join(ports)}")
    names = node_names(netlist)
    lines = [f"* {title}", f".subckt {netlist.name} {' '.join(ports)}"]
    for device in netlist.devices:
        count = len(terminals(device))
        lines.append(" ".join([device[0], *(names[node] for node in device[1:count + 1]), *device[count + 1:]]))
    lines += [f"R{index} {names[a]} {names[b]} {ohms:.6g}" for index, (a, b, ohms) in enumerate(netlist.resistors)]
    lines += [f"C{index} {names[a]} {names[b]} {farads:.6g}" for index, (a, b, farads) in enumerate(netlist.capacitors)]
    lines.append(".ends")
    Path(path).write_text("\n".join(lines) + "\n")


def flatten(gds: Path, cell: str, flat: Path):
    """cell, flattened, without the labels of the cells below it, so that only its own pins name nets."""
    layout, top = read_top(gds, cell)
    for index in top.called_cells():
        child = layout.cell(index)
        for layer in layout.layer_indexes():
            child.shapes(layer).clear(child.shapes(layer).STexts)
    top.flatten(True)
    layout.write(str(flat))


def extract_cell(gds: Path, cell: str, ports: list[str], supplies: list[str], out: Path, work: Path) -> Path:
    """Writes out, the reduced RC netlist of cell with its ports in the given order."""
    work = Path(work)
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    flat = work / f"{cell}.gds"
    flatten(gds, cell, flat)

    # Magic runs in a folder whose path has one length wherever the build is, with its inputs
    # beside it under fixed names (run_magic says why)
    supplies_word = " ".join(tcl_word(net) for net in supplies)
    scratch = Path(tempfile.mkdtemp(prefix="tersize-extract-", dir="/tmp"))
    try:
        shutil.copy(flat, scratch / "top.gds")
        shutil.copy(generator_tcl("extract.tcl"), scratch / "extract.tcl")
        script = scratch / "run.tcl"
        script.write_text("\n".join([
            f"# written by tersize build: Magic extraction of {cell}",
            "if {[catch {",
            "    source extract.tcl",
            f"    tersize::extract::run top.gds {tcl_word(cell)} {{{supplies_word}}}",
            "} message]} {",
            '    puts stderr "tersize: error: $message"',
            "    exit 1",
            "}",
            "exit 0",
        ]) + "\n")
        try:
            log = run_magic(script, scratch, work / "extract.log", repeatable=True)
        finally:
            for name in ("run.tcl", "resist.spice", "plain.spice", f"{cell}.res.ext", f"{cell}.ext"):
                if (scratch / name).is_file():
                    shutil.copy(scratch / name, work / name)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    if f"tersize: extracted {cell}" not in log:
        raise LayoutError(f"magic did not finish the extraction of {cell}, see {work / 'extract.log'}")

    resist, plain = read_netlist(work / "resist.spice"), read_netlist(work / "plain.spice")
    resist, plain = canonical(resist, plain, read_places(work / f"{cell}.res.ext"))
    reduced = reduce(resist, plain)
    title = (f"{cell}, written by tersize build from Magic's extraction: resistor networks of every net but "
             f"{', '.join(supplies)}, pieces under {MERGE_OHMS:g} ohm merged")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    write_netlist(reduced, ports, out, title)
    return Path(out)


def extract_core(sizing: dict, build_dir: Path) -> Path:
    """build_dir/extracted/{core}.spice from the drawn core."""
    build_dir = Path(build_dir)
    core = core_cells(sizing, build_dir.name)[-1]
    folder = build_dir / "extracted"
    return extract_cell(build_dir / "layout" / f"{core.name}.gds", core.name, port_names(core), list(SUPPLIES),
                        folder / f"{core.name}.spice", folder / "work")

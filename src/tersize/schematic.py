"""Sized xschem schematics and symbols of the dac8 cells, and their netlists."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from tersize.spice import read_subckts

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
class Cell:
    name: str
    ports: list[tuple[str, str]]
    devices: list[Device]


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


def schematic_text(cell: Cell, kit: Path, source: str) -> str:
    lines = header(f"{cell.name} from {source}") + ["K {}", "V {}", "S {}", "E {}"]
    labels = 0

    # ports, in the order of the subcircuit
    for index, (port, direction) in enumerate(cell.ports):
        lines.append(f"C {{{PIN_SYMBOLS[direction]}}} -200 {40 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    # devices, each terminal named by a label
    for index, part in enumerate(cell.devices):
        symbol = f"sky130_fd_pr/{part.model}.sym"
        symbol_path = kit / symbol
        if not symbol_path.is_file():
            raise FileNotFoundError(f"the kit has no xschem symbol {symbol}")
        x = 200 * index
        attributes = (
            f"name={part.name} W={number(part.w)} L={number(part.l)} nf={part.nf} mult=1 "
            f"model={part.model} spiceprefix=X"
        )
        lines.append(f"C {{{symbol}}} {x} 0 0 0 {{{attributes}}}")
        pins = symbol_pins(symbol_path)
        for terminal, net in part.terminals.items():
            if terminal not in pins:
                raise ValueError(f"symbol {symbol} has no pin {terminal}")
            px, py = pins[terminal]
            flip = 0 if px < 0 else 1
            labels += 1
            lines.append(f"C {{lab_pin.sym}} {number(x + px)} {number(py)} 0 {flip} {{name=l{labels} lab={net}}}")
    return "\n".join(lines) + "\n"


def symbol_text(cell: Cell, source: str) -> str:
    left = [port for port, direction in cell.ports if direction == "in"]
    right = [port for port, direction in cell.ports if direction != "in"]
    height = 20 * (max(len(left), len(right)) + 1)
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
    for port, direction in cell.ports:
        side = left if direction == "in" else right
        y = 20 * (side.index(port) + 1)
        x = -80 if direction == "in" else 80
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


def check_netlist(cell: Cell, text: str, path: Path):
    cells = read_subckts(text)
    if cell.name not in cells:
        raise RuntimeError(f"{path} has no .subckt {cell.name}")
    found = cells[cell.name]
    ports = [port for port, _ in cell.ports]
    if found.ports != ports:
        raise RuntimeError(f"{path}: ports {found.ports}, expected {ports}")
    expected = {f"X{part.name}" for part in cell.devices}
    if set(found.instances) != expected:
        raise RuntimeError(f"{path}: devices {sorted(found.instances)}, expected {sorted(expected)}")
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


def netlist_header(text: str, cell: str) -> str:
    # xschem's first line is its sch_path comment; the generator line goes before it
    return f"* written by tersize build: netlist of {cell}, by xschem\n{text}"


def build_schematics(sizing: dict, design: Path, build_dir: Path) -> list[Path]:
    """Writes the cells' schematics and symbols, and netlists them with xschem."""
    design, build_dir = Path(design), Path(build_dir)
    kit = kit_xschem()
    cells = design_cells(sizing, design.name)
    source = f"{design.as_posix()}/sizing.json"
    xschem_dir = build_dir / "xschem"
    netlist_dir = build_dir / "netlist"
    xschem_dir.mkdir(parents=True, exist_ok=True)
    home = xschem_home(build_dir)

    for cell in cells:
        (xschem_dir / f"{cell.name}.sch").write_text(schematic_text(cell, kit, source))
        (xschem_dir / f"{cell.name}.sym").write_text(symbol_text(cell, source))

    netlists = []
    for cell in cells:
        netlist = netlist_dir / f"{cell.name}.spice"
        text = run_xschem(xschem_dir / f"{cell.name}.sch", netlist, [xschem_dir], home, subckt=True)
        check_netlist(cell, text, netlist)
        netlist.write_text(netlist_header(text, cell.name))
        netlists.append(netlist)
    return netlists

"""xschem schematics, symbols and netlists of the dac8 cells."""

import os
import re
import subprocess
from pathlib import Path

from tersize.cells import Cell, core_cells, design_cells, expand, port_names
from tersize.pdk import xschem_folder as kit_xschem
from tersize.spice import logical_lines, read_subckts

XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"
XSCHEM_TIMEOUT = 120
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
ROW_LENGTH = 24


# Schematics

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
    # xschem skips an unknown record to the end of its line, so the generator line can
    # stand before the version record.
    return [f"* written by tersize build: {what}", f"v {{{XSCHEM_VERSION}}}", "G {}"]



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

    # instances in a column beside the devices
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


# Symbols

def symbol_sides(cell: Cell) -> tuple[list[str], list[str]]:
    left = [port for port, direction in cell.ports if direction == "in"]
    right = [port for port, direction in cell.ports if direction != "in"]
    return left, right


def symbol_height(cell: Cell) -> int:
    left, right = symbol_sides(cell)
    return 20 * (max(len(left), len(right)) + 1)


def symbol_layout(cell: Cell) -> dict[str, tuple[int, int]]:
    """Pin ends of a cell's symbol by port, inputs on the left and the rest on the right."""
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

    # Pin records go in port order, because xschem takes the pin list from them.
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


# Running xschem

def xschem_home(build_dir: Path) -> Path:
    # xschem can exit without a netlist when HOME has no .xschem folder, and CI runs with
    # an empty HOME. Every run therefore gets its own HOME under build/.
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

    # Undo stays in memory, because runs in the same second share undo files. The bespice
    # listener is cleared, because the kit's xschemrc would open it on a TCP port.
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


# Netlist check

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
    """Compares a netlist with its cell. The cells it instantiates must be defined in the same
    netlist, as xschem writes it, and are checked against cells."""
    found_cells = read_subckts(text)
    if cell.name not in found_cells:
        raise RuntimeError(f"{path} has no .subckt {cell.name}")
    found = found_cells[cell.name]
    ports = port_names(cell)
    if found.ports != ports:
        raise RuntimeError(f"{path}: ports {found.ports}, expected {ports}")

    # The reader keeps X lines only, so any other line of the body must be caught here.
    for line in subckt_lines(text, cell.name):
        if not line.lower().startswith("x"):
            raise RuntimeError(f"{path}: {cell.name} holds a line that is no instance: {line}")

    # names, then the nodes, model and size of each device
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

    # instances and their definitions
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
    # generator line above xschem's sch_path comment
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

    # schematics and symbols
    for cell in cells:
        (xschem_dir / f"{cell.name}.sch").write_text(schematic_text(cell, kit, source, by_name))
        (xschem_dir / f"{cell.name}.sym").write_text(symbol_text(cell, source))

    # netlists, checked against the cells
    netlists = []
    for cell in cells:
        netlist = netlist_dir / f"{cell.name}.spice"
        text = run_xschem(xschem_dir / f"{cell.name}.sch", netlist, [xschem_dir], home, subckt=True)
        check_netlist(cell, text, netlist, by_name)
        netlist.write_text(netlist_header(text, cell.name))
        netlists.append(netlist)
    return netlists

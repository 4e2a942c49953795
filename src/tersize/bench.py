"""Plain ngspice decks for signoff from the CACE testbench templates."""

import re
from pathlib import Path

from tersize import pdk
from tersize.conditions import EXPRESSION, NAME
from tersize.datasheet import DatasheetError, corner_values, corners, load, typical_conditions
from tersize.xschem import run_xschem, xschem_home


# signoff supplies models, temperature, supply, seed and the cells under test itself, and a
# template with the pvt condition takes the first three from its corner file
DROPPED = re.compile(r"^\s*(\.lib\s|\.temp\s|\.param\s+vdd\s*=|\.option\s+seed|\.include\s+CACE\{DUT_path\}"
                     r"|\.include\s+\S*/corners/CACE\{pvt\}\.spice\s*$)", re.I)


def builtin_values(template: str) -> dict[str, str]:
    """CACE's own placeholders: a deck for signoff writes its data file into its run folder."""
    return {"simpath": ".", "filename": Path(template).stem, "N": "0"}


def typical_values(datasheet: Path) -> dict[str, str]:
    return typical_conditions(load(datasheet))


def plain_deck(netlist: str, values: dict[str, str], template: str) -> str:
    lines = []
    for line in netlist.splitlines():
        if DROPPED.match(line):
            continue
        if EXPRESSION.search(line):
            raise ValueError(f"{template}: CACE expression left in a deck for signoff: {line.strip()}")

        def typical(match):
            name = match.group(1)
            if name not in values:
                raise ValueError(f"{template}: CACE{{{name}}} has no typical value in the datasheet")
            return values[name]

        line = NAME.sub(typical, line)
        if "CACE{" in line or "CACE[" in line:
            raise ValueError(f"{template}: a CACE placeholder is left in a deck for signoff: {line.strip()}")
        lines.append(line)

        # CACE reads data files without a header, tersize.measure by the column names
        if line.strip().lower() == "set wr_singlescale":
            lines.append("set wr_vecnames")
    return "\n".join(lines) + "\n"


# Corner files

def corner_text(name: str, design: str) -> str:
    """The .lib line, temperature and supply of a corner name such as ss_m40C_1v08."""
    process, temperature, vdd = corner_values(name)
    library = pdk.library()
    section = re.compile(rf"^\s*\.lib\s+{process}\s*$", re.I | re.M)
    if not section.search(library.read_text()):
        raise DatasheetError(f"corner {name}: the kit's combined library {library} has no section {process}")
    return (f"* corner {name} of {design}, written by tersize build\n"
            f".lib {library} {process}\n"
            f".temp {temperature}\n"
            f".param vdd={vdd:g}\n")


def build_corners(design: Path, build_dir: Path) -> list[Path]:
    """One file for each corner that a parameter of the datasheet runs at, in build_dir/corners."""
    design, build_dir = Path(design), Path(build_dir)
    datasheet = load(design / "cace" / f"{design.name}.yaml")
    names = []
    for runs in corners(datasheet).values():
        names += runs.corners or ()
    if not names:
        raise DatasheetError(f"{design.name}: no parameter of the datasheet runs at a corner")

    folder = build_dir / "corners"
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in dict.fromkeys(names):
        path = folder / f"{name}.spice"
        path.write_text(corner_text(name, design.name))
        paths.append(path)
    return paths


# Decks for signoff

def build_benches(design: Path, build_dir: Path) -> list[Path]:
    """Netlists every template and writes its deck to build_dir/bench."""
    design, build_dir = Path(design), Path(build_dir)
    templates = sorted((design / "cace" / "templates").glob("*.sch"))
    if not templates:
        raise FileNotFoundError(f"no testbench templates in {design / 'cace' / 'templates'}")
    values = typical_values(design / "cace" / f"{design.name}.yaml")
    home = xschem_home(build_dir)
    bench_dir = build_dir / "bench"
    scratch = build_dir / "bench" / "xschem"
    build_corners(design, build_dir)

    decks = []
    for template in templates:
        raw = scratch / f"{template.stem}.spice"
        text = run_xschem(template, raw, [build_dir / "xschem"], home, subckt=False)
        deck = plain_deck(text, values | builtin_values(template.name), template.as_posix())
        path = bench_dir / f"{template.stem}.spice"
        path.write_text(f"* {template.stem} testbench of {design.name}, written by tersize build from {template.as_posix()}\n{deck}")
        decks.append(path)
    return decks

"""Plain ngspice decks for signoff from the CACE testbench templates."""

import re
from pathlib import Path

from tersize.datasheet import load, typical_conditions
from tersize.xschem import run_xschem, xschem_home

PLACEHOLDER = re.compile(r"CACE\{([^}]*)\}")
EXPRESSION = re.compile(r"CACE\[([^\]]*)\]")

# signoff supplies models, temperature, supply, seed and the cells under test itself
DROPPED = re.compile(r"^\s*(\.lib\s|\.temp\s|\.param\s+vdd\s*=|\.option\s+seed|\.include\s+CACE\{DUT_path\})",
                     re.I)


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

        lines.append(PLACEHOLDER.sub(typical, line))

        # CACE reads data files without a header, tersize.measure by the column names
        if line.strip().lower() == "set wr_singlescale":
            lines.append("set wr_vecnames")
    return "\n".join(lines) + "\n"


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

    decks = []
    for template in templates:
        raw = scratch / f"{template.stem}.spice"
        text = run_xschem(template, raw, [build_dir / "xschem"], home, subckt=False)
        deck = plain_deck(text, values | builtin_values(template.name), template.as_posix())
        path = bench_dir / f"{template.stem}.spice"
        path.write_text(f"* {template.stem} testbench of {design.name}, written by tersize build from {template.as_posix()}\n{deck}")
        decks.append(path)
    return decks

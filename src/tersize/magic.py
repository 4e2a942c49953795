"""Magic in batch, the Tcl scripts that run it, and the reading of the GDS files it writes."""

import os
import platform
import shutil
import subprocess
from importlib import resources
from pathlib import Path

from tersize.pdk import magicrc

MAGIC_TIMEOUT = 300


class LayoutError(RuntimeError):
    pass


def generator_tcl(name: str = "tersize.tcl") -> Path:
    path = Path(str(resources.files("tersize") / "tcl" / name))
    if not path.is_file():
        raise LayoutError(f"the generator {path} is missing from the package")
    return path


def tcl_word(value) -> str:
    text = str(value)
    if not text or any(char in text for char in ' \t\n{}[]$"\\;'):
        raise LayoutError(f"{text!r} cannot stand as a plain Tcl word")
    return text


def wrapped(name: str, work: Path, body: list[str]) -> str:
    lines = [
        f"# written by tersize build: Magic script of {name}",
        "if {[catch {",
        f"    source {tcl_word(generator_tcl())}",
        f"    tersize::begin {tcl_word(name)} {tcl_word(work.resolve())}",
        *body,
        "} message]} {",
        '    puts stderr "tersize: error: $message"',
        "    puts stderr $::errorInfo",
        "    exit 1",
        "}",
        "exit 0",
    ]
    return "\n".join(lines) + "\n"


def run_magic(script: Path, work: Path, log: Path, repeatable: bool = False):
    """Magic in batch on script, in work.

    Magic keeps some of its tables in the order of their memory addresses, so a repeatable run
    turns address randomisation off (setarch -R) and gives Magic a small environment of its own.
    The caller must also keep the length of every path the same from run to run, because a
    longer path moves the later allocations."""
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script.resolve())]
    environment = None
    if repeatable:
        magic = shutil.which("magic")
        if magic is None:
            raise LayoutError("magic is not on PATH")
        if shutil.which("setarch") is None:
            raise LayoutError("setarch is not on PATH, and a repeatable Magic run needs it")
        command = ["setarch", platform.machine(), "-R", magic] + command[1:]
        environment = {"PATH": f"{Path(magic).parent}:/usr/bin:/bin", "HOME": str(work)}
        environment |= {name: os.environ[name] for name in ("PDK_ROOT", "PDK") if name in os.environ}
    try:
        result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=MAGIC_TIMEOUT, env=environment)
    except FileNotFoundError as error:
        raise LayoutError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise LayoutError(f"magic took more than {MAGIC_TIMEOUT} s on {script}") from error
    text = f"{result.stdout}\n{result.stderr}"
    log.write_text(text)
    if result.returncode != 0:
        raise LayoutError(f"magic exited with {result.returncode} on {script}, see {log}")
    return text


def read_top(gds_path: Path, cell: str | None):
    """The layout and its cell named cell, or its single top cell when cell is None."""
    import klayout.db as db

    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise LayoutError(f"no layout {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {gds_path}: {error}") from error
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(top.name for top in tops) or "none"
            raise LayoutError(f"{gds_path} has {len(tops)} top cells ({names}), give one with --cell")
        return layout, tops[0]
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{gds_path} has no cell {cell}")
    return layout, top

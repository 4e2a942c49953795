"""Reading SPICE netlists and running ngspice."""

import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from tersize import pdk

# a word may hold quoted or braced expressions with spaces, as in ad='W/nf * 0.29'
WORD = re.compile(r"""(?:[^\s'"{]+|'[^']*'|"[^"]*"|\{[^}]*\})+""")
INLINE_COMMENT = re.compile(r";|(?:^|(?<=[\s,]))\$")


@dataclass
class Instance:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: dict[str, Instance] = field(default_factory=dict)


def logical_lines(text: str) -> list[str]:
    """Lines with + continuations joined and comments removed.

    Inline comments are cut where ngspice cuts them outside .control, at ; and at a $ that
    follows a blank or a comma. Control blocks get the same treatment, so a $ there is lost.
    A continuation with no line before it is an error."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = INLINE_COMMENT.split(raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            rest = line[1:].strip()
            if rest:
                lines[-1] += " " + rest
        else:
            lines.append(line)
    return lines


def split_words(line: str) -> list[str]:
    words = WORD.findall(line)
    if "".join("".join(words).split()) != "".join(line.split()):
        raise ValueError(f"unbalanced quote or brace: {line!r}")
    return words


def parse_instance(line: str) -> Instance:
    words = split_words(line)
    positional = [word for word in words[1:] if "=" not in word]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    if len(positional) < 2:
        raise ValueError(f"instance without nodes and model: {line!r}")
    return Instance(words[0], positional[:-1], positional[-1], params)


def read_subckts(text: str) -> dict[str, Subckt]:
    """Every .subckt of a netlist, keyed by name; X lines only."""
    cells: dict[str, Subckt] = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {words[1]} inside .subckt {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            cells[current.name] = current
            current = None
        elif current is not None and keyword.startswith("x"):
            instance = parse_instance(line)
            if instance.name in current.instances:
                raise ValueError(f"{instance.name} appears twice in {current.name}")
            current.instances[instance.name] = instance
    if current is not None:
        raise ValueError(f".subckt {current.name} has no .ends")
    return cells


class SpiceError(RuntimeError):
    pass


# Kit models

def model_lines(process: str, mismatch: bool = False) -> list[str]:
    """The .param and .include lines of one section of the kit's combined library, with absolute paths."""
    library = pdk.library()
    section = f"{process}_mm" if mismatch else process

    try:
        found = logical_lines(library.read_text())
    except ValueError as error:
        raise SpiceError(f"{library}: {error}") from None

    lines = None
    for line in found:
        words = line.split()
        keyword = words[0].lower()
        if lines is None:
            if keyword == ".lib" and len(words) == 2 and words[1] == section:
                lines = []
            continue
        if keyword == ".endl":
            break
        if keyword == ".param":
            lines.append(line)
        elif keyword == ".include" and len(words) == 2:
            path = Path(os.path.normpath(library.parent / words[1].strip("'\"")))
            if not path.is_file():
                raise SpiceError(f"section {section} of {library} includes {path}, which is missing")
            lines.append(f".include {path}")
        else:
            raise SpiceError(f"section {section} of {library} holds a line tersize can't pass on: {line!r}")
    else:
        if lines is None:
            raise SpiceError(f"the kit's combined library {library} has no section {section!r}")
        raise SpiceError(f"section {section} of {library} has no .endl")
    if not any(line.lower().startswith(".include") for line in lines):
        raise SpiceError(f"section {section} of {library} includes no model files")
    return lines


# The program

def ngspice() -> str:
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH, so no simulation can run")
    return program


def ngspice_version() -> str:
    """What ngspice -v prints, which names the version and its build options."""
    program = ngspice()
    try:
        result = subprocess.run([program, "-v"], capture_output=True, text=True, timeout=60,
                                stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise SpiceError("ngspice -v gave no answer within 60 s") from None
    text = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or "ngspice" not in text.lower():
        raise SpiceError(f"ngspice -v failed (exit status {result.returncode}): {text[-300:]}")
    return text


# Runs

# the kit's own ngspice settings, plus one thread and no reference-value chatter
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set norefvalue
"""

ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|error:|could not find a valid modelname|no such vector"
    r"|not available or has zero length|timestep too small|singular matrix|simulation\(s\) aborted"
    r"|interrupted due to error|no such command|dc solution failed|gmin stepping failed"
    r"|source stepping failed|not a valid .* line|unknown (sub)?circuit|unknown model"
    r"|unknown parameter|unrecognized parameter|can't find|cannot open"
    # the last fallback of an operating point, which can settle on a wrong state
    r"|transient op started",
    re.IGNORECASE,
)


def error_lines(output: str) -> list[str]:
    return [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]


def failure(folder: Path, reason: str, output: str = "") -> SpiceError:
    errors = error_lines(output)
    detail = "\n".join(errors[:10]) if errors else "\n".join(output.strip().splitlines()[-10:])
    return SpiceError(f"ngspice in {folder}: {reason}" + (f"\n{detail}" if detail else ""))


def _run(deck: str, folder: Path, timeout: float, stop: threading.Event | None) -> str:
    folder = Path(folder)
    program = ngspice()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    process = subprocess.Popen([program, "-b", "deck.spice"], cwd=folder, env=environment,
                               stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    deadline = time.monotonic() + timeout
    while True:
        try:
            raw, _ = process.communicate(timeout=0.2)
            break
        except subprocess.TimeoutExpired:
            stopped = stop is not None and stop.is_set()
            if stopped or time.monotonic() > deadline:
                process.kill()
                raw, _ = process.communicate()
                output = raw.decode(errors="replace")
                (folder / "deck.log").write_text(output)
                if stopped:
                    raise failure(folder, "stopped because another run failed") from None
                raise failure(folder, f"no result after {timeout:g} s", output) from None

    output = raw.decode(errors="replace")
    (folder / "deck.log").write_text(output)
    if process.returncode != 0:
        raise failure(folder, f"exit status {process.returncode}", output)
    if error_lines(output):
        raise failure(folder, "the output reports an error", output)
    return output


def run_deck(deck: str, folder: Path, timeout: float = 900) -> str:
    """Runs deck as folder/deck.spice with one thread and returns what ngspice printed."""
    return _run(deck, folder, timeout, None)


def run_decks(jobs: list[tuple[str, Path]], workers: int, timeout: float = 900) -> list[str]:
    """Runs (deck, folder) jobs side by side and returns their outputs in job order."""
    if workers < 1:
        raise ValueError(f"workers must be at least 1, not {workers}")
    folders = [Path(folder).resolve() for _, folder in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("two jobs share a run folder")
    if not jobs:
        return []

    # the first failure stops the running decks and cancels the rest
    stop = threading.Event()
    first: list[BaseException] = []
    lock = threading.Lock()

    def job(deck, folder):
        try:
            return _run(deck, folder, timeout, stop)
        except BaseException as error:
            with lock:
                if not stop.is_set():
                    first.append(error)
                    stop.set()
            raise

    with ThreadPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        futures = [pool.submit(job, deck, folder) for deck, folder in jobs]
        try:
            wait(futures, return_when=FIRST_EXCEPTION)
        except BaseException:
            stop.set()
            raise
        finally:
            if stop.is_set():
                for future in futures:
                    future.cancel()
        wait(futures)
    if first:
        error = first[0]
        if isinstance(error, SpiceError):
            raise error
        raise SpiceError(f"a run failed: {error}") from error
    return [future.result() for future in futures]

"""The sizing stages of a design, run in order, each output kept under a hash of its inputs."""

import dataclasses
import functools
import hashlib
import json
import os
import re
import shutil
import time
from pathlib import Path

import tersize
from tersize import datasheet, pdk
from tersize.settings import SettingsError, load_settings
from tersize.spice import logical_lines, model_lines, ngspice_version

STAGES = ("tables", "unitcell")
TABLE_DEVICES = ("nfet_01v8_lvt", "nfet_03v3_nvt")
CORNER_PARAMETER = "full_scale"
STAGE_FILE = "stage.json"
STAGE_NAME = re.compile(r"^[a-z][a-z0-9_]*$")
UNITCELL_OUTPUTS = ("sizing.json", "report.md")


class FlowError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class File:
    """An input that enters a stage key by its content."""
    path: Path


@dataclasses.dataclass(frozen=True)
class Outcome:
    folder: Path
    reused: bool
    seconds: float
    key: str


@dataclasses.dataclass(frozen=True)
class Design:
    """A design as its sizing stages take it: its name, its tool settings and its typical and plotted corners."""
    name: str
    settings: object
    typical: str
    typical_process: str
    typical_temperature: int
    plot_corners: tuple[tuple[str, int], ...]


# Keys

def file_digest(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"stage input {path} is missing")
    digest = hashlib.sha256()
    with path.open("rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def canonical(value):
    """Inputs as plain JSON values: Paths as text, files by content, dataclasses by their fields."""
    if isinstance(value, File):
        return {"file": Path(value.path).name, "sha256": file_digest(value.path)}
    if dataclasses.is_dataclass(value) and not isinstance(value, type):
        return {field.name: canonical(getattr(value, field.name)) for field in dataclasses.fields(value)}
    if isinstance(value, dict):
        if not all(isinstance(key, str) for key in value):
            raise FlowError(f"stage inputs have a key that is not text: {list(value)!r}")
        return {key: canonical(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [canonical(item) for item in value]
    if isinstance(value, Path):
        return str(value)
    if value is None or isinstance(value, (str, bool, int, float)):
        return value
    raise FlowError(f"stage inputs hold a {type(value).__name__}, which has no canonical form")


@functools.cache
def package_hash() -> str:
    """Hash of tersize's own source, so that a code change between releases is a new tool version."""
    root = Path(tersize.__file__).parent
    digest = hashlib.sha256()
    for path in sorted(root.rglob("*")):
        if path.suffix in (".py", ".tcl") and path.is_file():
            digest.update(path.relative_to(root).as_posix().encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def canonical_text(name, inputs):
    document = {"stage": name, "version": tersize.__version__, "source": package_hash(),
                "inputs": canonical(inputs)}
    try:
        return json.dumps(document, sort_keys=True, separators=(",", ":"), ensure_ascii=True, allow_nan=False)
    except ValueError as error:
        raise FlowError(f"stage {name}: inputs hold a value JSON can't carry ({error})") from None


def stage_key(name: str, inputs) -> str:
    return hashlib.sha256(canonical_text(name, inputs).encode()).hexdigest()


# Stage folders

def complete(folder, key):
    try:
        record = json.loads((Path(folder) / STAGE_FILE).read_text())
    except (OSError, ValueError):
        return False
    return isinstance(record, dict) and record.get("key") == key


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def remove_stale_partials(root, name):
    """Partial folders of this stage whose process is gone. Live ones belong to another run and are left."""
    for folder in root.glob(f".{name}-*.partial-*"):
        pid = folder.name.rpartition("-")[2]
        if not pid.isdigit() or not alive(int(pid)):
            shutil.rmtree(folder, ignore_errors=True)


def run(name, inputs, work, root):
    if not STAGE_NAME.match(name):
        raise FlowError(f"stage name {name!r} is not lower-case letters, digits and underscores")
    text = canonical_text(name, inputs)
    key = hashlib.sha256(text.encode()).hexdigest()
    root = Path(root)
    final = root / f"{name}-{key[:16]}"
    if complete(final, key):
        return Outcome(final, True, 0.0, key)

    root.mkdir(parents=True, exist_ok=True)
    remove_stale_partials(root, name)
    temporary = root / f".{name}-{key[:16]}.partial-{os.getpid()}"
    shutil.rmtree(temporary, ignore_errors=True)
    start = time.monotonic()
    try:
        temporary.mkdir()
        work(temporary)
        seconds = time.monotonic() - start
        record = {"stage": name, "key": key, "version": tersize.__version__, "seconds": round(seconds, 3),
                  "inputs": json.loads(text)["inputs"]}
        (temporary / STAGE_FILE).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
        if complete(final, key):
            # Another run finished the same stage meanwhile, and its output is as good as ours
            shutil.rmtree(temporary)
        else:
            if final.exists():
                shutil.rmtree(final)
            os.rename(temporary, final)
    except BaseException:
        shutil.rmtree(temporary, ignore_errors=True)
        raise
    return Outcome(final, False, seconds, key)


def run_stage(name: str, inputs, work, root: Path) -> Path:
    """The output folder root/NAME-KEY16 of a stage, reused while its stage.json holds the same key.

    A new output is built in a partial folder and renamed once work() has returned and stage.json
    is written, so a stage killed halfway leaves nothing that a later run takes as complete."""
    return run(name, inputs, work, root).folder


# Inputs from the kit and the tools

def included_files(lines, base):
    """The files that .include lines name, and the files those include in turn."""
    found = []

    def follow(text, folder):
        try:
            directives = [line.split(maxsplit=1) for line in logical_lines(text)]
        except ValueError as error:
            raise FlowError(f"the kit's models can't be read: {error}") from None
        for words in directives:
            if words[0].lower() != ".include" or len(words) < 2:
                continue
            path = Path(words[1].strip().strip("\"'"))
            path = (path if path.is_absolute() else folder / path).resolve()
            if path in found:
                continue
            if not path.is_file():
                raise FlowError(f"the kit's models include {path}, which is missing")
            found.append(path)
            follow(path.read_text(errors="replace"), path.parent)

    follow("\n".join(lines), Path(base))
    return found


def model_inputs(process):
    lines = model_lines(process)
    files = included_files(lines, pdk.combined())
    if not files:
        raise FlowError(f"the model lines of {process} include no file")
    return {"lines": lines, "files": [File(path) for path in files]}


def default_workers():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def copy_into(source, folder):
    """Replace folder/NAME by source in one step, so a committed file is never left half written."""
    target = Path(folder) / Path(source).name
    partial = target.with_name(f".{target.name}.partial-{os.getpid()}")
    shutil.copyfile(source, partial)
    os.replace(partial, target)
    return target


# Corners of the datasheet

def typical_corner(sheet):
    """The corner of the datasheet's typical conditions, such as tt_27C_1v20."""
    values = []
    for condition in ("corner", "temperature", "vdd"):
        typical = sheet["default_conditions"].get(condition, {}).get("typical")
        if typical is None:
            raise FlowError(f"the datasheet gives no typical {condition}")
        values.append(typical)
    return datasheet.corner_name(*values)


def plot_corners(sheet, runs):
    """Process and temperature of every corner that a stretch row runs at.

    These are the typical corner and the two process extremes, which the plots of the stages show."""
    limits = datasheet.limits(sheet)
    names = [corner for name, limit in limits.items() if limit.stretch and runs[name].corners
             for corner in runs[name].corners]
    found = tuple(dict.fromkeys(datasheet.corner_values(corner)[:2] for corner in names))
    if not found:
        raise FlowError("no stretch row of the datasheet runs at a corner, so the plots have no corners")
    return found


# The stages

def size(design: Path, until: str = "unitcell", out: Path = Path("build"), workers: int | None = None) -> dict:
    """Run the stages of a design up to until. Stage name -> Outcome(folder, reused, seconds, key)."""
    if until not in STAGES:
        raise FlowError(f"unknown stage {until!r}; the stages are {', '.join(STAGES)}")
    if workers is None:
        workers = default_workers()
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise FlowError(f"workers (--jobs) is {workers!r}, not a positive whole number")
    design = Path(design)
    name = design.name

    settings = load_settings(design / "tersize.toml")
    sheet = datasheet.load(design / "cace" / f"{name}.yaml")
    runs = datasheet.corners(sheet)
    if CORNER_PARAMETER not in runs or not runs[CORNER_PARAMETER].corners:
        raise FlowError(f"the datasheet of {name} has no parameter {CORNER_PARAMETER} with corners")
    corners = list(runs[CORNER_PARAMETER].corners)
    missing = [device for device in TABLE_DEVICES if device not in settings.tables.lengths]
    if missing:
        raise FlowError(f"{settings.path}: [tables.lengths] gives no lengths for {', '.join(missing)}")

    root = Path(out) / name / "stages"
    outcomes = {}

    def stage(stage_name, inputs, work):
        try:
            outcome = run(stage_name, inputs, work, root)
        except (FlowError, datasheet.DatasheetError, SettingsError, pdk.PdkError):
            raise
        except Exception as error:
            raise FlowError(f"stage {stage_name} failed: {type(error).__name__}: {error}") from error
        if outcome.reused:
            print(f"{stage_name}: reused {outcome.folder}", flush=True)
        else:
            print(f"{stage_name}: built in {outcome.seconds:.0f} s", flush=True)
        outcomes[stage_name] = outcome
        return outcome

    def models(processes):
        try:
            return {process: model_inputs(process) for process in processes}
        except (FlowError, pdk.PdkError):
            raise
        except Exception as error:
            raise FlowError(f"the kit's model files can't be listed: {type(error).__name__}: {error}") from error

    # gm/ID tables
    tables = settings.tables

    def build_tables(folder):
        from tersize.tables import build_tables

        # one set of tables at each width, because narrow devices fall into other model bins
        for width in tables.widths:
            (folder / f"w{width:g}").mkdir(parents=True, exist_ok=True)
            for device in TABLE_DEVICES:
                build_tables(device, tables.lengths[device], width, tables.vgs, tables.vds, tables.vsb,
                             tables.processes, tables.temperatures, out=folder / f"w{width:g}", workers=workers)

    table_inputs = {"tables": tables, "models": models(tables.processes), "ngspice": ngspice_version()}
    table_stage = stage("tables", table_inputs, build_tables)
    if until == "tables":
        return outcomes

    # Unit cell
    processes = list(dict.fromkeys(corner.split("_")[0] for corner in corners))
    typical = typical_corner(sheet)
    process, temperature, _ = datasheet.corner_values(typical)
    described = Design(name, settings, typical, process, temperature, plot_corners(sheet, runs))

    def size_unit(folder):
        from tersize.unitcell import run as run_unitcell

        run_unitcell(described, corners, table_stage.folder, folder, workers)
        missing = [output for output in UNITCELL_OUTPUTS if not (folder / output).is_file()]
        if missing:
            raise FlowError(f"the unit-cell stage wrote no {', '.join(missing)} in {folder}")

    unit_inputs = {"tables": table_stage.key, "dac": settings.dac,
                   "unitcell": settings.unitcell, "devices": settings.devices, "corners": corners,
                   "design": name, "typical": typical, "plot_corners": described.plot_corners,
                   "models": models(processes)}
    unit_stage = stage("unitcell", unit_inputs, size_unit)
    for output in UNITCELL_OUTPUTS:
        copy_into(unit_stage.folder / output, design)
    for image in sorted(unit_stage.folder.glob("*.svg")):
        copy_into(image, design)
    return outcomes

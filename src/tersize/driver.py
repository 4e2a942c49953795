"""Runs the parameters of a CACE datasheet by CACE 2.13, or by our own batch driver when CACE cannot start."""

import csv
import importlib.util
import logging
import math
import os
import re
import shutil
import statistics
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from tersize import pdk, spice
from tersize.conditions import (EXPRESSION, NAME, SLICE, condition_sets, condition_table, convert, hold_conditions,
                                numeric, template_names)
from tersize.datasheet import load, tool_of
from tersize.xschem import run_xschem, xschem_home

TIMEOUT = 900
RUN_FOLDERS = {"templates": "cace/templates", "scripts": "cace/scripts", "runs": "runs"}
PLACEHOLDER = re.compile(f"{EXPRESSION.pattern}|{NAME.pattern}")
BOUNDS = {"minimum": (True, "minimum", "above"), "typical": (False, "median", "exact"),
          "maximum": (True, "maximum", "below")}
CALCULATIONS = {"minimum": min, "maximum": max, "median": statistics.median, "average": statistics.mean}


class DriverError(RuntimeError):
    pass


class CannotStart(DriverError):
    """CACE cannot be imported, or its reader refuses the datasheet or the kit."""


@dataclass(frozen=True)
class Row:
    parameter: str
    result: str
    bound: str
    limit: float | None
    value: float
    unit: str
    gating: bool
    passed: bool


# Templates

def render(netlist, values):
    """Fills CACE{name} and CACE[expression] in a netlist by jinja2, with the text that CACE would write."""
    from jinja2 import StrictUndefined
    from jinja2.sandbox import SandboxedEnvironment

    def text(name):
        if SLICE.match(name) or "=" in name or "|" in name:
            raise DriverError(f"CACE{{{name}}}: bit slices, defaults and sweeps are not read by the own driver")
        if values.get(name) is None:
            raise DriverError(f"CACE{{{name}}} has no value")
        return values[name]

    # the netlist between placeholders goes into raw blocks, so that jinja2 leaves its braces alone
    def raw(piece):
        if "endraw" in piece:
            raise DriverError("the netlist holds the word endraw, which jinja2 would read as a tag")
        return "{% raw %}" + piece + "{% endraw %}" if piece else ""

    source, position = [], 0
    for match in PLACEHOLDER.finditer(netlist):
        source.append(raw(netlist[position:match.start()]))
        expression, name = match.groups()
        if name is not None:
            source.append(f"{{{{ text({name!r}) }}}}")
        elif re.fullmatch(r"\s*[+-]?\d+\s*", expression):
            source.append(raw(match.group(0)))
        else:
            # CACE writes the values into the expression as text before it evaluates it
            inner = NAME.sub(lambda found: f"number(text({found.group(1)!r}))", expression)
            source.append(f"{{{{ ({inner}) }}}}")
        position = match.end()
    source.append(raw(netlist[position:]))

    environment = SandboxedEnvironment(undefined=StrictUndefined, keep_trailing_newline=True)
    environment.globals.update({name: getattr(math, name) for name in dir(math) if not name.startswith("_")})
    environment.globals.update(text=text, number=numeric)
    try:
        return environment.from_string("".join(source)).render()
    except DriverError:
        raise
    except Exception as error:
        raise DriverError(f"a CACE placeholder cannot be filled: {type(error).__name__}: {error}") from None


# Data files and the postprocess script

def read_data(path, variables):
    """The named columns of one data file, read as CACE reads them, except that every row must be whole."""
    if not path.is_file():
        raise DriverError(f"no data file {path}: the simulation wrote none")
    named = {index: variable for index, variable in enumerate(variables) if variable is not None}
    found = {variable: [] for variable in named.values()}
    with path.open(newline="") as handle:
        for line, row in enumerate(csv.reader(handle, delimiter=" ", skipinitialspace=True), start=1):
            fields = {index: entry for index, entry in enumerate(row) if entry != ""}
            if not fields:
                continue
            if max(fields) >= len(variables) or not named.keys() <= fields.keys():
                raise DriverError(f"{path}, line {line}: {len(fields)} columns for the variables {variables}")
            for index, variable in named.items():
                try:
                    found[variable].append(float(fields[index]))
                except ValueError:
                    raise DriverError(f"{path}, line {line}: {fields[index]!r} is not a number") from None
    if not any(found.values()):
        raise DriverError(f"{path} holds no data")
    return found


def postprocess(script, collated, conditions, names):
    spec = importlib.util.spec_from_file_location("user_script", script)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
        values = module.postprocess(collated, conditions)
    except Exception as error:
        raise DriverError(f"{script}: {type(error).__name__}: {error}") from None
    missing = [name for name in names if name is not None and name not in values]
    if missing:
        raise DriverError(f"{script} gives no {', '.join(missing)}")
    return values


# Own driver

def simulator():
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    class OneThread(NGspiceSimulator):
        # the kit's spinit selects ngbehavior=hsa, as under CACE, so spicelib must not add a mode of its own
        spice_exe = [shutil.which("env") or "/usr/bin/env", "OMP_NUM_THREADS=1", spice.ngspice()]
        _compatibility_mode = None

    return OneThread


def kit_spiceinit():
    """The spinit that CACE copies into each run folder, with one thread a run."""
    folder = pdk.folder("libs.tech", "ngspice")
    for name in ("spiceinit", ".spiceinit", "spinit"):
        if (folder / name).is_file():
            return (folder / name).read_text().rstrip("\n") + "\nset num_threads=1\n"
    raise DriverError(f"the kit has no spiceinit in {folder}")


def simulate(deck, timeout):
    try:
        status = simulator().run(deck, timeout=timeout, cwd=deck.parent, exe_log=True)
    except subprocess.TimeoutExpired:
        raise DriverError(f"ngspice in {deck.parent}: no result after {timeout:g} s") from None
    logs = (deck.with_suffix(".exe.log"), deck.with_suffix(".log"))
    errors = spice.error_lines("\n".join(log.read_text(errors="replace") for log in logs if log.is_file()))
    if status != 0 or errors:
        reason = f"exit status {status}" if status else "the output reports an error"
        raise DriverError(f"ngspice in {deck.parent}: {reason}" + "".join(f"\n{line}" for line in errors[:10]))


def folders_of(path, datasheet):
    """The root of the design and its templates, scripts and runs folders, as CACE finds them."""
    root = Path(os.path.normpath(Path(path).resolve().parent / datasheet["paths"].get("root", ".")))
    return root, {key: Path(os.path.normpath(root / datasheet["paths"].get(key, default)))
                  for key, default in RUN_FOLDERS.items()}


def run_own(path, datasheet, names, jobs, timeout=TIMEOUT):
    root, folders = folders_of(path, datasheet)
    if datasheet["PDK"] != pdk.kit().name:
        raise DriverError(f"the datasheet is for {datasheet['PDK']}, and this machine has {pdk.kit().name}")
    folders["runs"].mkdir(parents=True, exist_ok=True)
    run_folder = Path(tempfile.mkdtemp(prefix=time.strftime("OWN_%Y-%m-%d_%H-%M-%S_"), dir=folders["runs"]))
    home = xschem_home(run_folder)
    schematics = Path(os.path.normpath(root / datasheet["paths"]["schematic"]))
    dut = run_folder / "netlist" / f"{datasheet['name']}.spice"
    try:
        run_xschem(schematics / f"{datasheet['name']}.sch", dut, [schematics], home, subckt=True)
    except (RuntimeError, FileNotFoundError) as error:
        raise DriverError(f"the design cannot be netlisted: {error}") from None

    reserved = {"root": str(root), "templates": str(folders["templates"]), "DUT_name": datasheet["name"],
                "netlist_source": "schematic", "jobs": "1", "DUT_path": str(dut), "include_DUT": str(dut),
                "PDK_ROOT": str(pdk.root()), "PDK": pdk.name()}
    return {name: own_parameter(datasheet, name, folders, schematics, run_folder / "parameters" / name, home,
                                reserved, jobs, timeout) for name in names}


def own_parameter(datasheet, name, folders, schematics, folder, home, reserved, jobs, timeout):
    parameter = datasheet["parameters"][name]
    tool, settings = tool_of(parameter)
    template = folders["templates"] / str(settings.get("template"))
    if tool != "ngspice" or template.suffix != ".sch":
        raise DriverError(f"parameter {name}: the own driver runs ngspice on xschem templates only, not {tool}")
    symbol = schematics / f"{datasheet['name']}.sym"
    for needed in (template, symbol):
        if not needed.is_file():
            raise DriverError(f"parameter {name}: no file {needed}")

    # the cell under test comes in by its .include, so its symbol is made a primitive, as CACE does
    scratch = folder / "netlist"
    scratch.mkdir(parents=True)
    shutil.copyfile(template, scratch / template.name)
    (scratch / symbol.name).write_text(symbol.read_text().replace("type=subcircuit", "type=primitive"))
    try:
        netlist = run_xschem(scratch / template.name, scratch / f"{template.stem}.spice",
                             [scratch, folders["templates"]], home, subckt=False)
    except (RuntimeError, FileNotFoundError) as error:
        raise DriverError(f"parameter {name}: {error}") from None

    table = condition_table(datasheet, parameter, template_names(template.read_text()))
    if "random" in table:
        raise DriverError(f"parameter {name}: CACE{{random}} takes the clock time, which gives no fixed seed")
    collate = SLICE.sub(r"\1", settings["collate"]) if settings.get("collate") else None
    if collate and collate not in table:
        raise DriverError(f"parameter {name}: the template has no condition {collate} to collate")
    collated_values = table.pop(collate)[0] if collate else [None]
    sets = condition_sets(table)
    if not collated_values:
        raise DriverError(f"parameter {name}: {collate} has no values")

    # one folder a run, with the deck and the kit's spinit, as CACE lays them out
    spiceinit, runs = kit_spiceinit(), []
    for index, conditions in enumerate(sets):
        for inner, value in enumerate(collated_values):
            run = folder / f"run_{index}" / (f"run_{inner}" if collate else "")
            run.mkdir(parents=True, exist_ok=True)
            values = {**conditions, **{key: text for key, text in reserved.items() if key in conditions},
                      "filename": template.stem, "simpath": str(run), "N": str(index)}
            if collate:
                values[collate] = str(value)
            (run / ".spiceinit").write_text(spiceinit)
            (run / f"{template.stem}.spice").write_text(render(netlist, values))
            runs.append((index, run / f"{template.stem}.spice"))

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(runs)))) as pool:
        for future in [pool.submit(simulate, deck, timeout) for _, deck in runs]:
            future.result()

    # collation and the postprocess script, one condition set at a time
    variables = list(settings.get("variables") or [])
    script_variables = list(settings.get("script_variables") or [])
    results = {variable: [] for variable in variables + script_variables if variable is not None}
    suffix = settings.get("suffix", ".data")
    for index, conditions in enumerate(sets):
        collated = {variable: [] for variable in variables if variable is not None}
        for deck in [deck for number, deck in runs if number == index]:
            for variable, found in read_data(deck.parent / f"{template.stem}_{index}{suffix}", variables).items():
                collated[variable] += found
        for variable in collated:
            results[variable] += collated[variable]
        if settings.get("script"):
            script = folders["scripts"] / settings["script"]
            if not script.is_file():
                raise DriverError(f"parameter {name}: no postprocess script {script}")
            given = {**conditions, **{key: text for key, text in reserved.items() if key in conditions}}
            found = postprocess(script, collated, given | ({collate: collated_values} if collate else {}),
                                script_variables)
            for variable in [variable for variable in script_variables if variable is not None]:
                results[variable] += list(found[variable])
    return results


# CACE

def import_cace():
    try:
        import cace.parameter  # noqa: F401, registers the tools
        from cace.common.common import get_pdk_root
        from cace.parameter import ParameterManager
        from cace.parameter.parameter import ResultType
    except ImportError as error:
        raise CannotStart(f"CACE cannot be imported ({error})") from None
    return ParameterManager, ResultType, get_pdk_root


def run_cace(path, datasheet, names, fixed, jobs, timeout=TIMEOUT, say=print):
    """The values of the parameters by CACE 2.13, run in this process, and whether CACE passed each."""
    manager_class, result_type, get_pdk_root = import_cace()
    path = Path(path).resolve()

    # CACE netlists with the kit's xschemrc and simulates with its spinit, and runs on without either
    kit = Path(get_pdk_root() or "/nonexistent") / str(datasheet["PDK"])
    for part in (("xschem", "xschemrc"), ("ngspice",)):
        if not kit.joinpath("libs.tech", *part).exists():
            raise CannotStart(f"CACE refuses the kit: {kit.joinpath('libs.tech', *part)} is missing")

    records, handler = [], logging.Handler(logging.ERROR)
    handler.emit = lambda record: records.append(record.getMessage())
    logger = logging.getLogger("__cace__")
    logger.addHandler(handler)
    here, saved = os.getcwd(), {key: os.environ.get(key) for key in ("OMP_NUM_THREADS", "PDK", "CACE_ROOT", "HOME")}
    timer = None
    try:
        # CACE starts xschem with our HOME, and xschem can exit without a netlist where HOME has no .xschem
        os.environ["HOME"] = str(xschem_home(folders_of(path, datasheet)[1]["runs"]))
        os.environ["OMP_NUM_THREADS"] = "1"
        manager = manager_class(max_jobs=jobs)
        try:
            refused = manager.load_datasheet(str(path))
        except Exception as error:
            refused = records.append(f"{type(error).__name__}: {error}") or 1
        if refused:
            raise CannotStart(f"CACE's reader refuses {path}: " + ("; ".join(records) or "no reason given"))
        say("driver: cace")
        records.clear()
        for key, value in (("netlist_source", "schematic"), ("force", False), ("noplot", True), ("nosim", False),
                           ("sequential", False), ("parallel_parameters", 1)):
            manager.set_runtime_options(key, value)

        spiceinit = Path(manager.run_dir) / "spiceinit"
        spiceinit.write_text(kit_spiceinit())
        for name in names:
            if name not in manager.datasheet["parameters"]:
                raise DriverError(f"CACE reads no parameter {name} from the datasheet")
            hold_conditions(manager.datasheet, name, fixed)
            tool = manager.datasheet["parameters"][name]["tool"]
            if isinstance(tool, dict) and isinstance(tool.get("ngspice"), dict):
                tool["ngspice"]["spiceinit_path"] = str(spiceinit)
            manager.queue_parameter(name)

        if manager.run_parameters_async():
            raise DriverError("CACE could not netlist the design: " + "; ".join(records))
        expired = threading.Event()
        timer = threading.Timer(timeout, lambda: (expired.set(), manager.cancel_parameters()))
        timer.start()
        manager.join_parameters()
        if expired.is_set():
            raise DriverError(f"CACE gave no result within {timeout:g} s")
        verdicts, results, run_folder = manager.get_result_types(), manager.get_results(), Path(manager.run_dir)
    except DriverError:
        raise
    except Exception as error:
        raise DriverError(f"CACE stopped: {type(error).__name__}: {error}") from None
    finally:
        if timer:
            timer.cancel()
        logger.removeHandler(handler)
        os.chdir(here)
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value

    # CACE reads the data file of a run whose ngspice reported an error, so the logs are read here
    values, passed = {}, {}
    for name in names:
        folder = run_folder / "parameters" / name
        if verdicts.get(name) not in (result_type.SUCCESS, result_type.FAILURE):
            detail = "".join(f"\n{line}" for line in records[:10])
            raise DriverError(f"CACE ended parameter {name} with {verdicts.get(name)} (runs in {folder}){detail}")
        for log in sorted(folder.rglob("ngspice_std*.out")):
            errors = spice.error_lines(log.read_text(errors="replace"))
            if errors:
                raise DriverError(f"ngspice under CACE in {log.parent}:\n" + "\n".join(errors[:10]))
        values[name] = {result: list(found.values) for result, found in results[name].items()}
        passed[name] = verdicts[name] == result_type.SUCCESS
    return values, passed


# Limits

def judge(datasheet, name, results):
    """One row for each bound of each result, compared as CACE compares it."""
    parameter, rows = datasheet["parameters"][name], []
    for result, entry in parameter["spec"].items():
        values = results.get(result)
        if not values or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise DriverError(f"parameter {name}: {result} has no values, or values that are not finite numbers")
        unit = str(entry.get("unit", parameter.get("unit")) or "")
        for bound, (gating, calculation, sense) in BOUNDS.items():
            if bound not in entry:
                continue
            limit = entry[bound]
            calculation = limit.get("calculation", calculation)
            if calculation not in CALCULATIONS:
                raise DriverError(f"parameter {name}: unknown calculation {calculation}")
            value = CALCULATIONS[calculation](values)
            gating, sense = limit.get("fail", gating), limit.get("limit", sense)
            given = None if limit["value"] == "any" else numeric(str(limit["value"]))
            scaled = None if given is None else numeric(convert(unit, str(given)))
            passed = (scaled is None or not gating or sense == "above" and value >= scaled
                      or sense == "below" and value <= scaled or sense == "exact" and value == scaled)
            rows.append(Row(name, result, bound, given, value / numeric(convert(unit, "1.0")), unit,
                            bool(gating and scaled is not None), passed))
    return rows


def table(rows):
    lines = [("parameter", "result", "bound", "limit", "value", "unit", "status")]
    for row in rows:
        status = ("pass" if row.passed else "FAIL") if row.gating else "not gating"
        lines.append((row.parameter, row.result, row.bound, "any" if row.limit is None else f"{row.limit:g}",
                      f"{row.value:.6g}", row.unit, status))
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)


# Selection of the driver

def characterize(path, names=None, driver=None, fixed=None, jobs=1, timeout=TIMEOUT, say=print):
    """Rows of the named parameters (every one by default), and the driver that ran them.

    Only a CACE that cannot start hands the run to the own driver. Anything that fails once CACE has read the
    datasheet is an error, because the own driver could pass where CACE's simulation failed."""
    datasheet = load(path)
    names = list(names or datasheet["parameters"])
    for name in names:
        if name not in datasheet["parameters"]:
            raise DriverError(f"the datasheet has no parameter {name}")
        hold_conditions(datasheet, name, dict(fixed or {}))

    verdicts = None
    if driver == "own":
        say("driver: own, as asked")
        results = run_own(path, datasheet, names, jobs, timeout)
    else:
        try:
            results, verdicts = run_cace(path, datasheet, names, dict(fixed or {}), jobs, timeout, say)
        except CannotStart as reason:
            if driver == "cace":
                raise
            say(f"driver: own, because {reason}")
            results = run_own(path, datasheet, names, jobs, timeout)

    rows = []
    for name in names:
        found = judge(datasheet, name, results[name])
        if verdicts is not None and verdicts[name] != all(row.passed for row in found):
            raise DriverError(f"parameter {name}: CACE's verdict differs from the comparison with the limits")
        rows += found
    return rows, "own" if verdicts is None else "cace"

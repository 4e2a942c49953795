# Reruns a signoff bench run on shuffled orders of the core's netlist and prints each order's time and figures.

import argparse
import json
import os
import random
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CANONICAL = 0
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Largest spread across orders that still counts as the same answer, by the unit at the end of a
# figure's name. The impedance is a stretch figure in the thousands of MOhm, so 1 MOhm is far
# below anything that could move its verdict.
TOLERANCES = {"lsb": 0.01, "ns": 0.05, "pvs": 0.1, "mohm": 1.0}


def shuffled_cells(text, cell, seed):
    """cells.spice with the element lines of one subcircuit in the order of a seeded shuffle."""
    lines = text.splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise SystemExit(f"no subcircuit {cell} in cells.spice")
    end = next(i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends"))
    if seed == CANONICAL:
        return text

    # continuation lines stay with their element, comments stay on top
    notes, elements = [], []
    for line in lines[start + 1:end]:
        if line.startswith("+") and elements:
            elements[-1].append(line)
        elif not line.strip() or line.startswith("*"):
            notes.append(line)
        else:
            elements.append([line])
    random.Random(seed).shuffle(elements)

    body = notes + [line for element in elements for line in element]
    return "\n".join(lines[:start + 1] + body + lines[end:]) + "\n"


def replaced_options(text, options):
    """run.sp with every option line of its .control block dropped and the given ones put first."""
    if not options:
        return text
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
    end = next(i for i in range(start, len(lines)) if lines[i].strip().lower() == ".endc")
    control = [line for line in lines[start + 1:end] if not re.match(r"\s*option\s", line, re.I)]
    return "\n".join(lines[:start + 1] + [f"option {option}" for option in options] + control + lines[end:]) + "\n"


def run_order(run, folder, bench, cell, options, seed, limit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(replaced_options((run / "run.sp").read_text(), options))
    (folder / "cells.spice").write_text(shuffled_cells((run / "cells.spice").read_text(), cell, seed))
    for old in folder.glob("*.data"):
        old.unlink()

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run.parents[2] / "spice"), OMP_NUM_THREADS="1")
    result = {"seed": seed, "options": options, "figures": {}}
    began = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            code = None
    result["seconds"] = round(time.monotonic() - began, 1)

    # ngspice can exit 0 after an error in the control block, so its log is read too
    errors = [line for line in (folder / "run.log").read_text(errors="replace").splitlines()
              if re.match(r"\s*error", line, re.I)]
    if code is None:
        result["status"] = f"not finished in {limit} s"
        return result
    if code != 0 or errors:
        result["status"] = f"ngspice failed (exit {code}): {errors[0].strip() if errors else ''}"
        return result

    post = subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "tersize.measure", bench], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        result["status"] = f"post failed: {post.stderr.strip()}"
        return result
    for line in post.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            result["figures"][match[1]] = float(match[2])
    result["status"] = "finished"
    return result


def spreads(results):
    """Spread of each figure over the finished orders, with its tolerance where one is known."""
    finished = [result for result in results if result["status"] == "finished"]
    names = sorted({name for result in finished for name in result["figures"]})
    table = {}
    for name in names:
        values = [result["figures"][name] for result in finished if name in result["figures"]]
        tolerance = TOLERANCES.get(name.rsplit("_", 1)[-1])
        table[name] = (max(values) - min(values), tolerance)
    return table


def main():
    parser = argparse.ArgumentParser(description="Reruns a signoff bench run on shuffled orders of the core netlist.")
    parser.add_argument("run", type=Path, help="a run folder OUT/spec/BENCH/CORNER left by signoff sim")
    parser.add_argument("--cell", default="dac8_core")
    parser.add_argument("--seeds", type=int, nargs="*", default=[1, 2, 3, 4],
                        help="shuffle seeds, run after the canonical order")
    parser.add_argument("--option", action="append", default=[], dest="options",
                        help="an option line for the .control block in place of its own (repeat for more)")
    parser.add_argument("--label", default="as_built")
    parser.add_argument("--limit", type=float, default=600, help="seconds before a run is killed")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--work", type=Path, default=Path("/tmp/order_study"))
    parser.add_argument("--record", type=Path, help="a file to append one JSON line per order to")
    arguments = parser.parse_args()

    run = arguments.run.resolve()
    bench, corner = run.parent.name, run.name
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            raise SystemExit(f"{run} holds no {name}")
    if not shutil.which("ngspice"):
        raise SystemExit("no ngspice on PATH")

    seeds = [CANONICAL] + [seed for seed in arguments.seeds if seed != CANONICAL]
    base = arguments.work / bench / corner / arguments.label
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        jobs = [pool.submit(run_order, run, base / f"order_{seed}", bench, arguments.cell, arguments.options, seed,
                            arguments.limit) for seed in seeds]
        results = [job.result() for job in jobs]

    print(f"{bench} {corner} {arguments.label}: {' / '.join(arguments.options) or 'options of the deck'}")
    for result in results:
        order = "canonical" if result["seed"] == CANONICAL else f"seed {result['seed']}"
        figures = "  ".join(f"{name} = {value:.6g}" for name, value in result["figures"].items())
        print(f"  {order:<10} {result['seconds']:7.1f} s  {result['status']}  {figures}")
        if arguments.record:
            with open(arguments.record, "a") as record:
                record.write(json.dumps(dict(result, bench=bench, corner=corner, label=arguments.label)) + "\n")

    agree = all(result["status"] == "finished" for result in results)
    for name, (spread, tolerance) in spreads(results).items():
        verdict = "no tolerance" if tolerance is None else ("within" if spread <= tolerance else "OUTSIDE")
        agree = agree and verdict != "OUTSIDE"
        print(f"  spread of {name}: {spread:.4g} ({verdict} {tolerance if tolerance is not None else ''})".rstrip())
    print(f"  {'every order finished and agrees' if agree else 'orders do not all finish and agree'}")
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())

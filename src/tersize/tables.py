"""gm/ID tables of the kit's devices over VGS, VDS, VSB and L at each process and temperature."""

import math
import os
import re
from pathlib import Path

import numpy as np

from tersize.spice import SpiceError, model_lines, run_decks

QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg")
PER_WIDTH = ("id", "gm", "gds", "cgg")
AXES = ("l", "vsb", "vds", "vgs")
GRID_TOLERANCE = 1e-9
VECTOR = re.compile(r"^(?:[vi]\()?@m\.xm(\d+)\.msky130_fd_pr__(\w+)\[(\w+)\]\)?$")


class RawError(ValueError):
    pass


# Sweep grids

def sweep_points(sweep) -> np.ndarray:
    """The points of a [start, stop, step] sweep, stop included."""
    try:
        start, stop, step = (float(value) for value in sweep)
    except (TypeError, ValueError):
        raise ValueError(f"a sweep is [start, stop, step], not {sweep!r}") from None
    if not (step > 0 and stop > start):
        raise ValueError(f"sweep {sweep!r} needs a positive step and stop above start")
    steps = (stop - start) / step
    count = round(steps)
    if abs(steps - count) > 1e-6:
        raise ValueError(f"sweep {sweep!r}: the stop does not lie on a whole number of steps")
    return np.round(start + step * np.arange(count + 1), 12)


def axis(values, name: str) -> np.ndarray:
    array = np.array([float(value) for value in values])
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} needs at least one finite value")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} must rise from value to value: {list(values)}")
    return array


def table_path(out: Path, device: str, process: str, temperature: float) -> Path:
    return Path(out) / device / f"{process}_{temperature:g}.npz"


# Sweep deck

def sweep_deck(device: str, lengths, w: float, vgs, vds, vsb, process: str, temperature: float,
               models: list[str]) -> str:
    """One instance per L and VSB, all gates on vg and all drains on vd, one nested .dc."""
    cell = f"sky130_fd_pr__{device}"
    lines = [f"* gm/ID sweep of {device} at {process}, {temperature:g} C, written by tersize"]
    lines += models
    lines += [f".temp {temperature:g}", "vg g 0 0", "vd d 0 0"]
    for index, value in enumerate(vsb):
        lines.append(f"vb{index} b{index} 0 {-value:.6g}")
    instances = []
    for length in lengths:
        for index in range(len(vsb)):
            number = len(instances) + 1
            instances.append(number)
            lines.append(f"xm{number} d g 0 b{index} {cell} l={length:.6g} w={w:.6g} nf=1")

    saves = ["v(g)", "v(d)"]
    for number in instances:
        saves += [f"@m.xm{number}.m{cell}[{quantity}]" for quantity in QUANTITIES]

    # The stops are padded by half a step so that rounding in ngspice's sweep can't drop the last point.
    step_gs, step_ds = vgs[1] - vgs[0], vds[1] - vds[0]
    lines += [
        ".control",
        "set filetype=binary",
        "save " + " ".join(saves),
        f"dc vg {vgs[0]:.6g} {vgs[-1] + step_gs / 2:.6g} {step_gs:.6g} vd {vds[0]:.6g} {vds[-1] + step_ds / 2:.6g} {step_ds:.6g}",
        "write sweep.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Result file

def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of a binary ngspice raw file of real data, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: the sweep result is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: not a binary raw file (no Binary: line)")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    listing = False
    for line in header:
        if listing:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(words[1].lower())
        elif line.strip() == "Variables:":
            listing = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header gives no number of variables or points") from None
    if "complex" in fields.get("Flags", "").lower():
        raise RawError(f"{path}: complex data where a .dc sweep was expected")
    if count != len(names) or count < 1 or points < 1:
        raise RawError(f"{path}: the header lists {len(names)} variables of {count}, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data where {8 * count * points} were expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def sweep_arrays(vectors: dict[str, np.ndarray], device: str, count: int, vgs: np.ndarray,
                 vds: np.ndarray, source: str) -> dict[str, np.ndarray]:
    """Quantities of instances 1..count as arrays (instance, vds, vgs), the sweep checked against the grid."""
    shape = (len(vds), len(vgs))
    expected = {"v(g)": np.tile(vgs, len(vds)), "v(d)": np.repeat(vds, len(vgs))}
    for name, grid in expected.items():
        if name not in vectors:
            raise RawError(f"{source}: no vector {name}")
        if vectors[name].shape != grid.shape or np.max(np.abs(vectors[name] - grid)) > 1e-6:
            raise RawError(f"{source}: {name} does not follow the sweep grid")

    found = {}
    for name, values in vectors.items():
        match = VECTOR.match(name)
        if match and match.group(2) == device:
            found[(int(match.group(1)), match.group(3))] = values
    arrays = {}
    for quantity in QUANTITIES:
        stack = []
        for number in range(1, count + 1):
            if (number, quantity) not in found:
                raise RawError(f"{source}: no {quantity} of instance xm{number}")
            values = found[(number, quantity)]
            if not np.all(np.isfinite(values)):
                raise RawError(f"{source}: {quantity} of xm{number} is not finite everywhere")
            stack.append(values.reshape(shape))
        arrays[quantity] = np.array(stack)
    return arrays


# Table

class Table:
    """One device at one process and temperature; id, gm, gds and cgg per um of width."""

    def __init__(self, device: str, process: str, temperature: float, w: float, l, vsb, vds, vgs,
                 data: dict[str, np.ndarray]):
        self.device, self.process, self.temperature, self.w = device, process, float(temperature), float(w)
        self.l = axis(l, "l")
        self.vsb = axis(vsb, "vsb")
        self.vds = axis(vds, "vds")
        self.vgs = axis(vgs, "vgs")
        if np.any(self.l <= 0):
            raise ValueError("lengths must be positive")
        shape = (len(self.l), len(self.vsb), len(self.vds), len(self.vgs))
        self.data = {}
        for quantity in QUANTITIES:
            if quantity not in data:
                raise ValueError(f"table of {device} has no {quantity}")
            values = np.asarray(data[quantity], dtype=float)
            if values.shape != shape:
                raise ValueError(f"{quantity} of {device} has shape {values.shape}, the grid {shape}")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"{quantity} of {device} is not finite everywhere")
            self.data[quantity] = values

    @classmethod
    def load(cls, path: Path) -> "Table":
        path = Path(path)
        try:
            with np.load(path, allow_pickle=False) as stored:
                fields = {name: stored[name] for name in stored.files}
        except (OSError, ValueError, EOFError) as error:
            raise ValueError(f"{path}: not a readable table ({error})") from None
        missing = [name for name in ("device", "process", "temperature", "w") + AXES + QUANTITIES
                   if name not in fields]
        if missing:
            raise ValueError(f"{path}: the table has no {', '.join(missing)}")
        try:
            return cls(str(fields["device"]), str(fields["process"]), float(fields["temperature"]),
                       float(fields["w"]), fields["l"], fields["vsb"], fields["vds"], fields["vgs"],
                       {quantity: fields[quantity] for quantity in QUANTITIES})
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None

    def save(self, path: Path) -> None:
        """Writes under a temporary name and renames, so a killed run leaves no table behind."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(f".{path.stem}.partial-{os.getpid()}.npz")
        np.savez_compressed(partial, device=self.device, process=self.process, temperature=self.temperature,
                            w=self.w, l=self.l, vsb=self.vsb, vds=self.vds, vgs=self.vgs, **self.data)
        partial.replace(path)

    # Interpolation: linear in VGS, VDS and VSB, linear in log(L) between lengths

    def _locate(self, name: str, value: float) -> tuple[int, int, float]:
        grid = getattr(self, name)
        value = float(value)
        span = max(grid[-1] - grid[0], abs(grid[0]), 1.0)
        if not math.isfinite(value) or value < grid[0] - GRID_TOLERANCE * span \
                or value > grid[-1] + GRID_TOLERANCE * span:
            raise ValueError(f"{name} = {value:g} lies outside the table of {self.device} "
                             f"({grid[0]:g} to {grid[-1]:g})")
        nearest = int(np.argmin(np.abs(grid - value)))
        if abs(grid[nearest] - value) <= GRID_TOLERANCE * span:
            return nearest, nearest, 0.0
        upper = int(np.searchsorted(grid, value))
        lower = upper - 1
        if name == "l":
            fraction = math.log(value / grid[lower]) / math.log(grid[upper] / grid[lower])
        else:
            fraction = (value - grid[lower]) / (grid[upper] - grid[lower])
        return lower, upper, fraction

    def curve(self, quantity: str, vds: float, vsb: float, l: float) -> np.ndarray:
        """One quantity over the VGS grid at this VDS, VSB and L."""
        if quantity not in self.data:
            raise ValueError(f"unknown quantity {quantity!r}, the table holds {', '.join(QUANTITIES)}")
        values = self.data[quantity]
        for name, value in (("l", l), ("vsb", vsb), ("vds", vds)):
            lower, upper, fraction = self._locate(name, value)
            if fraction == 0.0:
                values = values[lower]
            else:
                values = (1 - fraction) * values[lower] + fraction * values[upper]
        return values

    def _along(self, curve: np.ndarray, vgs: float) -> float:
        lower, upper, fraction = self._locate("vgs", vgs)
        if fraction == 0.0:
            return float(curve[lower])
        return float((1 - fraction) * curve[lower] + fraction * curve[upper])

    def at(self, quantity: str, vgs: float, vds: float, vsb: float, l: float) -> float:
        return self._along(self.curve(quantity, vds, vsb, l), vgs)

    def gm_id(self, vgs: float, vds: float, vsb: float, l: float) -> float:
        current = self.at("id", vgs, vds, vsb, l)
        if current <= 0:
            raise ValueError(f"{self.device} carries no current at VGS = {vgs:g} V, VDS = {vds:g} V")
        return self.at("gm", vgs, vds, vsb, l) / current

    def vgs_for(self, id_per_w: float, vds: float, vsb: float, l: float) -> float:
        """The VGS that gives id_per_w (A/um) at this VDS, VSB and L."""
        current = self.curve("id", vds, vsb, l)
        if np.any(np.diff(current) <= 0):
            raise ValueError(f"id of {self.device} does not rise with VGS at VDS = {vds:g} V, "
                             f"VSB = {vsb:g} V, L = {l:g} um")
        if not current[0] <= id_per_w <= current[-1]:
            raise ValueError(f"{id_per_w:g} A/um lies outside the range of {self.device} at VDS = {vds:g} V, "
                             f"VSB = {vsb:g} V, L = {l:g} um ({current[0]:g} to {current[-1]:g} A/um)")
        upper = max(int(np.searchsorted(current, id_per_w)), 1)
        lower = upper - 1
        fraction = (id_per_w - current[lower]) / (current[upper] - current[lower])
        return float(self.vgs[lower] + fraction * (self.vgs[upper] - self.vgs[lower]))

    def at_gm_id(self, gm_id: float, vds: float, vsb: float, l: float) -> dict:
        """The bias at this gm/ID on the strong-inversion side, where gm/ID falls with VGS."""
        if not (math.isfinite(gm_id) and gm_id > 0):
            raise ValueError(f"gm/ID must be a positive number, not {gm_id}")
        current = self.curve("id", vds, vsb, l)
        gm = self.curve("gm", vds, vsb, l)
        conducting = current > 0
        if not np.any(conducting):
            raise ValueError(f"{self.device} carries no current at VDS = {vds:g} V")
        ratio = np.where(conducting, gm / np.where(conducting, current, 1.0), -np.inf)
        peak = int(np.argmax(ratio))
        if gm_id > ratio[peak]:
            where = "the lowest VGS of the table" if peak == 0 else "the peak"
            raise ValueError(f"gm/ID = {gm_id:g} /V lies above {where} for {self.device} "
                             f"({ratio[peak]:.3g} /V at VGS = {self.vgs[peak]:g} V, VDS = {vds:g} V, "
                             f"VSB = {vsb:g} V, L = {l:g} um)")

        # gm/ID between grid points is a ratio of two linear functions, so it is monotonic in each interval
        crossing = None
        for lower in range(peak, len(self.vgs) - 1):
            if not conducting[lower + 1]:
                break
            if ratio[lower] >= gm_id >= ratio[lower + 1]:
                crossing = lower
                break
        if crossing is None:
            raise ValueError(f"gm/ID = {gm_id:g} /V lies below the range of {self.device} "
                             f"at VDS = {vds:g} V, VSB = {vsb:g} V, L = {l:g} um")
        lower, upper = crossing, crossing + 1
        slope = (gm[upper] - gm[lower]) - gm_id * (current[upper] - current[lower])
        fraction = 0.0 if slope == 0 else (gm_id * current[lower] - gm[lower]) / slope
        fraction = min(max(fraction, 0.0), 1.0)
        vgs = float(self.vgs[lower] + fraction * (self.vgs[upper] - self.vgs[lower]))

        point = {"vgs": vgs}
        for quantity, key in (("id", "id_per_w"), ("gm", "gm_per_w"), ("gds", "gds_per_w"),
                              ("cgg", "cgg_per_w"), ("vdsat", "vdsat"), ("vth", "vth")):
            point[key] = self._along(self.curve(quantity, vds, vsb, l), vgs)
        return point


# Stage

def build_tables(device: str, lengths, w: float, vgs, vds, vsb, processes, temperatures, out: Path,
                 workers: int, keep_raw: bool = False) -> list[Path]:
    """Sweeps one device at every process and temperature and writes out/DEVICE/PROCESS_TEMP.npz.

    The sweep results are removed once their table is written, unless keep_raw is set, because they
    take as much room again as the tables."""
    if not device.startswith("nfet_"):
        raise ValueError(f"the tables sweep n-channel devices only, not {device}")
    if not w > 0:
        raise ValueError(f"the swept width must be positive, not {w}")
    lengths = axis(sorted(lengths), f"lengths of {device}")
    if np.any(lengths <= 0):
        raise ValueError(f"lengths of {device} must be positive")
    gate, drain = sweep_points(vgs), sweep_points(vds)
    body = axis(sorted(vsb), "vsb")
    if not processes or not temperatures:
        raise ValueError("the tables need at least one process and one temperature")
    out = Path(out)

    corners = [(process, float(temperature)) for process in processes for temperature in temperatures]
    jobs = []
    for process, temperature in corners:
        deck = sweep_deck(device, lengths, w, gate, drain, body, process, temperature, model_lines(process))
        folder = out / "runs" / f"{device}_{process}_{temperature:g}"
        (folder / "sweep.raw").unlink(missing_ok=True)
        jobs.append((deck, folder))
    run_decks(jobs, workers)

    paths = []
    count = len(lengths) * len(body)
    shape = (len(lengths), len(body), len(drain), len(gate))
    for (process, temperature), (_, folder) in zip(corners, jobs):
        result = folder / "sweep.raw"
        try:
            arrays = sweep_arrays(read_raw(result), device, count, gate, drain, str(result))
        except RawError as error:
            raise SpiceError(str(error)) from None
        data = {}
        for quantity, values in arrays.items():
            values = values.reshape(shape)
            data[quantity] = values / w if quantity in PER_WIDTH else values
        path = table_path(out, device, process, temperature)
        Table(device, process, temperature, w, lengths, body, drain, gate, data).save(path)
        if not keep_raw:
            result.unlink()
        paths.append(path)
    return paths

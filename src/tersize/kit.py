"""Model bins and threshold mismatch of the sky130A devices, read from the kit's combined library."""

import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from tersize import pdk
from tersize.spice import logical_lines

PARAMETER = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# The mismatch term of a device is a product of names that ends in AGAUSS(...)
MISMATCH_TERM = re.compile(r"\b(sw_mm_vth0_\w+)(?:\s*\*\s*[A-Za-z_]\w*)*\s*\*\s*AGAUSS\s*\(", re.IGNORECASE)
PREFIX = "sky130_fd_pr__"


class KitError(pdk.PdkError):
    pass


@dataclass(frozen=True)
class Bin:
    lmin: float
    lmax: float
    wmin: float
    wmax: float


# Model files

def spice_lines(path):
    try:
        return logical_lines(Path(path).read_text())
    except ValueError as error:
        raise KitError(f"{path}: {error}") from None


@lru_cache(maxsize=8)
def _subckts(path, stamp):
    bodies, current = {}, None
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            bodies[current].append(line)
    return bodies


@lru_cache(maxsize=8)
def _parameters(path, stamp):
    values = {}
    for line in spice_lines(path):
        if line.split()[0].lower() == ".param":
            for name, value in PARAMETER.findall(line):
                values[name.lower()] = value
    return values


def stamp(path):
    status = path.stat()
    return status.st_mtime_ns, status.st_size


def subckt(model: str) -> list[str]:
    path = pdk.model_file("models_fet.spice")
    name = (PREFIX + model).lower()
    body = _subckts(str(path), stamp(path)).get(name)
    if body is None:
        raise KitError(f"{model}: the kit has no subckt {PREFIX}{model} in {path}")
    return body


# Bins

def metres_to_um(value, model, card, key):
    if not NUMBER.match(value):
        raise KitError(f"{model}: {key} = {value} of model card {card} is not a number")
    return round(float(value) * 1e6, 6)


def bins(model: str) -> list[Bin]:
    found = []
    for line in subckt(model):
        words = line.split()
        if words[0].lower() != ".model":
            continue
        card = words[1] if len(words) > 1 else "?"
        values = {name.lower(): value for name, value in PARAMETER.findall(line)}
        missing = [key for key in ("lmin", "lmax", "wmin", "wmax") if key not in values]
        if missing:
            raise KitError(f"{model}: model card {card} gives no {', '.join(missing)}")
        found.append(Bin(*(metres_to_um(values[key], model, card, key) for key in ("lmin", "lmax", "wmin", "wmax"))))
    if not found:
        raise KitError(f"{model}: subckt {PREFIX}{model} holds no model cards")
    return found


def covered(edges, spans):
    """Whether the spans cover every interval between neighbouring edges."""
    return all(any(low <= (left + right) / 2 <= high for low, high in spans)
               for left, right in zip(edges, edges[1:]))


def extent(model):
    """(lmin, lmax, wmin, wmax) of the union of the bins, which must be one rectangle without holes."""
    found = bins(model)
    lengths = sorted({edge for item in found for edge in (item.lmin, item.lmax)})
    widths = sorted({edge for item in found for edge in (item.wmin, item.wmax)})
    if not covered(lengths, [(item.lmin, item.lmax) for item in found]):
        raise KitError(f"{model}: the model bins leave a gap in L between {lengths[0]} and {lengths[-1]} um")
    if not covered(widths, [(item.wmin, item.wmax) for item in found]):
        raise KitError(f"{model}: the model bins leave a gap in W between {widths[0]} and {widths[-1]} um")

    # Every cell of the grid of bin edges must lie in some bin
    for left, right in zip(lengths, lengths[1:]):
        for bottom, top in zip(widths, widths[1:]):
            length, width = (left + right) / 2, (bottom + top) / 2
            if not any(item.lmin <= length <= item.lmax and item.wmin <= width <= item.wmax for item in found):
                raise KitError(f"{model}: no model bin covers L {left} to {right} um at W {bottom} to {top} um")
    return lengths[0], lengths[-1], widths[0], widths[-1]


def l_range(model: str) -> tuple[float, float]:
    low, high, _, _ = extent(model)
    return low, high


def w_min(model: str) -> float:
    return extent(model)[2]


def w_max(model: str) -> float:
    return extent(model)[3]


# Threshold mismatch

def avt_name(model: str) -> str:
    names = []
    for line in subckt(model):
        if line.split()[0].lower() == ".model":
            continue
        names += [name.lower() for name in MISMATCH_TERM.findall(line)]
    names = list(dict.fromkeys(names))
    if not names:
        raise KitError(f"{model}: subckt {PREFIX}{model} has no sw_mm_vth0 term multiplied by AGAUSS")
    if len(names) > 1:
        raise KitError(f"{model}: subckt {PREFIX}{model} has more than one mismatch term ({', '.join(names)})")
    return names[0]


def avt(model: str) -> float:
    """A_VT in V um, the sw_mm_vth0 parameter that the device's mismatch term multiplies by AGAUSS.

    sigma(VT) = A_VT / sqrt(W L mult) for most devices. Some subckts scale the term further, and
    this value is returned unscaled. nfet_03v3_nvt takes the native parameter
    (sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat) into swx_vth, and its delvto multiplies swx_vth by
    1.37 (0.026 x 10 / w + 0.974) with w in um."""
    name = avt_name(model)
    path = pdk.model_file("models_global.spice")
    value = _parameters(str(path), stamp(path)).get(name)
    if value is None:
        raise KitError(f"{model}: {path} does not set {name}")
    if not NUMBER.match(value):
        raise KitError(f"{model}: {name} = {value} in {path} is not a number")
    return float(value)

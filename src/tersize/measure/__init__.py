"""Figures of the dac8 testbenches from the data that ngspice writes with wrdata."""

import os
import sys
from pathlib import Path

import numpy as np

from tersize.measure.data import MeasureError, read_table
from tersize.measure.glitch import glitch_figures
from tersize.measure.settle import settle_figures
from tersize.measure.zout import zout_figures

CODE_TOLERANCE = 1e-6
SUPPLY_CODES = (0, 128, 255)


# Transfer and linearity

def exact_codes(codes, wanted, what):
    codes = np.asarray(codes, dtype=float)
    wanted = np.asarray(wanted, dtype=float)
    if codes.ndim != 1 or codes.size != wanted.size:
        raise MeasureError(f"{what}: {codes.size} codes where {wanted.size} are needed")
    if not np.all(np.isfinite(codes)):
        raise MeasureError(f"{what}: a code is not a finite number")
    wrong = np.flatnonzero((np.abs(codes - np.round(codes)) > CODE_TOLERANCE) | (np.round(codes) != wanted))
    if wrong.size:
        place = wrong[0]
        raise MeasureError(f"{what}: code {codes[place]:g} in place {place}, where {wanted[place]:g} belongs")


def currents_of(codes, currents, what):
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size != np.size(codes):
        raise MeasureError(f"{what}: {currents.size} currents for {np.size(codes)} codes")
    if not np.all(np.isfinite(currents)):
        raise MeasureError(f"{what}: a current is not a finite number")
    return currents


def transfer(codes, currents, bits=8) -> np.ndarray:
    """The currents, once the codes are checked to run from 0 to 2^bits - 1 in order."""
    count = 2 ** bits
    exact_codes(codes, np.arange(count), f"{bits}-bit transfer")
    return currents_of(codes, currents, f"{bits}-bit transfer")


def inl_dnl(currents) -> tuple[np.ndarray, np.ndarray]:
    """INL of every code and DNL of every step, in LSB of the endpoint fit."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or currents.size < 2:
        raise MeasureError("a transfer needs at least two codes")
    if not np.all(np.isfinite(currents)):
        raise MeasureError("a current of the transfer is not a finite number")
    lsb = (currents[-1] - currents[0]) / (currents.size - 1)
    if not lsb > 0:
        raise MeasureError(f"the transfer does not rise from its first code to its last (LSB {lsb:.4g} A)")
    inl = (currents - currents[0]) / lsb - np.arange(currents.size)
    dnl = np.diff(currents) / lsb - 1
    return inl, dnl


def inl_dnl_outn(currents) -> tuple[np.ndarray, np.ndarray]:
    """INL and DNL of outn from its currents in code order.

    outn falls as the code rises, so we measure it from code 2^N - 1 down to 0. The arrays are
    indexed by the number of units steered to outn, and a mirrored copy of outp gives its figures.
    """
    return inl_dnl(np.asarray(currents, dtype=float)[::-1])


def worst(values) -> float:
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not a finite number")
    return float(np.max(np.abs(values)))


def full_scale_ua(codes, currents, bits=8) -> float:
    """outp current at the top code, in uA."""
    return float(transfer(codes, currents, bits)[-1] * 1e6)


def full_scale_outn_ua(codes, currents, bits=8) -> float:
    """outn current at code 0, in uA."""
    return float(transfer(codes, currents, bits)[0] * 1e6)


def transfer_figures(codes, ioutp, ioutn, bits=8) -> dict[str, float]:
    ioutp = transfer(codes, ioutp, bits)
    ioutn = transfer(codes, ioutn, bits)
    inl, dnl = linearity("outp", inl_dnl, ioutp)
    inl_outn, dnl_outn = linearity("outn", inl_dnl_outn, ioutn)
    return {
        "inl_lsb": worst(inl),
        "dnl_lsb": worst(dnl),
        "full_scale_ua": full_scale_ua(codes, ioutp, bits),
        "inl_outn_lsb": worst(inl_outn),
        "dnl_outn_lsb": worst(dnl_outn),
        "full_scale_outn_ua": full_scale_outn_ua(codes, ioutn, bits),
    }


def linearity(output, measure, currents):
    try:
        return measure(currents)
    except MeasureError as error:
        raise MeasureError(f"{output}: {error}") from None


# Supply current

def supply_ua(codes, currents) -> float:
    """The largest supply current of codes 0, 128 and 255, in uA."""
    exact_codes(codes, SUPPLY_CODES, "supply")
    currents = currents_of(codes, currents, "supply")
    if np.any(currents <= 0):
        raise MeasureError(f"supply: idd must be positive (current delivered by vdd), not {currents.min():.4g} A")
    return float(currents.max() * 1e6)


# Files and collated runs

def dc_figures(path) -> dict[str, float]:
    """Figures of a dc file with its code, ioutp and ioutn columns."""
    table = read_table(path, ["code", "ioutp", "ioutn"])
    try:
        return transfer_figures(table["code"], table["ioutp"], table["ioutn"])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def supply_figures(path) -> dict[str, float]:
    """Figures of a supply file. Its scale can be the step of a sweep, so the code column is read."""
    table = read_table(path, ["code", "idd"])
    try:
        return {"idd_ua": supply_ua(table["code"], table["idd"])}
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def split_runs(results, names, size) -> list[tuple[np.ndarray, ...]]:
    """The collated values of CACE runs, cut into runs of size rows, one tuple of columns a run."""
    columns = []
    for name in names:
        if name not in results:
            raise MeasureError(f"no variable {name} in the results")
        values = np.asarray(results[name], dtype=float)
        if values.ndim != 1 or values.size == 0 or values.size % size:
            raise MeasureError(f"{name} holds {values.size} values, not whole runs of {size}")
        columns.append(values.reshape(-1, size))
    if len({column.shape for column in columns}) > 1:
        raise MeasureError(f"the variables {', '.join(names)} hold different numbers of values")
    return [tuple(column[run] for column in columns) for run in range(columns[0].shape[0])]


# Command line

BENCHES = {
    "dc": (dc_figures, "dc_0.data"),
    "supply": (supply_figures, "supply_0.data"),
    "settle": (settle_figures, "settle_0.data"),
    "glitch": (glitch_figures, "glitch_0.data"),
    "zout": (zout_figures, "zout_0.data"),
}


def main(argv=None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    try:
        if not 1 <= len(arguments) <= 2 or arguments[0] not in BENCHES:
            raise MeasureError(f"usage: python -m tersize.measure {'|'.join(BENCHES)} [FILE]")
        figures_of, default = BENCHES[arguments[0]]
        if len(arguments) == 2:
            path = Path(arguments[1])
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / default
        else:
            raise MeasureError("no FILE given and SIGNOFF_DIR is not set")
        figures = figures_of(path)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.10g}" for name, value in figures.items()))
    return 0


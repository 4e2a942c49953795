"""Output impedance at outp at code 255, from the data of the zout testbench."""

import numpy as np

from tersize.measure.data import MeasureError, read_table

UNITS = 255
FULL_SCALE = UNITS * 1e-6

# The run must be at code 255 within this part of full scale
FULL_SCALE_TOLERANCE = 0.1

# The impedance must be flat over the band, so that its lowest frequency stands for DC
FLAT = 0.05


def cell_zout_mohm(frequency, zmag, iout) -> float:
    """255 times the impedance at the lowest frequency, in MOhm."""
    frequency = np.asarray(frequency, dtype=float)
    zmag = np.asarray(zmag, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or zmag.shape != frequency.shape or iout.shape != frequency.shape:
        raise MeasureError(f"zout: {zmag.size} impedances and {iout.size} currents at {frequency.size} frequencies, "
                           "where at least two of each are needed")
    if not all(np.all(np.isfinite(values)) for values in (frequency, zmag, iout)):
        raise MeasureError("zout: a frequency, impedance or current is not a finite number")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("zout: the frequencies must be positive and rise")
    if np.any(zmag <= 0):
        raise MeasureError(f"zout: an impedance magnitude is not positive ({zmag.min():.4g} Ohm)")

    current = iout[0]
    if np.any(iout != current):
        raise MeasureError("zout: the operating-point current changes along the run")
    if abs(current - FULL_SCALE) > FULL_SCALE_TOLERANCE * FULL_SCALE:
        raise MeasureError(f"zout: outp sinks {1e6 * current:.4g} uA, which is not code 255 "
                           f"({1e6 * FULL_SCALE:.0f} uA within {100 * FULL_SCALE_TOLERANCE:g} %)")

    lowest, highest = zmag[0], zmag[-1]
    if abs(highest - lowest) > FLAT * lowest:
        raise MeasureError(f"zout: {highest:.4g} Ohm at {frequency[-1]:g} Hz and {lowest:.4g} Ohm at "
                           f"{frequency[0]:g} Hz differ by more than {100 * FLAT:g} %, so the band does not reach DC")
    return float(UNITS * lowest / 1e6)


def zout_figures(path) -> dict[str, float]:
    table = read_table(path, ["zmag", "iout"])
    try:
        return {"cell_zout_mohm": cell_zout_mohm(table["scale"], table["zmag"], table["iout"])}
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

"""Glitch area of the major-carry step at outp, from the data of the glitch testbench."""

import numpy as np

from tersize.measure.data import MeasureError, read_table, rising_crossings

COLUMNS = ("outp", "clk", "level_127", "level_128", "level_129")

# outp must lie within this part of a step of its operating point at the start and at the end of each window
SETTLED = 0.05

# The reference step may differ from the measured one by DNL, not by a factor of 2
STEP_RATIO = (0.5, 2.0)


def samples(time, values, what) -> tuple[np.ndarray, np.ndarray]:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasureError(f"{what}: {values.size} values for {time.size} time points")
    if time.size < 2:
        raise MeasureError(f"{what}: fewer than two time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: a time or a value is not a finite number")
    if np.any(np.diff(time) <= 0):
        place = int(np.flatnonzero(np.diff(time) <= 0)[0]) + 1
        raise MeasureError(f"{what}: time does not rise at point {place} ({time[place]:.6g} s)")
    return time, values


def area_pvs(time, deviation) -> float:
    """Integral of |deviation| over time, in pV*s, exact for a deviation that is linear between points."""
    time, deviation = samples(time, deviation, "area")
    start, end = deviation[:-1], deviation[1:]
    width = np.diff(time)

    # a segment that crosses zero holds two triangles
    crossing = start * end < 0
    plain = np.abs(start + end) / 2 * width
    with np.errstate(divide="ignore", invalid="ignore"):
        split = (start**2 + end**2) / (2 * np.abs(end - start)) * width
    return float(np.sum(np.where(crossing, split, plain)) * 1e12)


def rising_edges(time, clk) -> np.ndarray:
    """Times at which clk rises through half its swing, interpolated between points."""
    time, clk = samples(time, clk, "clk")
    low, high = clk.min(), clk.max()
    if not high > low:
        raise MeasureError("clk never moves")
    return rising_crossings(time, clk, (low + high) / 2)


def level(values, name) -> float:
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} is missing or not a finite number")
    if np.any(values != values[0]):
        raise MeasureError(f"{name} changes along the run, where it is one operating point")
    return float(values[0])


def glitch_area_pvs(time, outp, clk, levels) -> float:
    """Area of |outp - reference| over the first step, in pV*s.

    The run holds two steps, each applied by a rising clk edge: 127 to 128 and then 128 to 129,
    in which only the 1-unit segment moves. The second, shifted by the time between the edges and
    scaled to the height of the first, is the reference. levels are the operating points of
    codes 127, 128 and 129.
    """
    time, outp = samples(time, outp, "outp")
    edges = rising_edges(time, clk)
    if edges.size != 2:
        raise MeasureError(f"clk rises {edges.size} times, where the run holds two steps")
    period = edges[1] - edges[0]
    if time[0] != 0 or edges[0] >= period or time[-1] < 2 * period:
        raise MeasureError(f"the run from {time[0]:.4g} s to {time[-1]:.4g} s does not hold two windows of "
                           f"{period:.4g} s with a clk edge in each")

    first, middle, last = levels
    step = middle - first
    reference_step = last - middle
    # outp sinks more current at the higher code, so both steps fall
    if not (step < 0 and reference_step < 0):
        raise MeasureError(f"outp must fall with each step, not by {1e3 * step:.4g} mV and "
                           f"{1e3 * reference_step:.4g} mV")
    ratio = reference_step / step
    if not STEP_RATIO[0] <= ratio <= STEP_RATIO[1]:
        raise MeasureError(f"the reference step is {ratio:.3g} times the measured one")

    def at(moment):
        return float(np.interp(moment, time, outp))

    ends = (("start of the first step", 0.0, first, step), ("end of the first step", period, middle, step),
            ("end of the reference step", 2 * period, last, reference_step))
    for what, moment, wanted, height in ends:
        if abs(at(moment) - wanted) > SETTLED * abs(height):
            raise MeasureError(f"outp at the {what} ({moment:.4g} s) is {1e3 * (at(moment) - wanted):.4g} mV from "
                               f"its operating point, more than {SETTLED:g} of the step")

    window = np.append(time[time < period], period)
    measured = np.interp(window, time, outp)
    shape = (np.interp(window + period, time, outp) - middle) / reference_step
    return area_pvs(window, measured - (first + step * shape))


def glitch_figures(path) -> dict[str, float]:
    table = read_table(path, list(COLUMNS))
    try:
        levels = [level(table[name], name) for name in COLUMNS[2:]]
        return {"glitch_area_pvs": glitch_area_pvs(table["scale"], table["outp"], table["clk"], levels)}
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

"""Settling time and latch hold from the data of the settle testbench."""

import numpy as np

from tersize.measure.data import MeasureError, read_table, rising_crossings

WINDOW = 30e-9
HOLD_WINDOW = 10e-9
BAND_LSB = 0.5
HEIGHT = 0.9
CODES = (0, 128, 0, 255)
STEP_CODE = 128
CODE_TOLERANCE = 1e-6

# The rising clk couples a kick into the outputs that belongs to the step it starts, so the hold
# before an edge is judged only until clk passes this fraction of its swing.
EDGE_START = 0.1
TIME_TOLERANCE = 1e-12

LEVELS = ("ioutp_0", "ioutn_0", "ioutp_128", "ioutn_128")
COLUMNS = ("clk", "code", "ioutp", "ioutn") + LEVELS


def settle_figures(path) -> dict[str, float]:
    """Figures of a settle file, with time as its scale."""
    table = read_table(path, list(COLUMNS))
    try:
        return transient_figures(table["scale"], {name: table[name] for name in COLUMNS})
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def transient_figures(time, columns) -> dict[str, float]:
    """settling_ns, the worse of the two steps, and hold_error_lsb.

    columns holds clk, code, ioutp and ioutn over time, and the operating-point levels of
    both outputs at codes 0 and 128, each repeated down its column.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("the transient has fewer than two points")
    data = {}
    for name in COLUMNS:
        if name not in columns:
            raise MeasureError(f"no column {name}")
        values = np.asarray(columns[name], dtype=float)
        if values.shape != time.shape:
            raise MeasureError(f"{name} holds {values.size} values for {time.size} times")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name} holds a value that is not a finite number")
        data[name] = values
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise from point to point")

    levels = {}
    for name in LEVELS:
        if np.ptp(data[name]) > 0:
            raise MeasureError(f"the operating-point level {name} changes down its column")
        levels[name] = float(data[name][0])
    lsb = (levels["ioutp_128"] - levels["ioutp_0"]) / STEP_CODE
    if not lsb > 0:
        raise MeasureError(f"LSB: outp does not rise from code 0 to code {STEP_CODE} in the operating points "
                           f"({levels['ioutp_0']:.4g} A to {levels['ioutp_128']:.4g} A)")

    changes = code_changes(time, data["code"])
    edges = clock_edges(time, data["clk"], changes)
    starts = edge_starts(time, data["clk"], edges)

    # step 0 to 128, then 128 to 0, each judged on outp
    ioutp = data["ioutp"]
    steps = [
        ("0 to 128", changes[0], starts[0], edges[0], levels["ioutp_0"], levels["ioutp_128"]),
        ("128 to 0", changes[1], starts[1], edges[1], levels["ioutp_128"], levels["ioutp_0"]),
    ]
    # every miss of both steps is reported, since a miss of one can hide another
    settling, misses = [], []
    for name, change, start, edge, old, new in steps:
        misses += held_before_edge(time, ioutp, change, start, old, lsb, name)
        try:
            settling.append(step_settling(time, ioutp, edge, old, new, lsb, name))
        except MeasureError as error:
            misses.append(str(error))

    # every d bit inverted with code 0 held
    hold = changes[2]
    if time[-1] < hold + HOLD_WINDOW - TIME_TOLERANCE:
        misses.append(f"hold: the run ends {(time[-1] - hold) * 1e9:.3g} ns after the inversion, "
                      f"before its {HOLD_WINDOW * 1e9:g} ns window does")
    if misses:
        raise MeasureError("; ".join(misses))
    excursions = [
        excursion(time, data[output], hold, hold + HOLD_WINDOW, levels[f"{output}_0"]) / lsb
        for output in ("ioutp", "ioutn")
    ]
    return {"settling_ns": max(settling) * 1e9, "hold_error_lsb": max(excursions)}


# Sequence of the bench

def code_changes(time, code) -> list[float]:
    """The times of the three code changes, at the first point of each new code."""
    if np.any(np.abs(code - np.round(code)) > CODE_TOLERANCE):
        raise MeasureError("code sequence: a code is not a whole number")
    code = np.round(code)
    starts = np.concatenate([[0], np.flatnonzero(np.diff(code)) + 1])
    applied = tuple(int(code[start]) for start in starts)
    if applied != CODES:
        raise MeasureError(f"code sequence: the bench applies {', '.join(map(str, applied))}, "
                           f"where {', '.join(map(str, CODES))} are expected")
    return [float(time[start]) for start in starts[1:]]


def clock_edges(time, clk, changes) -> list[float]:
    """The 50 % points of the two rising clk edges, once the clocking of the bench is checked."""
    # clk swings from ground, so a clk that never falls still has its threshold at half its level
    threshold = clk.max() / 2
    if not clk[0] > threshold:
        raise MeasureError("clk: low at the start, so the latches are not transparent at the operating point")
    edges = [float(edge) for edge in rising_crossings(time, clk, threshold)]
    if len(edges) != 2:
        raise MeasureError(f"clk: {len(edges)} rising edges, where the two steps need 2")

    for change in changes:
        if np.interp(change, time, clk) >= threshold:
            raise MeasureError(f"clk: high when the code changes at {change * 1e9:.4g} ns")
    if not changes[0] < edges[0] < changes[1] < edges[1] < changes[2]:
        raise MeasureError("clk: the edges do not alternate with the code changes")
    for name, edge, following in (("0 to 128", edges[0], changes[1]), ("128 to 0", edges[1], changes[2])):
        if following < edge + WINDOW - TIME_TOLERANCE:
            raise MeasureError(f"step {name}: the next code change comes {(following - edge) * 1e9:.4g} ns after "
                               f"its clk edge, inside its {WINDOW * 1e9:g} ns window")
    return edges


def edge_starts(time, clk, edges) -> list[float]:
    """For each 50 % point, the time at which that rising edge of clk passed EDGE_START of its swing."""
    level = EDGE_START * clk.max()
    starts = []
    for edge in edges:
        before = [start for start in rising_crossings(time, clk, level) if start <= edge]
        if not before:
            raise MeasureError(f"clk: the edge at {edge * 1e9:.4g} ns does not rise from below {EDGE_START:.0%} of its swing")
        starts.append(float(before[-1]))
    return starts


def crossing(time, values, place, level) -> float:
    """Time at which values crosses level between points place and place + 1."""
    start, end = values[place], values[place + 1]
    return float(time[place] + (level - start) / (end - start) * (time[place + 1] - time[place]))


# Steps and hold

def span(time, values, start, end):
    """The points from start to end, with both ends interpolated."""
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    return times, np.interp(times, time, values)


def excursion(time, values, start, end, level) -> float:
    return float(np.max(np.abs(span(time, values, start, end)[1] - level)))


def held_before_edge(time, output, change, edge, old, lsb, name) -> list[str]:
    """The miss, if output leaves the old level between the code change and the clk edge."""
    early = excursion(time, output, change, edge, old)
    if early > BAND_LSB * lsb:
        return [f"step {name}: hold before the clk edge fails, outp leaves the old level by "
                f"{early / lsb:.3g} LSB while clk is low"]
    return []


def step_settling(time, output, edge, old, new, lsb, name) -> float:
    """Seconds from the clk edge to the last entry of output into the band around new.

    The window is whole, because the code changes that bound it lie in the data.
    """
    band = BAND_LSB * lsb
    times, values = span(time, output, edge, edge + WINDOW)

    misses = []
    reached = np.max((values - old) / (new - old))
    if reached < HEIGHT:
        misses.append(f"step {name}: height reached is {reached * 100:.1f} % of the step, below {HEIGHT * 100:g} %")
    if abs(values[-1] - new) > band:
        misses.append(f"step {name}: band missed, outp ends {abs(values[-1] - new) / lsb:.3g} LSB from "
                      f"its final level, outside +/- {BAND_LSB:g} LSB")
    if misses:
        raise MeasureError("; ".join(misses))

    # A step judged alone starts outside the new band, but the second step after a first that
    # never happened starts inside it.
    outside = np.flatnonzero(np.abs(values - new) > band)
    if not outside.size:
        raise MeasureError(f"step {name}: outp is inside the band of its final level from the clk edge on, "
                           f"so the step did not start from the old level")
    last = outside[-1]
    bound = new + band * np.sign(values[last] - new)
    return crossing(times, values, last, bound) - edge

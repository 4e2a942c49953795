"""Headroom of the unit cell at code 255 and the rule that judges it."""

import math
from dataclasses import dataclass


class SizingError(RuntimeError):
    pass


@dataclass
class Headroom:
    corner: str
    source: float
    cascode: float
    vdsat_source: float
    vdsat_cascode: float
    ns: float
    nc: float
    current_ua: float
    gm_id_source: float = math.nan

    @property
    def worst(self) -> float:
        # min() keeps a NaN only when it comes first, so a margin that is not a number counts as -inf
        margins = [value if math.isfinite(value) else -math.inf for value in (self.source, self.cascode)]
        return min(margins)


# Corners

def corner_conditions(name: str) -> tuple[str, int, float]:
    from tersize.datasheet import DatasheetError, corner_values

    try:
        return corner_values(name)
    except DatasheetError as error:
        raise SizingError(str(error)) from None


# Margin rule

def headroom_failures(points: list[Headroom], margin: float) -> list[str]:
    """Every corner where the source or the cascode keeps less than margin of VDS - VDSAT."""
    if not points:
        raise SizingError("no operating points to judge")
    failures = []
    for point in points:
        for device, value in (("source", point.source), ("cascode", point.cascode)):
            if not math.isfinite(value):
                failures.append(f"{point.corner}: {device} margin is not a number")
            elif value < margin:
                failures.append(f"{point.corner}: {device} keeps {1e3 * value:.1f} mV, "
                                f"below {1e3 * margin:.0f} mV")
    return failures


def worst_point(points: list[Headroom]) -> Headroom:
    """The point with the least margin. Ties go to the corner listed first."""
    if not points:
        raise SizingError("no operating points to judge")
    worst = points[0]
    for point in points[1:]:
        if point.worst < worst.worst:
            worst = point
    return worst


def point_at(points: list[Headroom], corner: str) -> Headroom:
    for point in points:
        if point.corner == corner:
            return point
    raise SizingError(f"the corners hold no {corner}")


def extreme(pick, values) -> float:
    """pick (min or max) of values, or NaN when any of them is not finite, in any order."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        return math.nan
    return pick(values)


def passes_margin(value: float, margin: float) -> bool:
    return math.isfinite(value) and value >= margin

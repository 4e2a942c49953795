"""Unit spread: the bound that the INL yield sets, and the Pelgrom rule of the source."""

import math
from statistics import NormalDist


def sigma_bound(bits: int, inl_yield: float) -> float:
    """Largest sigma(I)/I of one unit that keeps |INL| within 0.5 LSB with the given yield."""
    if not 0 < inl_yield < 1:
        raise ValueError(f"INL yield must lie between 0 and 1, not {inl_yield}")
    if bits < 1:
        raise ValueError(f"a DAC needs at least one bit, not {bits}")
    spread = NormalDist().inv_cdf((1 + inl_yield) / 2)
    return 1 / (2 * spread * math.sqrt(2**bits))


def pelgrom_area(gm_id: float, avt: float, sigma: float) -> float:
    """Gate area in um^2 that gives sigma(I)/I = sigma at this gm/ID, with A_VT in V um."""
    if gm_id <= 0 or avt <= 0 or sigma <= 0:
        raise ValueError("gm/ID, A_VT and sigma must be positive")
    return (gm_id * avt / sigma) ** 2


def pelgrom_sigma(gm_id: float, avt: float, w: float, l: float) -> float:
    return gm_id * avt / math.sqrt(w * l)


def spread_failure(gm_id: float, avt: float, w: float, l: float, target: float) -> str | None:
    """Why a source of this size misses the spread target, or None when it meets it."""
    sigma = pelgrom_sigma(gm_id, avt, w, l)
    if not math.isfinite(sigma):
        return f"the spread of a {w:g} x {l:g} um source at gm/ID {gm_id} is not a number"
    if sigma > target:
        return (f"a {w:g} x {l:g} um source at gm/ID {gm_id:.3f} /V spreads by {100 * sigma:.4f} %, "
                f"above the target of {100 * target:.4f} %")
    return None

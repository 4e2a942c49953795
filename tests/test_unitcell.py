import json
import math
from pathlib import Path

import pytest

from tersize import unitcell
from tersize.unitcell import Headroom, SizingError

CASES = Path(__file__).parent / "cases" / "unitcell"
AVT_LVT = 5.456e-3


def point(corner, source, cascode):
    return Headroom(corner, source, cascode, 0.2, 0.05, 0.3, 0.4, 1.0)


# Spread bound

def test_sigma_bound_by_hand():
    # C = inverse normal CDF of 0.9995 = 3.2905, so 1 / (2 * 3.2905 * 16) = 0.9497 %
    bound = unitcell.sigma_bound(8, 0.999)
    assert bound == pytest.approx(1 / (2 * 3.290527 * 16), rel=1e-5)
    assert round(100 * bound, 2) == 0.95


def test_sigma_bound_follows_bits_and_yield():
    assert unitcell.sigma_bound(10, 0.999) == pytest.approx(unitcell.sigma_bound(8, 0.999) / 2)
    assert unitcell.sigma_bound(8, 0.99) > unitcell.sigma_bound(8, 0.999)


@pytest.mark.parametrize("bits, inl_yield", [(8, 0.0), (8, 1.0), (8, 1.2), (0, 0.999)])
def test_sigma_bound_refuses_nonsense(bits, inl_yield):
    with pytest.raises(ValueError):
        unitcell.sigma_bound(bits, inl_yield)


def test_pelgrom_area_by_hand():
    # (7.5 /V * 5.456 mV um / 0.76 %)^2 = 5.384^2 um^2
    assert unitcell.pelgrom_area(7.5, AVT_LVT, 0.0076) == pytest.approx(28.99, rel=1e-3)
    w, l = 2.0, unitcell.pelgrom_area(7.5, AVT_LVT, 0.0076) / 2.0
    assert unitcell.pelgrom_sigma(7.5, AVT_LVT, w, l) == pytest.approx(0.0076)


def test_spread_just_past_the_bound():
    bound = unitcell.sigma_bound(8, 0.999)
    area = unitcell.pelgrom_area(7.0, AVT_LVT, bound)
    assert unitcell.spread_failure(7.0, AVT_LVT, 2.0, area / 2.0 * 1.002, bound) is None
    assert "above the bound" in unitcell.spread_failure(7.0, AVT_LVT, 2.0, area / 2.0 * 0.998, bound)
    assert unitcell.spread_failure(math.nan, AVT_LVT, 2.0, area / 2.0, bound) is not None


# Headroom rule

def test_margin_just_past_the_rule():
    assert unitcell.headroom_failures([point("tt_27C_1v20", 0.0501, 0.0501)], 0.05) == []
    low_source = unitcell.headroom_failures([point("ss_m40C_1v08", 0.0499, 0.2)], 0.05)
    low_cascode = unitcell.headroom_failures([point("ss_m40C_1v08", 0.2, 0.0499)], 0.05)
    assert len(low_source) == 1 and "source" in low_source[0]
    assert len(low_cascode) == 1 and "cascode" in low_cascode[0]


def test_margin_that_is_not_a_number_fails():
    assert unitcell.headroom_failures([point("tt_27C_1v20", math.nan, 0.1)], 0.05)
    with pytest.raises(SizingError):
        unitcell.headroom_failures([], 0.05)


def test_worst_point_in_both_orders():
    first, second = point("tt_27C_1v20", 0.12, 0.09), point("ss_m40C_1v08", 0.10, 0.07)
    assert unitcell.worst_point([first, second]).corner == "ss_m40C_1v08"
    assert unitcell.worst_point([second, first]).corner == "ss_m40C_1v08"
    # the cascode's margin counts as well as the source's
    third = point("ff_125C_1v32", 0.30, 0.06)
    assert unitcell.worst_point([third, point("tt_27C_1v20", 0.08, 0.2)]).corner == "ff_125C_1v32"


def test_ties_go_to_the_corner_listed_first():
    first, second = point("tt_27C_1v20", 0.1, 0.1), point("ss_m40C_1v08", 0.1, 0.1)
    assert unitcell.worst_point([first, second]).corner == "tt_27C_1v20"


# Operating-point output

PRINTED = """
vdsat_source = 1.810796e-01
vdsat_cascode = 5.058457e-02
ns = 2.746087e-01
nc = 3.977769e-01
current_ua = 9.992295e-01
gm_id_source = 8.934706e+00
"""


def test_read_point_by_hand():
    found = unitcell.read_point("ss_m40C_1v08", PRINTED)
    assert found.source == pytest.approx(0.2746087 - 0.1810796)
    assert found.cascode == pytest.approx(0.3977769 - 0.2746087 - 0.05058457)


def test_read_point_garbled_or_missing():
    with pytest.raises(SizingError, match="garbled"):
        unitcell.read_point("tt_27C_1v20", PRINTED.replace("2.746087e-01", "2.74x"))
    with pytest.raises(SizingError, match="printed no nc"):
        unitcell.read_point("tt_27C_1v20", PRINTED.replace("nc = ", "nx = "))
    with pytest.raises(SizingError):
        unitcell.read_point("tt_27C_1v20", "")


def test_corner_names():
    assert unitcell.corner_conditions("ss_m40C_1v08") == ("ss", -40, 1.08)
    assert unitcell.corner_conditions("ff_125C_1v32") == ("ff", 125, 1.32)
    with pytest.raises(SizingError):
        unitcell.corner_conditions("nokit_27C_1v20")


# R2: the switch gate at vdd

def test_squeezed_cascode_fails_the_rule(tmp_path):
    sizing = json.loads((CASES / "squeezed_cascode.json").read_text())
    corner, vdd = "ss_m40C_1v08", 1.08
    [found] = unitcell.operating_points(sizing, "nfet_01v8_lvt", [corner], 0.275, tmp_path, 1)

    # the saturation voltages alone would leave room to spare
    assert found.vdsat_source + found.vdsat_cascode + 0.1 < vdd - 0.275
    failures = unitcell.headroom_failures([found], 0.05)
    assert failures and all("cascode" in line for line in failures)
    # the switch, with its gate at vdd, leaves the cascode drain near 0.4 V
    assert 0.3 < found.nc < 0.45

import math
from collections import Counter
from fractions import Fraction

import pytest

from tersize.matrix import share_orbits, slot_segments

SLOTS = slot_segments()


def doubled_offset(row, column):
    # offsets from the centre of the 16 x 16 matrix in half slots
    return 2 * column - 15, 2 * row - 15


def test_every_slot_once():
    assert sorted(SLOTS) == [(row, column) for row in range(16) for column in range(16)]


def test_units_per_segment():
    counts = {}
    for segment in SLOTS.values():
        counts[segment] = counts.get(segment, 0) + 1
    expected = {f"s{k}": 16 for k in range(15)} | {"b3": 8, "b2": 4, "b1": 2, "b0": 1, "dummy": 1}
    assert counts == expected


def centroid(segment):
    points = [doubled_offset(*slot) for slot, owner in SLOTS.items() if owner == segment]
    return (Fraction(sum(x for x, _ in points), 2 * len(points)), Fraction(sum(y for _, y in points), 2 * len(points)))


@pytest.mark.parametrize("segment", [f"s{k}" for k in range(15)] + ["b3", "b2"])
def test_large_segments_centred(segment):
    assert centroid(segment) == (0, 0)
    points = {doubled_offset(*slot) for slot, owner in SLOTS.items() if owner == segment}
    assert {(-y, x) for x, y in points} == points


def test_two_unit_segment_point_symmetric():
    points = [doubled_offset(*slot) for slot, owner in SLOTS.items() if owner == "b1"]
    assert len(points) == 2 and points[0] == (-points[1][0], -points[1][1])


def test_one_unit_segment_and_spare_take_central_slots():
    central = {(7, 7), (7, 8), (8, 7), (8, 8)}
    assert {slot for slot, owner in SLOTS.items() if owner in ("b0", "b1", "dummy")} == central
    x, y = centroid("b0")
    offset = math.hypot(x, y)
    print(f"offset of the 1-unit segment from the centre: {offset:.4f} slot pitch")
    assert offset == pytest.approx(math.sqrt(0.5))


def test_squared_radii_shared_by_weight():
    # what a gradient leaves to second order is the sum of squared radii of each segment
    sums = {}
    for slot, owner in SLOTS.items():
        x, y = doubled_offset(*slot)
        sums[owner] = sums.get(owner, 0) + Fraction(x * x + y * y, 4)
    per_unit = sum(sums[f"s{k}"] for k in range(15)) / 240
    for segment, units in [(f"s{k}", 16) for k in range(15)] + [("b3", 8), ("b2", 4)]:
        assert abs(sums[segment] / (units * per_unit) - 1) < 0.02, segment


@pytest.mark.parametrize("radii", [[1, 2, 3, 4], [4, 3, 2, 1], [9, 1, 5, 5, 3, 7]])
def test_orbit_sharing_balances_in_any_order(radii):
    half = len(radii) // 2
    owners = share_orbits(radii, {"a": half, "b": half})
    sums = [sum(radius for radius, owner in zip(radii, owners) if owner == name) for name in "ab"]
    assert sums[0] == sums[1] and owners.count("a") == half


def test_orbit_sharing_errors():
    with pytest.raises(ValueError):
        share_orbits([1, 2, 3], {"a": 2, "b": 2})


def test_slot_errors():
    with pytest.raises(ValueError):
        slot_segments(3, 4)
    with pytest.raises(ValueError):
        slot_segments(4, 1)


# Matrices with fewer binary bits

@pytest.mark.parametrize("thermometer_bits, binary_bits", [(2, 2), (4, 2), (1, 3), (3, 3)])
def test_slots_with_two_or_three_binary_bits(thermometer_bits, binary_bits):
    slots = slot_segments(thermometer_bits, binary_bits)
    side = 2 ** ((thermometer_bits + binary_bits) // 2)
    assert sorted(slots) == [(row, column) for row in range(side) for column in range(side)]
    expected = {f"s{k}": 2**binary_bits for k in range(2**thermometer_bits - 1)}
    expected |= {f"b{bit}": 2**bit for bit in range(binary_bits)} | {"dummy": 1}
    assert Counter(slots.values()) == expected

    # segments of four or more units are unchanged by a quarter turn about the centre
    for segment, units in expected.items():
        if units >= 4:
            points = {(2 * column - side + 1, 2 * row - side + 1) for (row, column), owner in slots.items()
                      if owner == segment}
            assert {(-y, x) for x, y in points} == points, segment

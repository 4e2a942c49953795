"""Common-centroid slot assignment of the source matrix."""


def segment_units(thermometer_bits: int = 4, binary_bits: int = 4) -> dict[str, int]:
    """Unit sources of each segment, thermometer segments s0 up first, then binary from the MSB."""
    units = {f"s{k}": 2**binary_bits for k in range(2**thermometer_bits - 1)}
    units.update({f"b{bit}": 2**bit for bit in reversed(range(binary_bits))})
    return units


def slot_segments(thermometer_bits: int = 4, binary_bits: int = 4) -> dict[tuple[int, int], str]:
    """Segment of each slot (row, column) of the square source matrix."""
    if binary_bits < 2 or thermometer_bits < 1:
        raise ValueError(f"the matrix needs at least 2 binary bits and 1 thermometer bit, "
                         f"not {binary_bits} and {thermometer_bits}")
    slots = 2 ** (thermometer_bits + binary_bits)
    side = round(slots**0.5)
    if side * side != slots or side % 2:
        raise ValueError(f"{slots} slots make no square matrix of even side")

    # Orbits are named by their slot in the first quadrant, in doubled coordinates so that
    # every offset from the centre is an odd integer.
    quadrant = [(2 * i + 1, 2 * j + 1) for i in range(side // 2) for j in range(side // 2)]
    quadrant.sort(key=lambda point: (point[0] ** 2 + point[1] ** 2, point[1], point[0]))

    def orbit(x, y):
        return [(x, y), (-y, x), (-x, -y), (y, -x)]

    def slot(x, y):
        return ((y + side - 1) // 2, (x + side - 1) // 2)

    # whole orbits for segments of four or more units
    demands = {f"s{k}": 2**binary_bits // 4 for k in range(2**thermometer_bits - 1)}
    demands.update({f"b{bit}": 2**bit // 4 for bit in reversed(range(2, binary_bits))})
    radii = [x * x + y * y for x, y in quadrant[1:]]
    owners = share_orbits(radii, demands)

    # central orbit, b1 on one diagonal, b0 and the spare on the other
    segments = {}
    centre = orbit(*quadrant[0])
    for point, owner in zip(centre, ["b1", "b0", "b1", "dummy"]):
        segments[slot(*point)] = owner
    for point, owner in zip(quadrant[1:], owners):
        for member in orbit(*point):
            segments[slot(*member)] = owner
    return segments


def share_orbits(radii: list[int], demands: dict[str, int]) -> list[str]:
    """Owner of each orbit, bringing each segment's sum of squared radii as near its share as the orbits allow."""
    if sum(demands.values()) != len(radii):
        raise ValueError(f"{sum(demands.values())} orbits wanted, {len(radii)} to share")
    names = list(demands)
    count, total = len(radii), sum(radii)

    # Deviations from the share are kept multiplied by count, so that they stay integers.
    def deviation(name, radius_sum):
        return radius_sum * count - demands[name] * total

    # largest radii first, to the segment furthest below its share
    owners = [""] * count
    sums = {name: 0 for name in names}
    left = dict(demands)
    for index in sorted(range(count), key=lambda index: (-radii[index], index)):
        name = max((name for name in names if left[name]),
                   key=lambda name: (-deviation(name, sums[name]) / left[name], -names.index(name)))
        owners[index] = name
        sums[name] += radii[index]
        left[name] -= 1

    # pair swaps while they lower the squared deviations
    improved = True
    while improved:
        improved = False
        for first in range(count):
            for second in range(first + 1, count):
                a, b = owners[first], owners[second]
                if a == b:
                    continue
                step = radii[second] - radii[first]
                before = deviation(a, sums[a]) ** 2 + deviation(b, sums[b]) ** 2
                after = deviation(a, sums[a] + step) ** 2 + deviation(b, sums[b] - step) ** 2
                if after < before:
                    owners[first], owners[second] = b, a
                    sums[a] += step
                    sums[b] -= step
                    improved = True
    return owners


def slot_name(kind: str, row: int, column: int) -> str:
    def index(value):
        return f"m{-value}" if value < 0 else str(value)

    return f"{kind}_{index(row)}_{index(column)}"

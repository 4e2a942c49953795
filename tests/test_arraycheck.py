import subprocess
import sys

import klayout.db as db
import pytest

from tersize.arraycheck import check, extract, gather_devices
from tersize.magic import read_top

# a 4 x 4 interior in a ring of 20 dummies, 8 um by 4 um slots, in dbu of 1 nm
PITCH_X, PITCH_Y = 8000, 4000
SIDE = 6
LEFT, RIGHT = -4000, (SIDE - 1) * PITCH_X + 4000
BOTTOM, TOP = -2500, (SIDE - 1) * PITCH_Y + 1800
RING = 600
PAIRS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "met1 label": (68, 5), "met2 label": (69, 5), "met4 label": (71, 5),
}

# slots by (row, column) from the lower left, with the 4-unit segments four-fold symmetric.
# Row 3 column 1 holds the spare dummy.
PLAN = {
    "s0": [(1, 1), (1, 4), (4, 1), (4, 4)],
    "s1": [(4, 2), (1, 3), (3, 4), (2, 1)],
    "s2": [(2, 2), (2, 3), (3, 2), (3, 3)],
    "b1": [(4, 3), (1, 2)],
    "b0": [(2, 4)],
}


def draw(path, shift=None, missing=(), unwired=(), floating_drain=(), gap=None, ring_cuts=("licon", "mcon"),
         labels=("vss", "vbias", *PLAN), narrow=()):
    """Draws the matrix as our generator does: one device cell placed in every slot, wiring in the top cell.

    The units of the segments in narrow get a device cell of their own, 0.6 um wide on the same centre line."""
    shift = shift or {}
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("array")
    device = layout.create_cell("nfet")
    layer = {name: layout.layer(*pair) for name, pair in PAIRS.items()}

    def box(cell, name, x1, y1, x2, y2):
        cell.shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(name, text, x, y):
        if text in labels:
            top.shapes(layer[name]).insert(db.Text(text, db.Trans(x, y)))

    # device cells: a 4 um by 1 um (or 0.6 um) gate, a wider source left, drain right, gate contact above
    halves = [(device, 500)]
    narrow_device = device
    if narrow:
        # only when used, because an unused cell would be a second top cell
        narrow_device = layout.create_cell("nfet_narrow")
        halves.append((narrow_device, 300))
    for cell, half in halves:
        box(cell, "diff", -2900, -half, 2500, half)
        box(cell, "poly", -2000, -half - 200, 2000, 1000)
        for x, y in ((-2250, 0), (2250, 0), (0, 865)):
            box(cell, "licon", x - 85, y - 85, x + 85, y + 85)
            box(cell, "li1", x - 150, y - 145, x + 150, y + 145)

    owner = {slot: name for name, slots in PLAN.items() for slot in slots}
    tracks = {}
    box(top, "met2", PITCH_X // 2 - 200, PITCH_Y + 700, PITCH_X // 2 + 200, (SIDE - 2) * PITCH_Y + 1050)
    for row in range(SIDE):
        base = row * PITCH_Y
        box(top, "met1", LEFT - RING, base - 1500, RIGHT + RING, base - 1100)
        if 0 < row < SIDE - 1:
            box(top, "met2", PITCH_X // 2 - 200, base + 700, (SIDE - 2) * PITCH_X + 2500, base + 1050)
        in_row = sorted({owner[(row, column)] for column in range(SIDE) if (row, column) in owner})
        for column in range(SIDE):
            if (row, column) in missing:
                continue
            name = owner.get((row, column))
            dx, dy = shift.get(name, (0, 0))
            x, y = column * PITCH_X + dx, base + dy
            placed = narrow_device if name in narrow else device
            top.insert(db.CellInstArray(placed.cell_index(), db.Trans(x, y)))
            if (row, column) in unwired:
                continue

            # source down to the row's vss strap
            box(top, "li1", x - 2400, min(y - 150, base - 1450), x - 2100, y + 150)
            box(top, "mcon", x - 2335, base - 1385, x - 2165, base - 1215)
            if name is None:
                box(top, "li1", x - 2400, y + 720, x + 2400, y + 1010)
                box(top, "li1", x - 2400, y - 150, x - 2100, y + 1010)
                if (row, column) not in floating_drain:
                    box(top, "li1", x + 2100, y - 150, x + 2400, y + 1010)
                continue

            # gate up to the vbias line, drain up to the segment's track above the row
            box(top, "mcon", x - 85, y + 780, x + 85, y + 950)
            box(top, "met1", x - 150, min(y, base) + 730, x + 150, max(y, base) + 1010)
            box(top, "via", x - 75, base + 800, x + 75, base + 950)
            track = base + 1500 + 500 * in_row.index(name)
            tracks.setdefault(name, []).append((track, x + 2100))
            for cut, metal in (("mcon", "met1"), ("via", "met2"), ("via2", None)):
                box(top, cut, x + 2175, y - 75, x + 2325, y + 75)
                if metal:
                    box(top, metal, x + 2100, y - 150, x + 2400, y + 150)
            box(top, "met3", x + 2100, y - 150, x + 2400, track + 300)
            box(top, "via3", x + 2175, track + 75, x + 2325, track + 225)

    # tracks join on met3 outside the ring
    for index, (name, points) in enumerate(sorted(tracks.items())):
        joint = RIGHT + 1500 + 600 * index
        heights = sorted({track for track, _ in points})
        box(top, "met3", joint, heights[0], joint + 300, heights[-1] + 300)
        for track in heights:
            start = min(x for height, x in points if height == track)
            box(top, "met4", start, track, joint + 300, track + 300)
            box(top, "via3", joint + 75, track + 75, joint + 225, track + 225)
        label("met4 label", name, joint + 150, heights[0] + 150)

    # guard ring on tap, li1 and met1, contacted along the bottom
    ring = db.Region(db.Box(LEFT - RING, BOTTOM - RING, RIGHT + RING, TOP + RING)) - db.Region(
        db.Box(LEFT, BOTTOM, RIGHT, TOP))
    for name in ("tap", "li1", "met1"):
        top.shapes(layer[name]).insert(ring - db.Region(gap[1]) if gap and gap[0] == name else ring)
    for x in range(LEFT - 300, RIGHT + 300, 1000):
        for cut in ring_cuts:
            box(top, cut, x - 85, BOTTOM - 385, x + 85, BOTTOM - 215)
    label("met1 label", "vss", LEFT - 300, BOTTOM - 300)
    label("met2 label", "vbias", PITCH_X // 2, PITCH_Y + 875)
    layout.write(str(path))
    return path


def run_cli(*args):
    result = subprocess.run([sys.executable, "-m", "tersize.arraycheck", *map(str, args)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout.splitlines()


# clean matrix

def test_clean_matrix_passes(tmp_path):
    report = check(draw(tmp_path / "clean.gds"))
    assert report.failures == []
    assert (report.rows, report.columns, report.spares) == (6, 6, 1)
    assert report.pitch == pytest.approx((8.0, 4.0))
    assert report.center == pytest.approx((20.0, 10.0))
    assert {segment.name: segment.units for segment in report.segments} == {"s0": 4, "s1": 4, "s2": 4, "b1": 2, "b0": 1}

    # b0 sits in row 2 column 4, the center is at 20 um, 10 um: dx = 32 - 20, dy = 8 - 10
    b0 = next(segment for segment in report.segments if segment.name == "b0")
    assert (b0.dx, b0.dy) == pytest.approx((12.0, -2.0))
    assert (b0.dx_pitch, b0.dy_pitch) == pytest.approx((1.5, -0.5))
    for segment in report.segments[:-1]:
        assert (segment.dx, segment.dy) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_clean_matrix_passes_through_cli(tmp_path):
    code, lines = run_cli(draw(tmp_path / "clean.gds"))
    assert code == 0
    assert lines[-1] == "arraycheck: pass"
    assert any(line.startswith("arraycheck: b0 (1 unit") and "dx 12.000 um (1.5000 pitch)" in line for line in lines)
    assert any(line.startswith("arraycheck: b1 (2 units") for line in lines)


@pytest.mark.parametrize("narrow", [("s1",), ("s0", "b0"), ("s2", "b1")])
def test_narrower_units_pass_at_the_same_centroids(tmp_path, narrow):
    clean = check(draw(tmp_path / "clean.gds"))
    report = check(draw(tmp_path / "narrow.gds", narrow=narrow))
    assert report.failures == []
    assert (report.rows, report.columns, report.spares, report.pitch) == (6, 6, 1, clean.pitch)
    assert [(segment.name, segment.units) for segment in report.segments] == \
        [(segment.name, segment.units) for segment in clean.segments]
    for ours, theirs in zip(report.segments, clean.segments):
        assert (ours.dx, ours.dy) == pytest.approx((theirs.dx, theirs.dy), abs=1e-9)


def test_narrower_units_are_held_to_the_centroid_limit(tmp_path):
    report = check(draw(tmp_path / "narrow_shifted.gds", narrow=("s1",), shift={"s1": (0, 405)}))
    assert len(report.failures) == 1
    assert report.failures[0].startswith("segment s1 (4 units) sits +0.1013 y-pitch")


# guard ring

@pytest.mark.parametrize("layer, gap", [
    ("met1", db.Box(10000, TOP - 100, 10300, TOP + RING + 100)),
    ("met1", db.Box(10000, BOTTOM - RING - 100, 10300, BOTTOM + 100)),
    ("tap", db.Box(10000, TOP - 100, 10300, TOP + RING + 100)),
    ("li1", db.Box(LEFT - RING - 100, 5000, LEFT + 100, 5300)),
], ids=["met1_top", "met1_beside_outer_strap", "tap_top", "li1_left"])
def test_ring_gap_fails(tmp_path, layer, gap):
    report = check(draw(tmp_path / "gap.gds", gap=(layer, gap)))
    assert report.failures == [f"guard ring open on {layer}"]


def test_ring_off_ground_fails(tmp_path):
    report = check(draw(tmp_path / "loose.gds", ring_cuts=("mcon",)))
    assert report.failures == ["guard ring on tap is not on vss"]


# dummy ring

def test_missing_dummy_fails(tmp_path):
    report = check(draw(tmp_path / "missing.gds", missing=[(0, 2)]))
    assert report.failures == ["missing dummy at row 0 column 2"]


def test_ring_dummy_with_floating_drain_fails(tmp_path):
    report = check(draw(tmp_path / "floating.gds", floating_drain=[(5, 3)]))
    assert len(report.failures) == 1
    assert report.failures[0].startswith("ring device at row 5 column 3 has ")
    assert report.failures[0].endswith(", not vss")


def test_unwired_ring_device_is_found(tmp_path):
    report = check(draw(tmp_path / "unwired.gds", unwired=[(0, 3)]))
    assert len(report.failures) == 3
    assert all(failure.startswith("ring device at row 0 column 3 has ") for failure in report.failures)


def test_unlabelled_drain_fails(tmp_path):
    report = check(draw(tmp_path / "unlabelled.gds", labels=("vss", "vbias", "s0", "s1", "s2", "b1")))
    assert len(report.failures) == 1
    assert report.failures[0].startswith("unit at row 2 column 4 drives ")


# centroid limit, 0.1 pitch is 800 dbu in x and 400 dbu in y

@pytest.mark.parametrize("shift, axis, passes", [
    ((795, 0), "x", True),
    ((805, 0), "x", False),
    ((-805, 0), "x", False),
    ((0, 395), "y", True),
    ((0, 405), "y", False),
])
def test_centroid_limit(tmp_path, shift, axis, passes):
    report = check(draw(tmp_path / "shifted.gds", shift={"s1": shift}))
    s1 = next(segment for segment in report.segments if segment.name == "s1")
    offset = s1.dx_pitch if axis == "x" else s1.dy_pitch
    assert offset == pytest.approx((shift[0] if axis == "x" else shift[1]) / (PITCH_X if axis == "x" else PITCH_Y))
    if passes:
        assert report.failures == []
    else:
        assert len(report.failures) == 1
        assert report.failures[0].startswith(f"segment s1 (4 units) sits {offset:+.4f} {axis}-pitch")


# gate centers of placed, mirrored and rotated device cells against the flat gates

def test_gate_centers_follow_instance_transformations(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    device = layout.create_cell("lopsided")
    device.shapes(layout.layer(*PAIRS["diff"])).insert(db.Box(-1000, 0, 5000, 1000))
    device.shapes(layout.layer(*PAIRS["poly"])).insert(db.Box(0, -200, 1000, 1200))
    for rotation, mirror, x, y in ((0, False, 0, 0), (2, False, 20000, 0), (0, True, 0, 10000), (1, True, 30000, 20000)):
        top.insert(db.CellInstArray(device.cell_index(), db.Trans(rotation, mirror, x, y)))
    layout.write(str(tmp_path / "lopsided.gds"))

    layout, top = read_top(tmp_path / "lopsided.gds", None)
    l2n, layers = extract(layout, top)
    l2n.netlist().flatten()
    devices = gather_devices(l2n, layers, l2n.netlist().circuit_by_name("top"), layout.dbu)
    gates = db.Region(top.begin_shapes_rec(layout.layer(*PAIRS["poly"]))) & db.Region(
        top.begin_shapes_rec(layout.layer(*PAIRS["diff"])))
    expected = sorted((gate.bbox().center().x, gate.bbox().center().y) for gate in gates.each())
    assert len(expected) == 4
    assert sorted((round(device.x * 1000), round(device.y * 1000)) for device in devices) == expected


# inputs that must fail

def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this file is not a GDS stream\n" * 8)
    return path


def truncated(tmp_path):
    whole = draw(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


def two_tops(tmp_path):
    path = draw(tmp_path / "two_tops.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("stray")
    layout.write(str(path))
    return path


BAD_INPUTS = {
    "missing_file": (lambda tmp_path: tmp_path / "absent.gds", None, "no layout"),
    "garbled": (garbled, None, "cannot read"),
    "truncated": (truncated, None, "cannot read"),
    "missing_cell": (lambda tmp_path: draw(tmp_path / "clean.gds"), "nocell", "has no cell nocell"),
    "two_top_cells": (two_tops, None, "2 top cells"),
    "no_ground_label": (lambda tmp_path: draw(tmp_path / "bare.gds", labels=()), None, "no net labelled vss"),
    "no_devices": (lambda tmp_path: draw(tmp_path / "empty.gds", missing=[(row, column) for row in range(SIDE)
                                                                            for column in range(SIDE)]),
                   "array", "no devices found"),
}


@pytest.mark.parametrize("case", sorted(BAD_INPUTS))
def test_bad_input_fails(tmp_path, case):
    make, cell, message = BAD_INPUTS[case]
    path = make(tmp_path)
    report = check(path, cell=cell)
    assert not report.passed
    assert any(message in failure for failure in report.failures)

    code, lines = run_cli(path, *(["--cell", cell] if cell else []))
    assert code == 1
    assert "arraycheck: pass" not in lines
    assert any(line.startswith("arraycheck: fail:") and message in line for line in lines)

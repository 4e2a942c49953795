import json
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from tersize import layout as layout_module
from tersize.cells import NATIVE_CASCODE, core_cells, design_cells, port_names
from tersize import floorplan
from tersize.layout import LayoutError, array_script, build_layouts, cell_script, check_pins, port_labels, slot_of
from tersize.pdk import PdkError, magicrc

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
SIZING = json.loads((ROOT / "designs" / "dac8" / "sizing.json").read_text())
PROBE = json.loads((CASES / "probe_labels.json").read_text())
CELLS = {cell.name: cell for cell in design_cells(SIZING, "dac8")}
ARRAY = next(cell for cell in core_cells(SIZING, "dac8") if cell.name == "dac8_array")

# layer/datatype pairs from the kit's Magic GDS output style
DIFF = (65, 20)
POLY = (66, 20)
HVI = (75, 20)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build_dir = tmp_path_factory.mktemp("layout") / "dac8"
    build_layouts(SIZING, build_dir)
    return build_dir / "layout"


def draw_probe(path: Path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(PROBE["cell"])
    metal = layout.layer(68, 20)
    top.shapes(metal).insert(db.Box(0, 0, 4000, 400))
    for index, (text, layer, purpose) in enumerate(labels):
        target = layout.layer(layer, purpose)
        top.shapes(target).insert(db.Text(text, db.Trans(200 + 1000 * index, 200)))
    layout.write(str(path))
    return path


def region(layout, top, pair):
    return db.Region(top.begin_shapes_rec(layout.layer(*pair))).merged()


# built cells

@pytest.mark.parametrize("name", sorted(CELLS))
def test_built_cell_has_every_port_on_metal(built, name):
    ports = [port for port, _ in CELLS[name].ports]
    gds = built / f"{name}.gds"
    check_pins(gds, name, ports)
    assert set(port_labels(gds, name)) == set(ports)
    assert (built / f"{name}.mag").is_file()


@pytest.mark.parametrize("name", sorted(CELLS))
def test_thick_oxide_marker_covers_native_cascodes_only(built, name):
    cell = CELLS[name]
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    top = layout.cell(name)
    diff, poly, hvi = (region(layout, top, pair) for pair in (DIFF, POLY, HVI))
    gates = (poly & diff).merged()
    native = [part for part in cell.devices if part.model == NATIVE_CASCODE]

    if not native:
        assert hvi.is_empty()
        return

    inside = [gate for gate in gates.each() if (db.Region(gate) - hvi).is_empty()]
    crossing = gates.interacting(hvi) - db.Region(inside)
    assert crossing.is_empty(), "a thin gate touches the thick-oxide marker"
    assert len(inside) == sum(part.nf for part in native)

    # every native finger shows up under the marker with its own length and width
    dbu = layout.dbu
    found = sorted((round(gate.bbox().width() * dbu, 3), round(gate.bbox().height() * dbu, 3)) for gate in inside)
    expected = sorted((part.l, round(part.w / part.nf, 3)) for part in native for _ in range(part.nf))
    assert found == expected

    # and their diffusion sits wholly inside it
    native_diff = diff.interacting(db.Region(inside))
    assert (native_diff - hvi).is_empty()


# source matrix

def test_latch_script_asks_for_the_shield(tmp_path):
    latch = next(cell for cell in core_cells(SIZING, "dac8") if cell.name == "dac8_latch")
    script = cell_script(latch, tmp_path, tmp_path / "a.mag", tmp_path / "a.gds", floorplan.LATCH_SIDES,
                         floorplan.LATCH_SHIELD)
    assert script.count("{vss {dp dn mdp1 mdn1}}") == 1
    with pytest.raises(LayoutError, match="does not have: mx"):
        cell_script(latch, tmp_path, tmp_path / "a.mag", tmp_path / "a.gds", floorplan.LATCH_SIDES, ("vss", ["mx"]))
    with pytest.raises(LayoutError, match="needs port sides"):
        cell_script(latch, tmp_path, tmp_path / "a.mag", tmp_path / "a.gds", None, floorplan.LATCH_SHIELD)


def test_built_latch_has_a_shield_track_across_its_tracks(root):
    # the core build's latch: a met1 track above the devices that runs the width of the track rows
    gds = root / "build" / "dac8" / "layout" / "dac8_latch.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run tersize build designs/dac8 first")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("dac8_latch")
    device_top = region(layout, top, DIFF).bbox().top
    width = top.bbox().width()
    spans = [shape.bbox().width() for shape in region(layout, top, (68, 20)).each()
             if shape.bbox().bottom > device_top and shape.bbox().height() < 500]
    assert max(spans) > 0.9 * width


def test_array_has_every_port_on_metal(built):
    check_pins(built / "dac8_array.gds", ARRAY.name, [port for port, _ in ARRAY.ports])


def test_array_places_the_source_cell_once_in_every_slot(built):
    layout = db.Layout()
    layout.read(str(built / "dac8_array.gds"))
    top = layout.cell(ARRAY.name)
    places = [instance.dcplx_trans.disp for instance in top.each_inst()]
    assert {layout.cell(instance.cell_index).name for instance in top.each_inst()} == {"dac8_array__MU"}
    assert len(places) == len(ARRAY.devices) == 18 * 18

    # one pitch in each direction
    for values in ({round(place.x, 3) for place in places}, {round(place.y, 3) for place in places}):
        ordered = sorted(values)
        steps = {round(b - a, 3) for a, b in zip(ordered, ordered[1:])}
        assert len(ordered) == 18 and len(steps) == 1


def test_array_vss_links_are_one_width_for_units_and_dummies(built):
    # Every slot joins its source column to the vss strap below it, and a dummy its drain column
    # as well, each by a met1 link of the column's width, drawn in the array's own cell.
    layout = db.Layout()
    layout.read(str(built / "dac8_array.gds"))
    top = layout.cell(ARRAY.name)
    boxes = [shape.bbox() for shape in top.shapes(layout.layer(68, 20)).each()]
    # Magic writes the paint as maximal rectangles, so a link starts at the top of its strap
    straps = [box for box in boxes if box.width() > 100000]
    tops, left, right = {box.top for box in straps}, min(box.left for box in straps), max(box.right for box in straps)

    # the ring's sides, where the straps end, are not links
    links = [box for box in boxes if box.bottom in tops and box.height() > box.width() and box.width() < 1000
             and box.left > left + 2000 and box.right < right - 2000]
    # one row's links do not start on a strap top and fall outside the filter above
    assert {box.width() for box in links} == {230}
    assert len(links) >= len(ARRAY.devices)


def test_array_check_offsets_match_the_slot_plan(built):
    from tersize.arraycheck import check
    from tersize.matrix import slot_segments

    report = check(built / "dac8_array.gds", cell=ARRAY.name)
    assert report.passed, report.failures

    # centroid of each segment's slots, in pitches from the middle of the 16 x 16 matrix
    plan = {}
    for (row, column), segment in slot_segments().items():
        plan.setdefault(segment, []).append((column - 7.5, row - 7.5))
    for segment in report.segments:
        slots = plan[segment.name]
        assert segment.units == len(slots)
        assert segment.dx_pitch == pytest.approx(sum(x for x, _ in slots) / len(slots), abs=1e-6)
        assert segment.dy_pitch == pytest.approx(sum(y for _, y in slots) / len(slots), abs=1e-6)
    assert {segment.name for segment in report.segments} == set(plan) - {"dummy"}


def test_core_places_every_block_once(built):
    core = next(cell for cell in core_cells(SIZING, "dac8") if cell.name == "dac8_core")
    layout = db.Layout()
    layout.read(str(built / "dac8_core.gds"))
    placed = sorted(layout.cell(instance.cell_index).name for instance in layout.cell(core.name).each_inst())
    assert placed == sorted(block.cell for block in core.blocks)
    check_pins(built / "dac8_core.gds", core.name, port_names(core))


@pytest.mark.parametrize("name, slot", [("U_3_m1", (3, -1)), ("D_m1_16", (-1, 16)), ("U_0_0", (0, 0))])
def test_slot_of_reads_the_device_name(name, slot):
    assert slot_of(name) == slot


@pytest.mark.parametrize("name", ["U_3", "U_a_1", "MS", "U_1_2_3"])
def test_slot_of_refuses_other_names(name):
    with pytest.raises(LayoutError, match="names no slot"):
        slot_of(name)


def test_array_script_refuses_mixed_source_sizes(tmp_path):
    devices = list(ARRAY.devices)
    devices[5] = replace(devices[5], l=devices[5].l * 2)
    with pytest.raises(LayoutError, match="mixes source sizes"):
        array_script(replace(ARRAY, devices=devices), tmp_path, tmp_path / "a.mag", tmp_path / "a.gds")


def resized_array(segment: str, **size):
    sizing = json.loads(json.dumps(SIZING))
    sizing["segments"][segment]["source"].update(size)
    return next(cell for cell in core_cells(sizing, "dac8") if cell.name == "dac8_array")


def test_array_script_draws_one_source_cell_for_one_size(tmp_path):
    script = array_script(ARRAY, tmp_path, tmp_path / "a.mag", tmp_path / "a.gds")
    assert [line.split()[1] for line in script.splitlines() if "tersize::device " in line] == ["MU"]
    slots = [line.split() for line in script.splitlines() if "tersize::array::slot " in line]
    assert len(slots) == 18 * 18 and {len(words) for words in slots} == {4}


def test_array_script_draws_a_cell_for_each_source_size(tmp_path):
    array = resized_array("s7", w=2.0)
    script = array_script(array, tmp_path, tmp_path / "a.mag", tmp_path / "a.gds")
    devices = [line.split() for line in script.splitlines() if "tersize::device " in line]
    assert [(words[1], words[3]) for words in devices] == [("MU", f"{SIZING['unit']['source']['w']:g}"), ("MU2", "2")]
    slots = [line.split() for line in script.splitlines() if "tersize::array::slot " in line]
    assert sorted(words[3] for words in slots if len(words) == 5) == ["s7"] * 16
    assert {words[4] for words in slots if len(words) == 5} == {"MU2"}


def test_array_script_refuses_a_unit_past_the_dummies(tmp_path):
    devices = list(ARRAY.devices)
    index = next(index for index, part in enumerate(devices) if part.name.startswith("U_"))
    devices[index] = replace(devices[index], w=round(devices[index].w + 0.01, 4))
    with pytest.raises(LayoutError, match="does not fit the slot of the unit source"):
        array_script(replace(ARRAY, devices=devices), tmp_path, tmp_path / "a.mag", tmp_path / "a.gds")


@pytest.fixture(scope="module")
def narrowed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("narrowed")
    array = resized_array("s7", w=2.0)
    return array, layout_module.draw(array, array_script, folder), folder


def test_narrowed_segment_is_drawn_clean_and_centred(narrowed):
    from tersize.arraycheck import check

    array, gds, folder = narrowed
    log = (folder / "work" / array.name / f"{array.name}.log").read_text()
    assert f"tersize: {array.name} drc count 0" in log

    # the narrow cell sits in exactly the slots of s7, with its channel on the slot's centre line
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(array.name)
    diff = layout.layer(*DIFF)
    centres = {}
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        box = db.Region(child.begin_shapes_rec(diff)).bbox().transformed(instance.trans)
        centres.setdefault(child.name, []).append((box.center().y * layout.dbu, box.height() * layout.dbu))
    assert sorted(centres) == ["dac8_array__MU", "dac8_array__MU2"] and len(centres["dac8_array__MU2"]) == 16
    rows = {round(y, 3) for y, _ in centres["dac8_array__MU"]}
    assert {round(y, 3) for y, _ in centres["dac8_array__MU2"]} <= rows
    assert {round(height, 3) for _, height in centres["dac8_array__MU2"]} == {2.0}
    assert {round(height, 3) for _, height in centres["dac8_array__MU"]} == {SIZING["unit"]["source"]["w"]}

    # every unit still reaches vbias and its own segment, and s7 stays on its centroid
    report = check(gds, cell=array.name)
    assert report.passed, report.failures
    assert {segment.name: segment.units for segment in report.segments}["s7"] == 16
    s7 = next(segment for segment in report.segments if segment.name == "s7")
    assert abs(s7.dx_pitch) < 1e-6 and abs(s7.dy_pitch) < 1e-6


# check_pins on small drawn layouts

@pytest.mark.parametrize("case", [name for name, case in PROBE["cases"].items() if case["pass"]])
def test_check_pins_accepts(tmp_path, case):
    gds = draw_probe(tmp_path / f"{case}.gds", PROBE["cases"][case]["labels"])
    check_pins(gds, PROBE["cell"], PROBE["ports"])


@pytest.mark.parametrize("case", [name for name, case in PROBE["cases"].items() if not case["pass"]])
def test_check_pins_refuses(tmp_path, case):
    gds = draw_probe(tmp_path / f"{case}.gds", PROBE["cases"][case]["labels"])
    with pytest.raises(LayoutError):
        check_pins(gds, PROBE["cell"], PROBE["ports"])


def test_metal_label_wins_in_either_order(tmp_path):
    for case in ("metal_then_poly", "poly_then_metal"):
        gds = draw_probe(tmp_path / f"{case}.gds", PROBE["cases"][case]["labels"])
        assert port_labels(gds, PROBE["cell"])["vss"] == "68/5"


def test_check_pins_refuses_wrong_top_cell(tmp_path):
    gds = draw_probe(tmp_path / "complete.gds", PROBE["cases"]["complete"]["labels"])
    with pytest.raises(LayoutError, match="no cell"):
        check_pins(gds, "nocell", PROBE["ports"])


def test_check_pins_refuses_missing_file(tmp_path):
    with pytest.raises(LayoutError, match="no layout"):
        check_pins(tmp_path / "absent.gds", PROBE["cell"], PROBE["ports"])


def test_check_pins_refuses_garbled_file():
    with pytest.raises(LayoutError, match="cannot read"):
        check_pins(CASES / "garbled.txt", PROBE["cell"], PROBE["ports"])


def test_check_pins_refuses_truncated_stream(tmp_path):
    gds = draw_probe(tmp_path / "whole.gds", PROBE["cases"]["complete"]["labels"])
    cut = tmp_path / "cut.gds"
    cut.write_bytes(gds.read_bytes()[:100])
    with pytest.raises(LayoutError):
        check_pins(cut, PROBE["cell"], PROBE["ports"])


# build failures

def test_build_fails_when_the_generator_fails(tmp_path, monkeypatch):
    from tersize import magic

    for module in (layout_module, magic):
        monkeypatch.setattr(module, "generator_tcl", lambda name="tersize.tcl": CASES / "broken.tcl")
    with pytest.raises(LayoutError, match="exited with 1"):
        build_layouts(SIZING, tmp_path / "dac8")


def test_build_fails_without_magic(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="not on PATH"):
        build_layouts(SIZING, tmp_path / "dac8")


def test_build_fails_without_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(PdkError, match="no sky130A kit"):
        build_layouts(SIZING, tmp_path / "dac8")


# Magic saves a cell on the coarsest grid that holds it: a 2.07 um device has no magscale line
# in its file, a 2.0 um one has magscale 1 2, and both must read back at their true size.
@pytest.mark.parametrize("width", [2.0, 2.07])
def test_device_outline_is_read_at_its_true_size(tmp_path, width):
    import subprocess

    script = tmp_path / "probe.tcl"
    script.write_text(
        f"source {layout_module.generator_tcl()}\n"
        f"tersize::begin probe {tmp_path / 'cells'}\n"
        f"tersize::device MC nfet_01v8_lvt {width} 1 1 nc vcas ns vss\n"
        'puts "BBOX $tersize::device(MC,bbox)"\n'
        'puts "CONTACTS $tersize::device(MC,contacts)"\n'
        "quit -noprompt\n")
    (tmp_path / "cells").mkdir()
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                         capture_output=True, text=True, timeout=120)
    lines = dict(line.split(" ", 1) for line in run.stdout.splitlines() if line.startswith(("BBOX ", "CONTACTS ")))
    x1, y1, x2, y2 = (float(value) for value in lines["BBOX"].split())
    # the diffusion is W tall, with the kit's gate contact and poly end above and below it
    assert y2 - y1 == pytest.approx(width + 0.57, abs=0.01)
    # the two contact columns of a 1 um gate lie 1.29 um apart
    first, second = (float(word) for word in lines["CONTACTS"].replace("{", "").split()[0::3])
    assert second - first == pytest.approx(1.29, abs=0.01)


def test_repeatable_magic_run_needs_setarch(tmp_path, monkeypatch):
    from tersize import magic

    real = magic.shutil.which
    monkeypatch.setattr(magic.shutil, "which", lambda name: None if name == "setarch" else real(name))
    script = tmp_path / "run.tcl"
    script.write_text("exit 0\n")
    with pytest.raises(magic.LayoutError, match="setarch is not on PATH"):
        magic.run_magic(script, tmp_path, tmp_path / "run.log", repeatable=True)


def test_two_nets_that_do_not_overlap_share_a_track_row(tmp_path):
    from tersize.cells import Cell, device

    # n1 joins the first two drains and n2 the last two, so their tracks can lie in one row
    size = {"model": "nfet_01v8", "w": 1.0, "l": 0.15, "nf": 1}
    devices = [device(f"M{index}", net, "g", "vss", "vss", size) for index, net in
               enumerate(["n1", "n1", "n2", "n2"], start=1)]
    cell = Cell("packing", [("n1", "inout"), ("n2", "inout"), ("g", "in"), ("vss", "inout")], devices)
    gds = layout_module.draw(cell, cell_script, tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("packing")
    device_top = region(layout, top, DIFF).bbox().top
    rows = {}
    for shape in region(layout, top, (68, 20)).each():
        box = shape.bbox()
        if box.bottom > device_top and box.height() < 500:
            rows.setdefault(box.bottom, []).append(box)

    # the lowest row holds the gate bars, the rows above it the tracks
    tracks = [rows[bottom] for bottom in sorted(rows)[1:]]
    assert len(tracks) == 2 and sorted(len(row) for row in tracks) == [1, 2], rows


@pytest.mark.parametrize("name", ["dac8_latch", "dac8_decoder", "dac8_switch16"])
def test_tap_strips_have_a_contact_every_tap_step(root, name):
    # the generator's tap_step of 5 um, with 10 nm for the grid
    gds = root / "build" / "dac8" / "layout" / f"{name}.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run tersize build designs/dac8 first")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(name)
    contacts = db.Region(top.begin_shapes_rec(layout.layer(66, 44)))
    strips = [strip for strip in region(layout, top, (65, 44)).each() if strip.bbox().width() > 2000]
    assert strips
    for strip in strips:
        box = strip.bbox()
        xs = sorted(contact.bbox().center().x for contact in (contacts & db.Region(strip)).each())
        assert len(xs) >= 2
        assert xs[0] - box.left <= 300 and box.right - xs[-1] <= 300
        assert max(b - a for a, b in zip(xs, xs[1:])) <= 5010

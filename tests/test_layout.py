import json
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from tersize import layout as layout_module
from tersize.cells import NATIVE_CASCODE, core_cells, design_cells, port_names
from tersize.layout import LayoutError, array_script, build_layouts, check_pins, port_labels, slot_of
from tersize.pdk import PdkError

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
    monkeypatch.setattr(layout_module, "generator_tcl", lambda name="tersize.tcl": CASES / "broken.tcl")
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
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(layout_module.magicrc()), str(script)],
                         capture_output=True, text=True, timeout=120)
    lines = dict(line.split(" ", 1) for line in run.stdout.splitlines() if line.startswith(("BBOX ", "CONTACTS ")))
    x1, y1, x2, y2 = (float(value) for value in lines["BBOX"].split())
    # the diffusion is W tall, with the kit's gate contact and poly end above and below it
    assert y2 - y1 == pytest.approx(width + 0.57, abs=0.01)
    # the two contact columns of a 1 um gate lie 1.29 um apart
    first, second = (float(word) for word in lines["CONTACTS"].replace("{", "").split()[0::3])
    assert second - first == pytest.approx(1.29, abs=0.01)

"""Tests of the core's picture and its area by function."""

import re
from pathlib import Path

import pytest

from tersize.coreview import CoreViewError, Placed, area_by_function, aspect, function_of, main, read_core, render

ROOT = Path(__file__).resolve().parents[1]


def test_cells_go_to_their_functions():
    assert [function_of(name) for name in ("dac8_array", "dac8_switch16", "dac8_switch1", "dac8_latch",
                                           "dac8_decoder", "dac8_bias")] == \
        ["matrix", "slices", "slices", "slices", "decoder", "bias"]


def test_unknown_cell_fails():
    with pytest.raises(CoreViewError, match="dac8_pad"):
        function_of("dac8_pad")


def test_area_by_function_against_hand():
    placed = [Placed("dac8_array", 10, 5, 1), Placed("dac8_latch", 2, 3, 4), Placed("dac8_switch16", 1, 2, 3),
              Placed("dac8_decoder", 4, 1, 1), Placed("dac8_bias", 1, 1, 1)]
    areas = area_by_function(placed, 20, 10)
    assert areas == {"matrix": 50, "slices": 30, "decoder": 4, "bias": 1, "routing": 115}


def test_cells_just_past_the_box_fail():
    # 200.01 um2 of cells in a box of 200 um2, and exactly 200 um2
    with pytest.raises(CoreViewError, match="more than the core's box"):
        area_by_function([Placed("dac8_array", 20.001, 10, 1)], 20, 10)
    assert area_by_function([Placed("dac8_array", 20, 10, 1)], 20, 10)["routing"] == 0


@pytest.mark.parametrize("cell", [Placed("dac8_latch", 0, 3, 1), Placed("dac8_latch", 2, 3, 0)])
def test_a_cell_without_area_fails(cell):
    with pytest.raises(CoreViewError, match="no area"):
        area_by_function([cell], 20, 10)


@pytest.mark.parametrize("width, height", [(0, 10), (10, -1)])
def test_a_core_without_size_fails(width, height):
    with pytest.raises(CoreViewError):
        area_by_function([], width, height)
    with pytest.raises(CoreViewError):
        aspect(width, height)


def test_aspect_is_long_over_short_in_both_orders():
    assert aspect(977.58, 230.15) == pytest.approx(4.2476, rel=1e-4)
    assert aspect(230.15, 977.58) == pytest.approx(4.2476, rel=1e-4)


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(CoreViewError, match="no layout"):
        read_core(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(CoreViewError):
        read_core(garbled)
    assert main([str(garbled)]) == 1


def test_built_core_box_against_its_lef(built_design):
    # Magic's abstract of the core gives its size a second way
    name, width, height, placed = read_core(built_design / "layout" / "dac8_core.gds")
    lef = (built_design / "lef" / "dac8_core.lef").read_text()
    lef_width, lef_height = map(float, re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef).groups())
    assert name == "dac8_core"
    assert width == pytest.approx(lef_width, rel=0.01)
    assert height == pytest.approx(lef_height, rel=0.01)
    counts = {cell.cell: cell.count for cell in placed}
    assert counts["dac8_latch"] == 19 and counts["dac8_switch16"] == 15 and counts["dac8_array"] == 1


def test_render_of_the_built_core_stays_small(built_design, tmp_path):
    size = render(built_design / "layout" / "dac8_core.gds", tmp_path / "core.png", 1600)
    assert 1000 < size <= 200_000
    assert (tmp_path / "core.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_render_without_the_kit_fails(built_design, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(CoreViewError, match="nokit"):
        render(built_design / "layout" / "dac8_core.gds", tmp_path / "core.png")
    assert not (tmp_path / "core.png").exists()

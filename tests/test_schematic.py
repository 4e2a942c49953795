import json
import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from tersize.schematic import (check_netlist, core_cells, design_cells, size_of, slot_segments, symbol_text,
                               unit_cell)
from tersize.spice import read_subckts

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "designs/dac8/sizing.json").read_text())
NETLISTS = ROOT / "build/dac8/netlist"
CASES = ROOT / "tests/cases/schematic"


def built(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run tersize build designs/dac8 first")
    return path.read_text()


@pytest.mark.parametrize("cell", design_cells(SIZING, "dac8"), ids=lambda cell: cell.name)
def test_built_netlists_match_sizing(cell):
    check_netlist(cell, built(cell.name), NETLISTS / f"{cell.name}.spice")


def test_cells_and_cascodes():
    cells = {cell.name: cell for cell in design_cells(SIZING, "dac8")}
    assert sorted(cells) == ["dac8_bias", "dac8_bias_nvt", "dac8_unit", "dac8_unit_nvt"]
    cascode = {part.name: part.model for part in cells["dac8_unit_nvt"].devices}["MC"]
    assert cascode == "nfet_03v3_nvt"
    assert {part.name: part.model for part in cells["dac8_unit"].devices}["MC"] == "nfet_01v8_lvt"


def test_generator_line_first():
    for cell in ("dac8_unit", "dac8_bias"):
        assert built(cell).splitlines()[0].startswith("* written by tersize build")
        schematic = (ROOT / f"build/dac8/xschem/{cell}.sch").read_text()
        assert schematic.splitlines()[0].startswith("* written by tersize build")


def test_wrong_size_fails():
    cell = unit_cell("dac8_unit", SIZING, "nfet_01v8_lvt")
    source = SIZING["unit"]["source"]
    line = f"XMS ns vbias vss vss sky130_fd_pr__nfet_01v8_lvt L={source['l']:.10g} W="
    text = built("dac8_unit").replace(f"{line}{source['w']:.10g} ", f"{line}{source['w'] + 0.1:.10g} ")
    assert text != built("dac8_unit")
    with pytest.raises(RuntimeError, match="XMS"):
        check_netlist(cell, text, Path("altered"))


def test_swapped_ports_fail():
    cell = unit_cell("dac8_unit", SIZING, "nfet_01v8_lvt")
    text = built("dac8_unit").replace(".subckt dac8_unit outp outn ", ".subckt dac8_unit outn outp ")
    with pytest.raises(RuntimeError, match="ports"):
        check_netlist(cell, text, Path("altered"))


def test_missing_device_fails():
    cell = unit_cell("dac8_unit", SIZING, "nfet_01v8_lvt")
    text = (CASES / "unit_without_switch.spice").read_text()
    with pytest.raises(RuntimeError, match="devices"):
        check_netlist(cell, text, CASES / "unit_without_switch.spice")


def test_sizing_errors():
    with pytest.raises(ValueError):
        size_of(SIZING, "unit.nothing")
    broken = json.loads(json.dumps(SIZING))
    broken["unit"]["source"]["nf"] = 0
    with pytest.raises(ValueError):
        size_of(broken, "unit.source")
    broken["cascode"] = "nokit_nfet"
    with pytest.raises(ValueError):
        design_cells(broken, "dac8")


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        read_subckts("+ W=2\n.subckt a b\n")


# Symbols

@pytest.mark.parametrize("cell", design_cells(SIZING, "dac8") + core_cells(SIZING, "dac8"), ids=lambda cell: cell.name)
def test_symbol_pins_lie_within_the_box(cell):
    text = symbol_text(cell, "test")

    # the box is the four lines that run between x = -60 and 60; the pin stubs reach out to 80
    box = [[float(value) for value in line] for line in re.findall(r"^L 4 (\S+) (\S+) (\S+) (\S+) \{\}$", text, re.M)]
    box = [line for line in box if abs(line[0]) == abs(line[2]) == 60]
    assert len(box) == 4
    top, bottom = min(min(line[1], line[3]) for line in box), max(max(line[1], line[3]) for line in box)

    pins = re.findall(r"^B 5 \S+ (\S+) \S+ (\S+) \{name=(\S+) ", text, re.M)
    assert [name for _, _, name in pins] == [port for port, _ in cell.ports]
    outside = [name for y1, y2, name in pins if not top < (float(y1) + float(y2)) / 2 < bottom]
    assert outside == [], f"pins beyond the box ({top} to {bottom}): {outside}"


# Source matrix with fewer binary bits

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

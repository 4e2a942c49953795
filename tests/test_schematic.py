import json
import shutil
from pathlib import Path

import pytest

from tersize.schematic import check_netlist, design_cells, size_of, unit_cell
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

import json
import re
from pathlib import Path

import pytest

from tersize.cells import Block, Cell, core_cells, design_cells, unit_cell
from tersize.spice import read_subckts
from tersize.xschem import check_netlist, kit_xschem, run_xschem, schematic_text, symbol_text, xschem_home

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "designs/dac8/sizing.json").read_text())
NETLISTS = ROOT / "build/dac8/netlist"
CASES = ROOT / "tests/cases/xschem"
CELLS = {cell.name: cell for cell in design_cells(SIZING, "dac8") + core_cells(SIZING, "dac8")}
NEW_CELLS = [cell.name for cell in core_cells(SIZING, "dac8")]


# Built netlists

@pytest.mark.parametrize("cell", design_cells(SIZING, "dac8"), ids=lambda cell: cell.name)
def test_built_netlists_match_sizing(netlist, cell):
    check_netlist(cell, netlist(cell.name), NETLISTS / f"{cell.name}.spice")


@pytest.mark.parametrize("name", NEW_CELLS)
def test_built_netlists_match_cells(netlist, name):
    check_netlist(CELLS[name], netlist(name), NETLISTS / f"{name}.spice", CELLS)


def test_generator_line_first(netlist):
    for cell in ("dac8_unit", "dac8_bias"):
        assert netlist(cell).splitlines()[0].startswith("* written by tersize build")
        schematic = (ROOT / f"build/dac8/xschem/{cell}.sch").read_text()
        assert schematic.splitlines()[0].startswith("* written by tersize build")


# Faults the checker must catch

def test_wrong_size_fails(netlist):
    cell = unit_cell("dac8_unit", SIZING, "nfet_01v8_lvt")
    source = SIZING["unit"]["source"]
    line = f"XMS ns vbias vss vss sky130_fd_pr__nfet_01v8_lvt L={source['l']:.10g} W="
    text = netlist("dac8_unit").replace(f"{line}{source['w']:.10g} ", f"{line}{source['w'] + 0.1:.10g} ")
    assert text != netlist("dac8_unit")
    with pytest.raises(RuntimeError, match="XMS"):
        check_netlist(cell, text, Path("altered"))


def test_swapped_ports_fail(netlist):
    cell = unit_cell("dac8_unit", SIZING, "nfet_01v8_lvt")
    text = netlist("dac8_unit").replace(".subckt dac8_unit outp outn ", ".subckt dac8_unit outn outp ")
    with pytest.raises(RuntimeError, match="ports"):
        check_netlist(cell, text, Path("altered"))


def test_missing_device_fails():
    cell = unit_cell("dac8_unit", SIZING, "nfet_01v8_lvt")
    text = (CASES / "unit_without_switch.spice").read_text()
    with pytest.raises(RuntimeError, match="devices"):
        check_netlist(cell, text, CASES / "unit_without_switch.spice")


def test_garbled_netlist_fails():
    with pytest.raises(ValueError):
        read_subckts("+ W=2\n.subckt a b\n")


CASE_CELLS = {cell.name: cell for cell in core_cells(json.loads((CASES / "sizing.json").read_text()), "dac8")}
FAULTS = {
    "switch4_wrong_cascode": ("dac8_switch4", "XMC", "sky130_fd_pr__nfet_01v8 ", f"sky130_fd_pr__{SIZING['cascode']} "),
    "latch_crossed_driver": ("dac8_latch", "XMDPN1", "XMDPN1 dp rb ", "XMDPN1 dp sb "),
}


@pytest.mark.parametrize("case", list(FAULTS))
def test_faulty_case_fails(case):
    cell, device, _, _ = FAULTS[case]
    path = CASES / f"{case}.spice"
    with pytest.raises(RuntimeError, match=device):
        check_netlist(CASE_CELLS[cell], path.read_text(), path, CASE_CELLS)


@pytest.mark.parametrize("case", list(FAULTS))
def test_case_passes_once_repaired(case):
    # the fault is the only difference from a correct netlist
    cell, device, wrong, right = FAULTS[case]
    lines = (CASES / f"{case}.spice").read_text().splitlines()
    repaired = [line.replace(wrong, right) if line.startswith(f"{device} ") else line for line in lines]
    assert repaired != lines
    check_netlist(CASE_CELLS[cell], "\n".join(repaired), Path(case), CASE_CELLS)


def test_wrong_instance_fails(netlist):
    text = netlist("dac8_core")
    wrong_cell = re.sub(r"^(XS_t3 .*) dac8_switch16$", r"\1 dac8_switch8", text, flags=re.M)
    wrong_node = re.sub(r"^XL_b2 d\[2\] clk", "XL_b2 d[3] clk", text, flags=re.M)
    assert wrong_cell != text and wrong_node != text
    with pytest.raises(RuntimeError, match="XS_t3"):
        check_netlist(CELLS["dac8_core"], wrong_cell, Path("altered"), CELLS)
    with pytest.raises(RuntimeError, match="XL_b2"):
        check_netlist(CELLS["dac8_core"], wrong_node, Path("altered"), CELLS)


def test_wrong_child_definition_fails(netlist):
    text = netlist("dac8_core")
    altered = re.sub(r"^(XMDNP2 dn) dp ", r"\1 sb ", text, flags=re.M)
    assert altered != text
    with pytest.raises(RuntimeError, match="XMDNP2"):
        check_netlist(CELLS["dac8_core"], altered, Path("altered"), CELLS)
    missing = text.replace(".subckt dac8_decoder", ".subckt dac8_other")
    with pytest.raises(RuntimeError, match="no .subckt dac8_decoder"):
        check_netlist(CELLS["dac8_core"], missing, Path("altered"), CELLS)
    with pytest.raises(RuntimeError, match="no cell"):
        check_netlist(CELLS["dac8_core"], text, Path("altered"))


def test_stray_element_fails(netlist):
    text = netlist("dac8_switch1").replace(".ends", "R1 outp outn 1k\n.ends")
    with pytest.raises(RuntimeError, match="no instance"):
        check_netlist(CELLS["dac8_switch1"], text, Path("altered"), CELLS)


def test_bus_ports_out_of_order_fail(netlist):
    text = netlist("dac8_core").replace("d[7] d[6]", "d[6] d[7]", 1)
    with pytest.raises(RuntimeError, match="ports"):
        check_netlist(CELLS["dac8_core"], text, Path("altered"), CELLS)


def test_segment_source_reaches_the_netlist_of_its_units(tmp_path):
    sizing = json.loads(json.dumps(SIZING))
    sizing["segments"]["s7"]["source"]["w"] = 2.0
    array = next(cell for cell in core_cells(sizing, "dac8") if cell.name == "dac8_array")
    schematic = tmp_path / f"{array.name}.sch"
    schematic.write_text(schematic_text(array, kit_xschem(), "test", {array.name: array}))
    text = run_xschem(schematic, tmp_path / f"{array.name}.spice", [tmp_path], xschem_home(tmp_path), subckt=True)
    check_netlist(array, text, tmp_path / f"{array.name}.spice")

    widths = {}
    for name, instance in read_subckts(text)[array.name].instances.items():
        owner = instance.nodes[0] if name.startswith("XU_") else "dummy"
        widths.setdefault(float(instance.params["w"]), set()).add(owner)
    assert widths == {2.0: {"s7"}, SIZING["unit"]["source"]["w"]: set(SIZING["segments"]) - {"s7"} | {"dummy"}}


# Schematics and symbols

def test_schematic_refuses_unknown_or_misfit_instances():
    kit = kit_xschem()
    core = CELLS["dac8_core"]
    with pytest.raises(ValueError, match="no cell"):
        schematic_text(core, kit, "test")
    short = Cell("short", core.ports, [], [Block("XL", "dac8_latch", ["d", "clk"])])
    with pytest.raises(ValueError, match="2 nodes"):
        schematic_text(short, kit, "test", CELLS)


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

from pathlib import Path

import numpy as np
import pytest

from tersize.extraction import ExtractionError, read_netlist, reduce, write_netlist

CASES = Path(__file__).resolve().parent / "cases" / "extraction"
PORTS = ["a", "y", "vdd", "vss"]


def netlists(tmp_path, merge="10", edit=None):
    text = (CASES / "resist.spice").read_text().replace("MERGE", merge)
    plain = (CASES / "plain.spice").read_text()
    if edit:
        text, plain = edit(text, plain)
    (tmp_path / "resist.spice").write_text(text)
    (tmp_path / "plain.spice").write_text(plain)
    return read_netlist(tmp_path / "resist.spice"), read_netlist(tmp_path / "plain.spice")


def resistance(resistors, a, b):
    """Resistance between two nodes of a resistor network, from its Laplacian."""
    nodes = sorted({node for x, y, _ in resistors for node in (x, y)})
    index = {node: place for place, node in enumerate(nodes)}
    laplacian = np.zeros((len(nodes), len(nodes)))
    for x, y, ohms in resistors:
        i, j = index[x], index[y]
        laplacian[i, i] += 1 / ohms
        laplacian[j, j] += 1 / ohms
        laplacian[i, j] -= 1 / ohms
        laplacian[j, i] -= 1 / ohms
    inverse = np.linalg.pinv(laplacian)
    i, j = index[a], index[b]
    return inverse[i, i] + inverse[j, j] - 2 * inverse[i, j]


def test_inner_nodes_go_and_every_terminal_keeps_its_resistance(tmp_path):
    resist, plain = netlists(tmp_path, merge="60")
    reduced = reduce(resist, plain, merge_ohms=30)
    kept = {node for x, y, _ in reduced.resistors for node in (x, y)}
    assert kept == {"a", "a.t0", "a.t1", "y", "y.t0", "y.t1"}
    for a, b in (("a", "a.t0"), ("a", "a.t1"), ("a.t0", "a.t1"), ("y", "y.t1")):
        assert resistance(reduced.resistors, a, b) == pytest.approx(resistance(resist.resistors, a, b), rel=1e-9)
    # by hand: a.n0 leaves 160 ohm from a to a.n1, whose star of 160, 200 and 300 ohm becomes a mesh
    total = 1 / 160 + 1 / 200 + 1 / 300
    direct = {frozenset((x, y)): ohms for x, y, ohms in reduced.resistors}
    assert direct[frozenset(("a", "a.t0"))] == pytest.approx(total / (1 / 160 * 1 / 200))


@pytest.mark.parametrize("merge, merged", [("29.9", True), ("30.1", False)])
def test_pieces_under_the_merge_limit_join(tmp_path, merge, merged):
    resist, plain = netlists(tmp_path, merge=merge)
    reduced = reduce(resist, plain, merge_ohms=30)
    nodes = {node for x, y, _ in reduced.resistors for node in (x, y)}

    # a merged piece takes its resistor out of every path through it
    shorted = [(x, y, ohms) for x, y, ohms in resist.resistors if ohms >= 30 or x[0] != "a"]
    shorted = [("a" if x == "a.n0" else x, "a" if y == "a.n0" else y, ohms) for x, y, ohms in shorted]
    expected = resistance(shorted if merged else resist.resistors, "a", "a.t0")
    assert resistance(reduced.resistors, "a", "a.t0") == pytest.approx(expected, rel=1e-9)

    # y.t0 to y.t1 is 40 ohm, so y's pieces stay apart either way
    assert {"y", "y.t0", "y.t1"} <= nodes


def test_capacitance_comes_from_the_plain_extraction(tmp_path):
    resist, plain = netlists(tmp_path)
    reduced = reduce(resist, plain)
    assert sum(farads for *_, farads in reduced.capacitors) == pytest.approx(9e-15)
    between = sum(farads for a, b, farads in reduced.capacitors if {a[0], b[0]} == {"a", "y"})
    assert between == pytest.approx(1e-15)
    to_ground = sum(farads for a, b, farads in reduced.capacitors if "vss" in (a, b) and "y" in (a[0], b[0]))
    assert to_ground == pytest.approx(5e-15)


def test_devices_keep_their_order_and_terminals(tmp_path):
    resist, plain = netlists(tmp_path)
    reduced = reduce(resist, plain)
    assert [device[0] for device in reduced.devices] == ["X0", "X1"]
    assert reduced.devices[0][1:5] == ["y.t0", "a.t0", "vss", "vss"]


def test_written_netlist_reads_back_in_the_schematic_port_order(tmp_path):
    resist, plain = netlists(tmp_path)
    reduced = reduce(resist, plain)
    path = tmp_path / "top.spice"
    write_netlist(reduced, ["vdd", "vss", "a", "y"], path, "top, test")
    again = read_netlist(path)
    assert again.ports == ["vdd", "vss", "a", "y"]
    assert again.devices[0][1:5] == ["y__t0", "a__t0", "vss", "vss"]
    assert len(again.resistors) == len(reduced.resistors)
    with pytest.raises(ExtractionError, match="are not the schematic's"):
        write_netlist(reduced, ["vdd", "vss", "a", "z"], path, "top, test")


@pytest.mark.parametrize("edit, message", [
    (lambda r, p: (r.replace("R4 y y.t0 50", "R4 y y.t0 fifty"), p), "'fifty' is not a value"),
    (lambda r, p: (r.replace("R4 y y.t0 50", "R4 y a.t0 50"), p), "a resistor joins two nets"),
    (lambda r, p: (r.replace("R4 y y.t0 50", "R4 y y.t0 0"), p), "a resistor of 0"),
    (lambda r, p: (r.replace("R5 y.t0 y.t1 40", "R5 y.t0 z.t1 40"), p), "belongs to no net"),
    (lambda r, p: (r, p.replace("w=3 l=0.15", "w=2 l=0.15")), "different devices"),
    (lambda r, p: (r, p.replace("X0 y a vss", "X0 a y vss")), "sits on other nets"),
    (lambda r, p: (r, p.replace("C2 a y 1f", "C2 a q 1f")), "which no device or port holds"),
    (lambda r, p: (r, p.replace(".subckt top a y vdd vss", ".subckt top a y vss vdd")), "different ports"),
    (lambda r, p: (r.replace(".ends", ""), p), "no complete subcircuit"),
    (lambda r, p: (r.replace("C1 y.t1 vss 2f", "L1 y.t1 vss 2n"), p), "unknown element L1"),
    (lambda r, p: (r.replace("R5 y.t0 y.t1 40", "R5 y.t0 40"), p), "expected name, two nodes and a value"),
])
def test_garbled_input_fails(tmp_path, edit, message):
    with pytest.raises(ExtractionError, match=message):
        resist, plain = netlists(tmp_path, edit=edit)
        reduce(resist, plain)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no netlist"):
        read_netlist(tmp_path / "none.spice")


def test_built_core_extraction_keeps_every_device_and_all_capacitance(built_design):
    folder = built_design / "extracted"
    if not (folder / "dac8_core.spice").is_file():
        pytest.fail(f"{folder / 'dac8_core.spice'} is missing: run tersize build designs/dac8 first")
    core = read_netlist(folder / "dac8_core.spice")
    plain = read_netlist(folder / "work" / "plain.spice")
    assert core.ports == ["vdd", "vss", "d[7]", "d[6]", "d[5]", "d[4]", "d[3]", "d[2]", "d[1]", "d[0]", "clk",
                          "iref", "outp", "outn"]
    assert len(core.devices) == len(plain.devices)
    wiring = sum(farads for a, b, farads in plain.capacitors if a != b)
    assert sum(farads for *_, farads in core.capacitors) == pytest.approx(wiring, rel=1e-6)
    supplies = {node for a, b, _ in core.resistors for node in (a, b) if node.split("__")[0] in ("vdd", "vss")}
    assert not supplies and core.resistors

import random
import re
from pathlib import Path

import numpy as np
import pytest

from tersize.build import load_sizing
from tersize.cells import core_cells, port_names
from tersize.extraction import (ExtractionError, canonical, centre, extract_cell, read_netlist, read_places, reduce,
                                write_netlist)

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


# Another Magic run: other piece numbers, other device numbers, every list in another order

PIECE_WORD = re.compile(r'(?<![^\s"])([^\s"]+)\.([nt])(\d+)(?=[\s"]|$)')


def another_run(resist, plain, places, seed):
    chance = random.Random(seed)
    pieces = sorted({match.groups() for text in (resist, places) for match in PIECE_WORD.finditer(text)})
    numbers = list(range(len(pieces)))
    chance.shuffle(numbers)
    numbers = {piece: f"{piece[0]}.{piece[1]}{number}" for piece, number in zip(pieces, numbers)}

    def renumber(match):
        return numbers[match.groups()]

    resist, places = PIECE_WORD.sub(renumber, resist), PIECE_WORD.sub(renumber, places)

    def split(text):
        lines = text.splitlines()
        head = [line for line in lines if not line[:1] in ("X", "R", "C", ".")]
        return head, [line for line in lines if line[:1] == "X"], [line for line in lines if line[:1] in "RC"], \
            [line for line in lines if line.startswith(".subckt")]

    resist_head, resist_devices, resist_rest, resist_top = split(resist)
    plain_head, plain_devices, plain_rest, plain_top = split(plain)
    order = list(range(len(resist_devices)))
    chance.shuffle(order)
    chance.shuffle(resist_rest)
    chance.shuffle(plain_rest)

    def devices(lines):
        return [f"X{index} {lines[place].split(None, 1)[1]}" for index, place in enumerate(order)]

    resist = "\n".join(resist_head + resist_top + devices(resist_devices) + resist_rest + [".ends"]) + "\n"
    plain = "\n".join(plain_head + plain_top + devices(plain_devices) + plain_rest + [".ends"]) + "\n"
    place_lines = places.splitlines()
    chance.shuffle(place_lines)
    return resist, plain, "\n".join(place_lines) + "\n"


def reduced_text(folder, resist, plain, places, ports, name):
    for file, text in (("resist.spice", resist), ("plain.spice", plain), ("top.res.ext", places)):
        (folder / file).write_text(text)
    ordered = canonical(read_netlist(folder / "resist.spice"), read_netlist(folder / "plain.spice"),
                        read_places(folder / "top.res.ext"))
    write_netlist(reduce(*ordered), ports, folder / name, "test")
    return (folder / name).read_text()


def core_cell(root):
    return core_cells(load_sizing(root / "designs" / "dac8"), "dac8")[-1]


def case_texts(merge="60"):
    return ((CASES / "resist.spice").read_text().replace("MERGE", merge), (CASES / "plain.spice").read_text(),
            (CASES / "top.res.ext").read_text().replace("MERGE", merge))


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_shuffled_case_gives_the_same_netlist(tmp_path, seed):
    resist, plain, places = case_texts()
    first = reduced_text(tmp_path, resist, plain, places, PORTS, "first.spice")
    again = reduced_text(tmp_path, *another_run(resist, plain, places, seed), PORTS, "again.spice")
    assert again == first
    # a.t0 and a.t1 share a place and are told apart by their devices
    assert "a__p300_m60_0" in first and "a__p300_m60_1" in first


@pytest.mark.parametrize("seed", [11, 12])
def test_shuffled_core_extraction_gives_the_built_netlist(tmp_path, root, built_design, seed):
    work = built_design / "extracted" / "work"
    built = built_design / "extracted" / "dac8_core.spice"
    for path in (work / "resist.spice", work / "plain.spice", work / "dac8_core.res.ext", built):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run tersize build designs/dac8 first")
    texts = [(work / name).read_text() for name in ("resist.spice", "plain.spice", "dac8_core.res.ext")]
    resist, plain, places = another_run(*texts, seed)
    assert resist != texts[0]
    core = core_cell(root)
    for file, text in (("resist.spice", resist), ("plain.spice", plain), ("dac8_core.res.ext", places)):
        (tmp_path / file).write_text(text)
    ordered = canonical(read_netlist(tmp_path / "resist.spice"), read_netlist(tmp_path / "plain.spice"),
                        read_places(tmp_path / "dac8_core.res.ext"))
    write_netlist(reduce(*ordered), port_names(core), tmp_path / "again.spice", built.read_text().splitlines()[0][2:])
    assert (tmp_path / "again.spice").read_text() == built.read_text()


def test_a_second_extraction_of_the_core_is_byte_equal(tmp_path, root, built_design):
    built = built_design / "extracted" / "dac8_core.spice"
    gds = built_design / "layout" / "dac8_core.gds"
    for path in (built, gds):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run tersize build designs/dac8 first")
    core = core_cell(root)
    again = extract_cell(gds, core.name, port_names(core), ["vdd", "vss"], tmp_path / "again.spice", tmp_path / "work")
    assert again.read_bytes() == built.read_bytes()


def test_pieces_of_a_shared_place_keep_their_values(tmp_path):
    resist, plain, places = case_texts()
    reduced_text(tmp_path, resist, plain, places, PORTS, "first.spice")
    ordered, _ = canonical(read_netlist(tmp_path / "resist.spice"), read_netlist(tmp_path / "plain.spice"),
                           read_places(tmp_path / "top.res.ext"))
    values = {b: ohms for a, b, ohms in ordered.resistors if a == "a.p300_40"}
    assert sorted(values) == ["a.p300_m60_0", "a.p300_m60_1"]
    by_model = {device[5]: values[device[2]] for device in ordered.devices}
    assert by_model == {"sky130_fd_pr__nfet_01v8": 200, "sky130_fd_pr__pfet_01v8": 300}


def test_values_are_rounded_to_four_digits(tmp_path):
    resist, plain, places = case_texts()
    resist = resist.replace("R3 a.n1 a.t1 300", "R3 a.n1 a.t1 474.855")
    low = reduced_text(tmp_path, resist, plain, places, PORTS, "low.spice")
    high = reduced_text(tmp_path, resist.replace("474.855", "474.856"), plain, places, PORTS, "high.spice")
    assert low == high
    other = reduced_text(tmp_path, resist.replace("474.855", "475.5"), plain, places, PORTS, "other.spice")
    assert other != low


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('rnode "y.t1" 0 22.5 500 260 0\n', ""), "piece y.t1 has no place"),
    (lambda text: text.replace('rnode "y.t1" 0 22.5 500 260 0', 'rnode "y.t1" 0 22.5 five 260 0'), "garbled rnode"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("rnode")), "no pieces"),
])
def test_garbled_places_fail(tmp_path, edit, message):
    resist, plain, places = case_texts()
    with pytest.raises(ExtractionError, match=message):
        reduced_text(tmp_path, resist, plain, edit(places), PORTS, "top.spice")


def chain(*ohms):
    links = {}
    for index, value in enumerate(ohms):
        a, b = f"n.p{index}", f"n.p{index + 1}"
        links.setdefault(a, {})[b] = links.setdefault(b, {})[a] = 1 / value
    return links


@pytest.mark.parametrize("ohms, expected", [
    ((100, 100), "n.p1"),
    ((100, 300), "n.p1"),   # summed resistance 500, 400 and 700 ohm by hand
    ((300, 100), "n.p1"),
    ((300, 100, 100), "n.p1"),   # 1,200, 600, 600 and 800 ohm: p1 and p2 tie, and the first name wins
])
def test_centre_by_hand(ohms, expected):
    links = chain(*ohms)
    pieces = sorted(links)
    assert centre(pieces, links) == expected
    assert centre(list(reversed(pieces)), links) == expected


def test_centre_of_a_star_is_its_hub():
    links = {"n.hub": {}}
    for leaf, ohms in (("n.a", 100), ("n.b", 200), ("n.c", 300)):
        links["n.hub"][leaf] = 1 / ohms
        links[leaf] = {"n.hub": 1 / ohms}
    assert centre(sorted(links), links) == "n.hub"


def test_centre_tie_goes_to_the_first_name_and_a_lone_piece_is_its_own():
    links = chain(250)
    assert centre(["n.p1", "n.p0"], links) == "n.p0"
    assert centre(["n.p0", "n.p1"], links) == "n.p0"
    assert centre(["n"], {}) == "n"
    # the larger group wins over a piece that no resistor joins
    links = chain(100, 100)
    assert centre(["n.p0", "n.p1", "n.p2", "n.x"], links) == "n.p1"


def test_capacitance_lands_on_the_same_piece_whatever_magic_puts_on_its_pieces(tmp_path):
    resist, plain, places = case_texts()
    first = reduced_text(tmp_path, resist, plain, places, PORTS, "first.spice")
    moved = resist.replace("C0 a.n1 vss 1f", "C0 a.t1 vss 40f").replace("C1 y.t1 vss 2f", "C1 y.t0 vss 30f")
    assert moved != resist
    assert reduced_text(tmp_path, moved, plain, places, PORTS, "moved.spice") == first


def test_missing_places_fail(tmp_path):
    with pytest.raises(ExtractionError, match="no resistance extraction"):
        read_places(tmp_path / "none.res.ext")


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

    # thousands of coupling capacitors under 1 fF hold about 4 % of the wiring capacitance, and
    # Magic writes them only with cthresh 0
    small = [farads for a, b, farads in plain.capacitors if a != b and 0 < farads < 1e-15]
    assert len(small) > 1000 and sum(small) > 0.03 * wiring

import json
import math
import re
import time
from pathlib import Path

import pytest

from tersize import rules
from tersize.cells import (SEGMENT_FINGER, array_cell, core_cells, design_cells, device_count, expand, segment_size,
                           size_of)
from tersize.matrix import segment_units
from tersize.spice import model_lines, read_subckts, run_deck

ROOT = Path(__file__).resolve().parents[1]
SIZING = json.loads((ROOT / "designs/dac8/sizing.json").read_text())
NETLISTS = ROOT / "build/dac8/netlist"
CELLS = {cell.name: cell for cell in design_cells(SIZING, "dac8") + core_cells(SIZING, "dac8")}
NEW_CELLS = [cell.name for cell in core_cells(SIZING, "dac8")]
CORNERS = {"tt_27C_1v20": ("tt", 27, 1.2), "ss_m40C_1v08": ("ss", -40, 1.08)}
SPICE_GUARD = 300


def subckt_line(netlist, cell):
    return next(line for line in netlist(cell).splitlines() if line.startswith(".subckt"))


def deck(corner, cells, body, control, netlists=NETLISTS):
    process, temperature, vdd = CORNERS[corner]
    lines = [f"* {corner}"] + model_lines(process) + [f".temp {temperature}"]
    lines += [f".include {netlists.resolve() / f'{cell}.spice'}" for cell in cells]
    lines += [f"vdd vdd 0 {vdd}"] + body + [".control"] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def values(output):
    """Every 'name = number' line that ngspice printed, in order."""
    found = []
    for line in output.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found.append((match.group(1).lower(), float(match.group(2))))
            except ValueError:
                continue
    return found


def measured(output, names):
    found = dict(values(output))
    missing = [name for name in names if name not in found]
    if missing:
        pytest.fail(f"ngspice printed no {missing}")
    return {name: found[name] for name in names}


# Sizes and buses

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


def test_bus_expansion():
    assert expand("d[7:0]") == [f"d[{bit}]" for bit in range(7, -1, -1)]
    assert expand("q[0:2]") == ["q[0]", "q[1]", "q[2]"]
    assert expand("clk") == ["clk"]


# Unit and bias

def test_cells_and_cascodes():
    cells = {cell.name: cell for cell in design_cells(SIZING, "dac8")}
    assert sorted(cells) == ["dac8_bias", "dac8_bias_nvt", "dac8_unit", "dac8_unit_nvt"]
    cascode = {part.name: part.model for part in cells["dac8_unit_nvt"].devices}["MC"]
    assert cascode == "nfet_03v3_nvt"
    assert {part.name: part.model for part in cells["dac8_unit"].devices}["MC"] == "nfet_01v8_lvt"


@pytest.mark.parametrize("name", ["dac8_bias", "dac8_bias_nvt"])
def test_bias_holds_a_gate_capacitor_on_vcas(name):
    capacitors = [part for part in CELLS[name].devices if part.gate == "vcas" and part.drain == part.source == "vss"]
    assert len(capacitors) == 1
    part = capacitors[0]
    assert (part.model, part.bulk) == ("nfet_01v8", "vss")

    # about 7.3 fF per um2 at the operating point of vcas
    assert part.w * part.l * 7.3e-3 == pytest.approx(7.3, rel=0.01)


def test_design_cells_stay_the_four_drawn():
    assert [cell.name for cell in design_cells(SIZING, "dac8")] == [
        "dac8_unit", "dac8_bias", "dac8_unit_nvt", "dac8_bias_nvt"]


# Core cells

def test_ports_in_order(netlist):
    assert subckt_line(netlist, "dac8_core") == (
        ".subckt dac8_core vdd vss d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] clk iref outp outn")
    assert subckt_line(netlist, "dac8_latch") == ".subckt dac8_latch d clk dp dn vdd vss"
    assert subckt_line(netlist, "dac8_switch16") == ".subckt dac8_switch16 src vcas dp dn outp outn vss"
    outputs = " ".join(f"t{k}" for k in range(14, -1, -1))
    assert subckt_line(netlist, "dac8_decoder") == f".subckt dac8_decoder b3 b2 b1 b0 {outputs} vdd vss"
    segments = " ".join(f"s{k}" for k in range(14, -1, -1))
    assert subckt_line(netlist, "dac8_array") == f".subckt dac8_array vbias vss {segments} b3 b2 b1 b0"


def test_counts(netlist):
    cells = read_subckts(netlist("dac8_core"))
    counts = {name: len(cells[name].instances) for name in NEW_CELLS}
    assert counts["dac8_array"] == 324
    assert counts["dac8_decoder"] == 128
    assert counts["dac8_latch"] == 18
    assert all(counts[f"dac8_switch{weight}"] == 3 for weight in (1, 2, 4, 8, 16))
    instances = cells["dac8_core"].instances.values()
    by_cell = {}
    for instance in instances:
        by_cell[instance.model] = by_cell.get(instance.model, 0) + 1
    assert by_cell == {"dac8_bias": 1, "dac8_array": 1, "dac8_decoder": 1, "dac8_latch": 19, "dac8_switch16": 15,
                       "dac8_switch8": 1, "dac8_switch4": 1, "dac8_switch2": 1, "dac8_switch1": 1}

    # the whole block, every kit device counted once per use
    total = device_count(CELLS["dac8_core"], CELLS)
    print(f"dac8_core holds {total} devices")
    assert total == 858
    assert total < 1000


def test_array_slots_and_dummies(netlist):
    cell = read_subckts(netlist("dac8_array"))["dac8_array"]
    dummies = [name for name in cell.instances if name.startswith("XD_")]
    units = [name for name in cell.instances if name.startswith("XU_")]
    assert len(units) == 255 and len(dummies) == 69
    ring = [name for name in dummies if re.search(r"_(m1|16)(_|$)", name)]
    assert len(ring) == 68
    assert {"XU_5_11", "XD_m1_3", "XD_16_16", "XD_m1_m1"} <= set(cell.instances)
    for name in dummies:
        assert cell.instances[name].nodes == ["vss"] * 4
    for name in units:
        assert cell.instances[name].nodes[1:] == ["vbias", "vss", "vss"]
    drains = [cell.instances[name].nodes[0] for name in units]
    assert {net: drains.count(net) for net in ("s0", "s14", "b3", "b2", "b1", "b0")} == {
        "s0": 16, "s14": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1}


# Segment sources

def resized(segment: str, **size) -> dict:
    changed = json.loads(json.dumps(SIZING))
    changed["segments"][segment]["source"].update(size)
    return changed


def array_of(sizing: dict):
    return array_cell("dac8_array", sizing)


def test_segment_table_holds_the_unit_source():
    unit = SIZING["unit"]["source"]
    table = SIZING["segments"]
    assert list(table) == [f"s{k}" for k in range(15)] + ["b3", "b2", "b1", "b0"]
    assert {name: entry["units"] for name, entry in table.items()} == segment_units(4, 4)
    assert all(entry["source"] == unit for entry in table.values())


@pytest.mark.parametrize("segment", ["s7", "s0", "b0"])
def test_segment_source_reaches_exactly_its_units(segment):
    unit = SIZING["unit"]["source"]
    array = array_of(resized(segment, w=2.0, l=15.0))
    changed = [part for part in array.devices if (part.w, part.l) == (2.0, 15.0)]
    assert sorted({part.drain for part in changed}) == [segment]
    assert all(part.name.startswith("U_") for part in changed)
    assert len(changed) == segment_units(4, 4)[segment]
    rest = {(part.model, part.w, part.l, part.nf) for part in array.devices if part not in changed}
    assert rest == {(unit["model"], unit["w"], unit["l"], unit["nf"])}


def test_dummies_keep_the_unit_source():
    unit = SIZING["unit"]["source"]
    array = array_of(resized("s7", w=2.0))
    dummies = [part for part in array.devices if part.name.startswith("D_")]
    assert len(dummies) == 69 and {part.w for part in dummies} == {unit["w"]}


@pytest.mark.parametrize("key", ["w", "l"])
def test_segment_source_past_the_unit_is_refused(key):
    unit = SIZING["unit"]["source"]
    array_of(resized("s7", **{key: unit[key]}))
    with pytest.raises(ValueError, match="s7.source .* wider or longer than unit.source"):
        array_of(resized("s7", **{key: round(unit[key] + 0.01, 4)}))


@pytest.mark.parametrize("size, message", [
    ({"model": "nfet_01v8"}, "s7.source is nfet_01v8 with nf=1, unit.source is nfet_01v8_lvt"),
    ({"nf": 2}, "s7.source is nfet_01v8_lvt with nf=2"),
    ({"w": "2.0"}, "segments.s7.source has a bad size"),
    ({"w": -2.0}, "bad size"),
    ({"l": float("nan")}, "bad size"),
    ({"nf": True}, "bad size"),
])
def test_garbled_segment_source_is_refused(size, message):
    with pytest.raises(ValueError, match=message):
        array_of(resized("s7", **size))


def test_missing_or_garbled_segment_entry_is_refused():
    broken = json.loads(json.dumps(SIZING))
    del broken["segments"]
    with pytest.raises(ValueError, match="no segments table"):
        array_of(broken)

    cases = [
        (lambda table: table.pop("s3"), "no entry segments.s3"),
        (lambda table: table.update(s3=[16]), "no entry segments.s3"),
        (lambda table: table["s3"].pop("source"), "no segments.s3.source"),
        (lambda table: table["s3"]["source"].pop("w"), "segments.s3.source has no w"),
        (lambda table: table["s3"].update(units=15), "segments.s3 gives 15 units, the matrix holds 16"),
        (lambda table: table["b0"].update(units=True), "segments.b0 gives True units"),
        (lambda table: table.update(s15=table["s14"]), "names no segment of the matrix: s15"),
    ]
    for change, message in cases:
        broken = json.loads(json.dumps(SIZING))
        change(broken["segments"])
        with pytest.raises(ValueError, match=message):
            array_of(broken)


@pytest.mark.parametrize("weight", [1, 2, 4, 8, 16])
def test_switch_sizes_scale_with_weight(netlist, weight):
    cell = read_subckts(netlist(f"dac8_switch{weight}"))[f"dac8_switch{weight}"]
    cascode = SIZING["unit"]["cascode"][SIZING["cascode"]]
    switch = SIZING["unit"]["switch"]

    def size(name):
        params = cell.instances[name].params
        return float(params["w"]), float(params["l"]), int(params["nf"])

    # the unit's width times the weight, in fingers of at most SEGMENT_FINGER
    def fingers(width):
        return math.ceil(weight * width / SEGMENT_FINGER - 1e-9)

    assert size("XMC") == pytest.approx((weight * cascode["w"], cascode["l"], fingers(cascode["w"])))
    for name in ("XMP", "XMN"):
        assert size(name) == pytest.approx((weight * switch["w"], switch["l"], fingers(switch["w"])))
    assert cell.instances["XMC"].model == f"sky130_fd_pr__{SIZING['cascode']}"


@pytest.mark.parametrize("weight, width, expected", [(16, 5.0, 8), (16, 2.07, 4), (2, 5.0, 1), (5, 2.0, 1),
                                                     (6, 2.0, 2)])
def test_segment_fingers_stay_within_the_widest_finger(weight, width, expected):
    size = segment_size({"model": "nfet_01v8_lvt", "w": width, "l": 0.15, "nf": 2}, weight)
    assert size["nf"] == expected
    assert size["w"] == pytest.approx(weight * width)
    assert size["w"] / size["nf"] <= SEGMENT_FINGER


@pytest.mark.parametrize("width, expected", [(SEGMENT_FINGER, 1), (SEGMENT_FINGER + 0.01, 2),
                                             (2 * SEGMENT_FINGER, 2), (2 * SEGMENT_FINGER + 0.01, 3)])
def test_segment_finger_limit_is_inclusive(width, expected):
    size = segment_size({"model": "nfet_01v8_lvt", "w": width, "l": 1.0, "nf": 1}, 1)
    assert size["nf"] == expected


def test_logic_uses_plain_devices_at_the_short_length():
    for name in ("dac8_latch", "dac8_decoder"):
        for part in CELLS[name].devices:
            assert part.model in ("nfet_01v8", "pfet_01v8") and part.l == rules.LENGTH


def test_drivers_follow_the_largest_switch():
    drivers = {part.name: part for part in CELLS["dac8_latch"].devices if part.name.startswith("MD")}
    switch_width = 16 * SIZING["unit"]["switch"]["w"]
    for side in ("P", "N"):
        assert drivers[f"MD{side}P1"].w == pytest.approx(rules.DRIVER_P_PER_SWITCH * switch_width)
        # two nfets in series, each twice the single driver nfet
        assert drivers[f"MD{side}N1"].w == pytest.approx(2 * drivers[f"MD{side}P1"].w / rules.DRIVER_N_RATIO)


@pytest.mark.parametrize("name", ["dac8_latch", "dac8_decoder"])
def test_every_rising_node_has_one_pfet_above_it(name):
    # no pfet in series: every pfet hangs from vdd, and no pfet's drain is another pfet's source
    pfets = [part for part in CELLS[name].devices if part.model == rules.PFET]
    assert pfets and all(part.source == "vdd" for part in pfets)
    assert not {part.drain for part in pfets} & {part.source for part in pfets}


def test_latch_storage_nodes_are_the_switch_gates():
    devices = {part.name: part for part in CELLS["dac8_latch"].devices}
    assert (devices["MDPP1"].drain, devices["MDPP1"].gate) == ("dp", "sb")
    assert (devices["MDPP2"].drain, devices["MDPP2"].gate) == ("dp", "dn")
    assert (devices["MDNP1"].drain, devices["MDNP1"].gate) == ("dn", "rb")
    assert (devices["MDNP2"].drain, devices["MDNP2"].gate) == ("dn", "dp")

    # the clk nfet sits next to the output of each write gate
    assert (devices["MSN1"].drain, devices["MSN1"].gate) == ("sb", "clk")
    assert (devices["MRN1"].drain, devices["MRN1"].gate) == ("rb", "clk")


def test_decoder_outputs_are_nand_gates_of_their_products():
    cell = CELLS["dac8_decoder"]
    pull_ups = {}
    for part in cell.devices:
        if part.model == rules.PFET and part.drain.startswith("t"):
            pull_ups.setdefault(part.drain, set()).add(part.gate)
    assert pull_ups["t7"] == {"b3b"}
    assert pull_ups["t0"] == {"b3b", "b2b", "b1b", "b0b"}
    assert pull_ups["t8"] == {"nand32", "nand31", "nand30"}
    assert pull_ups["t14"] == {"nand3210"}


# Simulations

def decoder_deck(corner):
    vdd = CORNERS[corner][2]
    outputs = [f"t{k}" for k in range(14, -1, -1)]
    body = [f"XDEC b3 b2 b1 b0 {' '.join(outputs)} vdd 0 dac8_decoder"]
    body += [f"vb{bit} b{bit} 0 0" for bit in range(4)]
    control = []
    for code in range(16):
        control += [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(4)]
        control += ["op", f"echo code {code} >> levels.txt",
                    "print " + " ".join(f"v({out})" for out in outputs) + " >> levels.txt"]
    return deck(corner, ["dac8_decoder"], body, control)


def by_code(folder, codes):
    """Values printed into folder/levels.txt after each 'code N' line, as one dict per code."""
    # a file, because ngspice's notes on stderr can land inside the printed lines
    path = folder / "levels.txt"
    if not path.is_file():
        pytest.fail(f"ngspice wrote no {path}")
    blocks, current = {}, None
    for line in path.read_text().splitlines():
        match = re.match(r"^code (\d+)$", line.strip())
        if match:
            current = blocks.setdefault(int(match.group(1)), {})
        elif current is not None:
            current.update(values(line))
    if sorted(blocks) != sorted(codes):
        pytest.fail(f"ngspice printed codes {sorted(blocks)}, expected {sorted(codes)}")
    return blocks


@pytest.mark.parametrize("corner", list(CORNERS))
def test_decoder_levels(corner, tmp_path):
    vdd = CORNERS[corner][2]
    run_deck(decoder_deck(corner), tmp_path, timeout=SPICE_GUARD)
    levels = by_code(tmp_path, range(16))
    for code, found in levels.items():
        for k in range(15):
            level = found.get(f"v(t{k})")
            if level is None:
                pytest.fail(f"no v(t{k}) at code {code}")
            expected = vdd if code > k else 0.0
            assert abs(level - expected) <= 0.1 * vdd, f"t{k} = {level} V at code {code}"


def latch_deck(corner):
    vdd = CORNERS[corner][2]
    # clk high, d rises at 1 ns; clk falls at 5 ns and d falls at 6 ns; clk high from 10 ns
    # while d is low, clk falls at 15 ns and d rises at 16 ns
    body = [
        "iref vdd iref 1u",
        "XBIAS iref vcas vdd 0 dac8_bias",
        f"vclk clk 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0)",
        f"vd d 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0 16n 0 16.05n {vdd})",
        "XL d clk dp dn vdd 0 dac8_latch",
        "XS src vcas dp dn outp outn 0 dac8_switch16",
        "isrc src 0 16u",
        "voutp vdd outp 0.275",
        "voutn vdd outn 0.275",
    ]
    control = ["tran 10p 20n"]
    for name, at in (("open", 4.5), ("held_high", 9.5), ("low", 14.5), ("held_low", 19.5)):
        control += [f"meas tran dp_{name} find v(dp) at={at}n", f"meas tran dn_{name} find v(dn) at={at}n"]
    return deck(corner, ["dac8_latch", "dac8_switch16", "dac8_bias"], body, control)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_latch_follows_and_holds(corner, tmp_path):
    vdd = CORNERS[corner][2]
    output = run_deck(latch_deck(corner), tmp_path, timeout=SPICE_GUARD)
    names = [f"{pin}_{name}" for name in ("open", "held_high", "low", "held_low") for pin in ("dp", "dn")]
    found = measured(output, names)
    expected = {"open": 1, "held_high": 1, "low": 0, "held_low": 0}
    for name, high in expected.items():
        assert abs(found[f"dp_{name}"] - high * vdd) <= 0.1 * vdd, f"dp {name} {found[f'dp_{name}']} V"
        assert abs(found[f"dn_{name}"] - (1 - high) * vdd) <= 0.1 * vdd, f"dn {name} {found[f'dn_{name}']} V"


def core_deck(codes, netlists=NETLISTS):
    vdd = CORNERS["tt_27C_1v20"][2]
    pins = " ".join(f"d{bit}" for bit in range(7, -1, -1))
    body = [
        # bit nodes are plain names here, because ngspice reads v(d[7]) as an index
        f"XDAC vdd 0 {pins} clk iref outp outn dac8_core",
        f"vclk clk 0 {vdd}",
        "iref vdd iref 1u",
        "rp vdd outp 1k",
        "rn vdd outn 1k",
    ] + [f"vd{bit} d{bit} 0 0" for bit in range(8)]
    control = []
    for code in codes:
        control += [f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(8)]
        control += ["op", f"echo code {code} >> levels.txt", "print v(outp) v(outn) >> levels.txt"]
    return deck("tt_27C_1v20", ["dac8_core"], body, control, netlists)


def weight_misses(folder, codes):
    """(code, pin, uA) wherever outp does not sink the code in units or outn the rest of full scale."""
    vdd = CORNERS["tt_27C_1v20"][2]
    levels = by_code(folder, codes)
    misses = []
    for code in codes:
        for pin, expected in (("outp", code), ("outn", 255 - code)):
            sink = (vdd - levels[code][f"v({pin})"]) / 1e3 * 1e6
            # 2 % of the expected current, and of one unit where none is expected
            if abs(sink - expected) > 0.02 * max(expected, 1):
                misses.append((code, pin, round(sink, 4)))
    return misses


# every bit alone, so that two swapped bits put the wrong weight on both codes
CORE_CODES = [0] + [1 << bit for bit in range(8)] + [255]


def test_core_currents(tmp_path):
    start = time.monotonic()
    run_deck(core_deck(CORE_CODES), tmp_path, timeout=SPICE_GUARD)
    print(f"dac8_core operating points at {len(CORE_CODES)} codes: {time.monotonic() - start:.1f} s")
    assert weight_misses(tmp_path, CORE_CODES) == []


# two bits swapped on a copy of the built core, and the codes of those bits
SWAPS = {
    "binary_latches": ({"XL_b3 d[3] ": "XL_b3 d[1] ", "XL_b1 d[1] ": "XL_b1 d[3] "}, [2, 8]),
    "decoder_inputs": ({"XDEC d[7] d[6] d[5] d[4] ": "XDEC d[7] d[5] d[6] d[4] "}, [32, 64]),
}


@pytest.mark.parametrize("swap", list(SWAPS))
def test_swapped_bits_miss_their_weights(netlist, swap, tmp_path):
    edits, codes = SWAPS[swap]
    text = netlist("dac8_core")
    for old, new in edits.items():
        assert text.count(old) == 1
        text = text.replace(old, new)
    netlists = tmp_path / "netlist"
    netlists.mkdir()
    (netlists / "dac8_core.spice").write_text(text)
    run_deck(core_deck(codes, netlists), tmp_path, timeout=SPICE_GUARD)
    misses = weight_misses(tmp_path, codes)
    assert [(code, pin) for code, pin, _ in misses] == [(code, pin) for code in codes for pin in ("outp", "outn")]

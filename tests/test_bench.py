import re
from pathlib import Path

import numpy as np
import pytest

from tersize.bench import builtin_values, corner_text, plain_deck, typical_values
from tersize.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/bench"
DATASHEET = ROOT / "designs/dac8/cace/dac8.yaml"


def test_unit_deck_is_plain(bench_deck):
    text = bench_deck("unit")
    assert "CACE" not in text
    assert "Iref vdd iref 1u" in text
    assert "Vsupply vdd 0 {vdd}" in text
    lines = [line.strip().lower() for line in text.splitlines()]
    assert not any(line.startswith((".lib", ".temp", ".param vdd")) for line in lines)
    assert sum(1 for line in lines if line.startswith("x") and line.endswith("dac8_unit")) == 2


def test_placeholders_take_typical_values():
    values = typical_values(DATASHEET)
    assert values["iref"] == "1" and values["vdd"] == "1.2" and values["temperature"] == "27"
    deck = plain_deck((CASES / "template.spice").read_text(), values, "template")
    assert "Iref vdd iref 1u" in deck
    assert "Rload outp vdd 1k" in deck
    assert ".lib" not in deck and ".temp" not in deck and ".param vdd" not in deck
    assert ".param other=3" in deck


def test_unknown_placeholder_fails():
    with pytest.raises(ValueError, match="nothing"):
        plain_deck("Iref vdd iref CACE{nothing}u\n", {"iref": "1"}, "case")


def test_expression_fails():
    with pytest.raises(ValueError, match="expression"):
        plain_deck("Vx a 0 CACE[CACE{vdd} / 2]\n", {"vdd": "1.2"}, "case")


def test_missing_or_garbled_datasheet_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no datasheet"):
        typical_values(tmp_path / "none.yaml")
    garbled = tmp_path / "garbled.yaml"
    garbled.write_text("default_conditions: [1, 2\n")
    with pytest.raises(DatasheetError):
        typical_values(garbled)
    untyped = tmp_path / "untyped.yaml"
    untyped.write_text("default_conditions:\n  vdd:\n    unit: V\n")
    with pytest.raises(DatasheetError):
        typical_values(untyped)


def test_cace_builtins_point_into_the_run_folder():
    from tersize.bench import builtin_values

    line = "wrdata CACE{simpath}/CACE{filename}_CACE{N}.data code ioutp ioutn\n"
    deck = plain_deck(line + ".include CACE{DUT_path}\n", {"vdd": "1.2"} | builtin_values("dc.sch"), "dc")
    assert deck.splitlines() == ["wrdata ./dc_0.data code ioutp ioutn"]
    # without the built-in values the same line is refused
    with pytest.raises(ValueError, match="simpath"):
        plain_deck(line, {"vdd": "1.2"}, "dc")


def test_signoff_decks_name_their_columns():
    deck = plain_deck("set wr_singlescale\nwrdata x.data code\n", {}, "dc")
    assert deck.splitlines() == ["set wr_singlescale", "set wr_vecnames", "wrdata x.data code"]


# dc deck on a behavioural stand-in for the core

# Each bit steers a weight a little off its binary value, so a swapped bit or a point
# written to the wrong code shows up in the transfer.
STAND_IN_WEIGHTS = [2 ** bit * (1 + 0.01 * (bit + 1)) for bit in range(8)]


def stand_in_deck(bench_deck):
    lines = bench_deck("dc").splitlines()
    top = lines[:next(number for number, line in enumerate(lines) if line.lower().startswith(".subckt"))]
    pins = " ".join(f"d{bit}" for bit in range(7, -1, -1))
    units = " + ".join(f"{weight:.4f} * (v(d{bit}) > v(vdd) / 2 ? 1 : 0)" for bit, weight in enumerate(STAND_IN_WEIGHTS))
    core = [
        f".subckt dac8_core vdd vss {pins} clk iref outp outn",
        f"bp outp vss i = 1u * ({units})",
        f"bn outn vss i = 1u * ({sum(STAND_IN_WEIGHTS):.4f} - ({units}))",
        "rref iref vss 100k",
        ".ends",
    ]
    return ["* dc deck with a stand-in core", ".param vdd=1.2"] + top[1:] + core + [".end"]


def run_stand_in(tmp_path, lines):
    from tersize.spice import run_deck

    run_deck("\n".join(lines) + "\n", tmp_path, timeout=60)
    return tmp_path / "dc_0.data"


def expected_units(code):
    return sum(weight for bit, weight in enumerate(STAND_IN_WEIGHTS) if code >> bit & 1)


# steps of the sweep before point 0, from point 16 down
WARMUP = 16


def point_code(point):
    """d[7:4] in binary and d[3:0] in Gray order"""
    return point & 0xF0 | (point ^ point >> 1) & 0x0F


def test_dc_deck_writes_each_point_at_its_code(bench_deck, tmp_path):
    from tersize.measure import read_table

    lines = stand_in_deck(bench_deck)
    # the order in which the points were applied, written beside the deck's own file
    place = next(number for number, line in enumerate(lines) if line.startswith("wrdata"))
    lines.insert(place, "wrdata applied.data dc1.sweep_code")
    table = read_table(run_stand_in(tmp_path, lines), ["code", "ioutp", "ioutn"])
    codes = np.arange(256)
    assert np.array_equal(table["code"], codes)
    wanted = np.array([expected_units(code) for code in codes]) * 1e-6
    assert np.allclose(table["ioutp"], wanted, rtol=0, atol=1e-10)
    assert np.allclose(table["ioutn"], sum(STAND_IN_WEIGHTS) * 1e-6 - wanted, rtol=0, atol=1e-10)

    # two sweep values for each step: points 16 down to 1 as a warm-up, then points 0 to 255, and
    # each step moves one of d[3:0] or one thermometer segment
    applied = read_table(tmp_path / "applied.data", ["dc1.sweep_code"])["dc1.sweep_code"].astype(int)
    assert np.array_equal(applied, np.repeat([point_code(abs(step - WARMUP)) for step in range(256 + WARMUP)], 2))
    points = applied[::2]
    for a, b in zip(points[:-1], points[1:]):
        low = bin(int(a ^ b) & 0x0F).count("1")
        assert (low, abs((b >> 4) - (a >> 4))) in ((1, 0), (0, 1))


def test_dc_deck_writes_the_value_without_the_clamps(bench_deck, tmp_path):
    from tersize.measure import read_table

    # At the first value of each step the clamps hold outp near its nominal level, and the
    # stand-in's weights sit 1 to 8 % off theirs, so those values carry clamp current.
    lines = stand_in_deck(bench_deck)
    place = next(number for number, line in enumerate(lines) if line.startswith("wrdata"))
    lines.insert(place, "wrdata sweep.data dc1.sweep_ioutp")
    table = read_table(run_stand_in(tmp_path, lines), ["code", "ioutp", "ioutn"])
    sweep = read_table(tmp_path / "sweep.data", ["dc1.sweep_ioutp"])["dc1.sweep_ioutp"]
    assert len(sweep) == 2 * (256 + WARMUP)
    written = sweep[2 * WARMUP + 1::2]
    held = sweep[2 * WARMUP::2]
    assert np.array_equal(written, table["ioutp"][[point_code(point) for point in range(256)]])
    assert np.max(np.abs(held - written)) > 10e-6


def test_dc_deck_with_a_stuck_bit_leaves_codes_unwritten(bench_deck, tmp_path):
    from tersize.measure import MeasureError, dc_figures

    lines = [re.sub(r"^(Bd3 bit3 0 V = ).*$", r"\g<1>0", line) for line in stand_in_deck(bench_deck)]
    assert any(line == "Bd3 bit3 0 V = 0" for line in lines)
    with pytest.raises(MeasureError, match="code -1 in place"):
        dc_figures(run_stand_in(tmp_path, lines))


def test_dc_deck_solves_a_point_off_full_scale_again(bench_deck, tmp_path):
    from tersize.measure import read_table
    from tersize.spice import run_deck

    # the stand-in sinks 1 mA more on outp at sweep value 100.5, the written value of point 84,
    # so that point misses full scale
    lines = stand_in_deck(bench_deck)
    lines.insert(lines.index(".ends"), "bfalse outp vss i = abs(v(code) - 100.5) < 0.25 ? 1m : 0")
    lines = [line.replace("dac8_core vdd vss", "dac8_core vdd vss code") if line.startswith(".subckt") else line
             for line in lines]
    lines = [re.sub(r"^(xdac vdd 0)", r"\1 code", line) for line in lines]
    output = run_deck("\n".join(lines) + "\n", tmp_path, timeout=60)

    # solved again from a cold start, the point keeps the extra 1 mA at the code it applied
    assert "points solved again 1" in output
    table = read_table(tmp_path / "dc_0.data", ["code", "ioutp", "ioutn"])
    code = point_code(100 - WARMUP)
    assert table["ioutp"][code] == pytest.approx(1e-3 + expected_units(code) * 1e-6, rel=1e-6)
    assert table["ioutp"][code + 1] == pytest.approx(expected_units(code + 1) * 1e-6, rel=1e-6)


@pytest.mark.parametrize("extra, solved", [(5.9e-9, 1), (4.8e-9, 0)])
def test_dc_deck_solves_a_point_a_two_hundredth_lsb_off_again(bench_deck, tmp_path, extra, solved):
    from tersize.spice import run_deck

    # 0.005 LSB of the stand-in is 5.35 nA, and the extra current sits on outn alone
    lines = stand_in_deck(bench_deck)
    lines.insert(lines.index(".ends"), f"bextra outn vss i = abs(v(code) - 100.5) < 0.25 ? {extra} : 0")
    lines = [line.replace("dac8_core vdd vss", "dac8_core vdd vss code") if line.startswith(".subckt") else line
             for line in lines]
    lines = [re.sub(r"^(xdac vdd 0)", r"\1 code", line) for line in lines]
    output = run_deck("\n".join(lines) + "\n", tmp_path, timeout=60)
    assert f"points solved again {solved}" in output


def test_core_templates_include_the_cell_under_test():
    # CACE netlists the cell apart from the testbench and includes it by this line
    templates = sorted((ROOT / "designs/dac8/cace/templates").glob("*.sch"))
    core = [template for template in templates if "C {dac8_core.sym}" in template.read_text()]
    assert [template.stem for template in core] == ["dc", "glitch", "settle", "supply", "zout"]
    for template in core:
        assert ".include CACE\\{DUT_path\\}" in template.read_text(), template.name


# Corner files

CORNER_INCLUDE = ".include CACE\\{root\\}/../../build/dac8/corners/CACE\\{pvt\\}.spice"


def test_corner_file_for_every_corner_of_the_specification(built_design):
    from tersize.datasheet import read_limits

    _, _, runs, _, _ = read_limits(ROOT / "signoff/dac8.limits.toml")
    wanted = {corner for row in runs.values() for corner in row.corners or ()}
    assert len(wanted) == 45
    assert {path.stem for path in (built_design / "corners").glob("*.spice")} == wanted


def test_corner_file_holds_section_temperature_and_supply(built_design):
    from tersize import pdk

    lines = (built_design / "corners" / "ss_m40C_1v08.spice").read_text().splitlines()
    assert lines[0].startswith("* ") and "tersize build" in lines[0]
    assert lines[1:] == [f".lib {pdk.library()} ss", ".temp -40", ".param vdd=1.08"]


def test_pvt_templates_read_the_corner_file_that_build_writes(built_design):
    # CACE gives CACE{root} as the absolute path of the datasheet's root, designs/dac8
    for name in ("glitch", "zout"):
        text = (ROOT / f"designs/dac8/cace/templates/{name}.sch").read_text()
        assert CORNER_INCLUDE in text, name
        assert "CACE\\{corner\\}" not in text and "CACE\\{temperature\\}" not in text, name
    path = ROOT / "designs/dac8" / "../../build/dac8/corners/tt_27C_1v20.spice"
    assert path.resolve() == (built_design / "corners" / "tt_27C_1v20.spice").resolve()
    assert path.is_file()


def test_corner_include_is_dropped_for_signoff():
    template = (".include CACE{root}/../../build/dac8/corners/CACE{pvt}.spice\n.include CACE{DUT_path}\n"
                ".include other.spice\n")
    deck = plain_deck(template, {"pvt": "tt_27C_1v20"} | builtin_values("glitch.sch"), "glitch")
    assert deck.splitlines() == [".include other.spice"]


@pytest.mark.parametrize("name", ["glitch", "zout"])
def test_pvt_decks_are_plain(bench_deck, name):
    text = bench_deck(name)
    assert "CACE" not in text
    lines = [line.strip().lower() for line in text.splitlines()]
    assert not any(line.startswith((".lib", ".temp", ".param vdd", ".option seed")) for line in lines)
    assert not any(line.startswith(".include") for line in lines)
    assert f"wrdata ./{name}_0.data" in text


def test_corner_of_a_section_the_kit_lacks_fails(tmp_path, monkeypatch):
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text(".lib tt\n.include continuous/models_fet.spice\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("PDK", raising=False)
    lines = corner_text("tt_125C_1v32", "nokit").splitlines()
    assert lines[1:] == [f".lib {library} tt", ".temp 125", ".param vdd=1.32"]
    with pytest.raises(DatasheetError, match="no section ff"):
        corner_text("ff_125C_1v32", "nokit")


@pytest.mark.parametrize("name", ["tt_27C_1v2", "xx_27C_1v20", "tt_27_1v20", ""])
def test_garbled_corner_name_fails(name):
    with pytest.raises(DatasheetError):
        corner_text(name, "dac8")


def test_empty_placeholder_fails():
    with pytest.raises(ValueError, match="placeholder is left"):
        plain_deck("Iref vdd iref CACE{}u\n", {"iref": "1"}, "case")

from pathlib import Path

import pytest

from tersize.bench import plain_deck, typical_values
from tersize.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/bench"
DATASHEET = ROOT / "designs/dac8/cace/dac8.yaml"


def test_unit_deck_is_plain():
    deck = ROOT / "build/dac8/bench/unit.spice"
    if not deck.exists():
        pytest.fail(f"{deck} is missing: run tersize build designs/dac8 first")
    text = deck.read_text()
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

"""Tests of the core's committed hand-over views against the datasheet's pin table."""

import re
from pathlib import Path

import pytest

from tersize import datasheet
from tersize.cells import expand

ROOT = Path(__file__).resolve().parents[1]
LEF = ROOT / "designs/dac8/views/dac8_core.lef"
DATASHEET = ROOT / "designs/dac8/cace/dac8.yaml"

SUPPLY_USE = {"power": "POWER", "ground": "GROUND"}


def lef_pins(text):
    """Pin name -> (USE, DIRECTION) as written in the macro, None where a pin leaves one out."""
    pins = {}
    for match in re.finditer(r"^[ \t]*PIN[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+(\S+)[ \t]*$", text, re.M | re.S):
        name, body, end = match.groups()
        if end != name:
            raise ValueError(f"PIN {name} ends as {end}")
        if name in pins:
            raise ValueError(f"PIN {name} is written twice")
        body = re.split(r"^[ \t]*PORT[ \t]*$", body, flags=re.M)[0]
        use = re.search(r"^[ \t]*USE[ \t]+(\w+)[ \t]*;", body, re.M)
        direction = re.search(r"^[ \t]*DIRECTION[ \t]+(\w+)[ \t]*;", body, re.M)
        pins[name] = (use and use.group(1), direction and direction.group(1))
    opened = len(re.findall(r"^[ \t]*PIN[ \t]", text, re.M))
    if opened != len(pins) or not pins:
        raise ValueError(f"{opened} PIN statements, {len(pins)} read whole")
    return pins


def expected_pins(sheet):
    """Pin name -> (USE, DIRECTION) that the datasheet's pin table asks for."""
    expected = {}
    for port, pin in sheet["pins"].items():
        use = SUPPLY_USE.get(pin["type"])
        for bit in expand(port):
            expected[bit] = (use, pin["direction"].upper())
    return expected


def mismatches(pins, expected):
    found = []
    for name in sorted(set(pins) | set(expected)):
        if name not in pins or name not in expected:
            found.append(f"{name}: in {'the datasheet' if name in expected else 'the LEF'} only")
            continue
        (use, direction), (want_use, want_direction) = pins[name], expected[name]
        if (use or "SIGNAL") != (want_use or "SIGNAL"):
            found.append(f"{name}: USE {use} where the datasheet asks {want_use or 'SIGNAL'}")
        if direction != want_direction:
            found.append(f"{name}: DIRECTION {direction} where the datasheet asks {want_direction}")
    return found


def test_committed_lef_pins_against_the_datasheet():
    assert mismatches(lef_pins(LEF.read_text()), expected_pins(datasheet.load(DATASHEET))) == []


# the reader and the comparison on small cases

PIN_TEXT = """MACRO m
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0 0 1 1 ;
    END
  END vdd
  PIN d[0]
    DIRECTION INPUT ;
    PORT
      LAYER met4 ;
        RECT 0 2 1 3 ;
    END
  END d[0]
END m
"""
WANTED = {"vdd": ("POWER", "INOUT"), "d[0]": (None, "INPUT")}


def test_right_pins_pass():
    assert mismatches(lef_pins(PIN_TEXT), WANTED) == []


@pytest.mark.parametrize("old, new, found", [
    ("    USE POWER ;\n", "", "vdd: USE None"),
    ("USE POWER", "USE GROUND", "vdd: USE GROUND"),
    ("    DIRECTION INPUT ;\n", "", "d[0]: DIRECTION None"),
    ("DIRECTION INPUT", "DIRECTION OUTPUT", "d[0]: DIRECTION OUTPUT"),
    ("d[0]", "d[1]", "d[0]: in the datasheet only"),
    ("d[0]", "d[1]", "d[1]: in the LEF only"),
])
def test_each_wrong_pin_is_found(old, new, found):
    text = PIN_TEXT.replace(old, new)
    assert any(line.startswith(found) for line in mismatches(lef_pins(text), WANTED))


def test_a_use_inside_the_port_is_not_the_pin_use():
    text = PIN_TEXT.replace("    USE POWER ;\n", "").replace("      LAYER met4 ;\n        RECT 0 0 1 1 ;",
                                                                "      USE POWER ;\n      LAYER met4 ;")
    assert lef_pins(text)["vdd"] == (None, "INOUT")


@pytest.mark.parametrize("text", ["", "MACRO m\nEND m\n", PIN_TEXT.replace("  END vdd\n", ""),
                                  PIN_TEXT.replace("  END d[0]\n", "  END d[1]\n")])
def test_garbled_lef_fails(text):
    with pytest.raises(ValueError):
        lef_pins(text)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lef_pins((tmp_path / "dac8_core.lef").read_text())

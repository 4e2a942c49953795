import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("order_study", ROOT / "tools" / "order_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

CELLS = """* cells
.subckt other a b
R1 a b 1k
.ends
.subckt dac8_core a b c
* a note
X0 a b c vss sky130_fd_pr__nfet_01v8 w=1
+ l=0.15
R0 a b 10
R1 b c 20
C0 a c 1f
C1 b c 2f
.ends
"""


def elements(text, cell="dac8_core"):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {cell}")))
    end = lines.index(".ends", start)
    return lines[start + 1:end]


def test_canonical_order_is_left_alone():
    assert study.shuffled_cells(CELLS, "dac8_core", study.CANONICAL) == CELLS


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_shuffle_keeps_every_element_and_its_continuation(seed):
    shuffled = study.shuffled_cells(CELLS, "dac8_core", seed)
    body = elements(shuffled)
    assert sorted(body) == sorted(elements(CELLS))
    assert body[body.index("X0 a b c vss sky130_fd_pr__nfet_01v8 w=1") + 1] == "+ l=0.15"
    assert body[0] == "* a note"
    assert elements(shuffled, "other") == ["R1 a b 1k"]


def test_some_seed_changes_the_order():
    assert any(elements(study.shuffled_cells(CELLS, "dac8_core", seed)) != elements(CELLS) for seed in range(1, 6))


def test_missing_cell_fails():
    with pytest.raises(SystemExit, match="no subcircuit nothere"):
        study.shuffled_cells(CELLS, "nothere", 1)


def test_options_are_replaced_in_the_control_block_only():
    deck = ".option seed=1\n.control\noption klu\nop\noption reltol=1e-5\n.endc\n"
    assert study.replaced_options(deck, ["sparse"]) == ".option seed=1\n.control\noption sparse\nop\n.endc\n"
    assert study.replaced_options(deck, []) == deck


def finished(seed, **figures):
    return {"seed": seed, "status": "finished", "figures": figures}


@pytest.mark.parametrize("first, second", [(16.00, 16.04), (16.04, 16.00)])
def test_spread_within_tolerance_in_either_order(first, second):
    table = study.spreads([finished(0, settling_ns=first), finished(1, settling_ns=second)])
    spread, tolerance = table["settling_ns"]
    assert spread == pytest.approx(0.04) and tolerance == 0.05 and spread <= tolerance


def test_spread_just_past_tolerance():
    table = study.spreads([finished(0, hold_error_lsb=0.250), finished(1, hold_error_lsb=0.2601)])
    spread, tolerance = table["hold_error_lsb"]
    assert spread > tolerance == 0.01


def test_unfinished_order_is_left_out_of_the_spread_and_known_by_its_status():
    results = [finished(0, glitch_area_pvs=17.5), {"seed": 1, "status": "not finished in 600 s", "figures": {}}]
    assert study.spreads(results)["glitch_area_pvs"] == (0.0, 0.1)
    assert not all(result["status"] == "finished" for result in results)

import json
import math
import re
import shutil
from pathlib import Path

import pytest

from signoff_runs import corner_figures, signoff_sim
from tersize.kit import avt
from tersize.spice import model_lines, read_subckts, run_deck
from tersize.spread import pelgrom_sigma

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build/dac8/bench/unit.spice"
CASES = ROOT / "tests/cases/unit_figures"
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def standin_deck(deck_text):
    """The unit deck with the kit cells cut out and the second unit renamed."""
    lines = []
    inside = False
    units = 0
    for line in deck_text.splitlines():
        lower = line.strip().lower()
        if lower.startswith(".subckt dac8_"):
            inside = True
        if inside:
            if lower.startswith(".ends"):
                inside = False
            continue
        if lower.startswith((".include", ".lib")):
            continue
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] == "dac8_unit":
            units += 1
            if units == 2:
                line = " ".join(words[:-1] + ["dac8_unit_b"])
        lines.append(line)
    if units != 2:
        raise ValueError(f"expected two dac8_unit instances in the deck, found {units}")
    title, body = lines[0], lines[1:]
    return "\n".join([title, ".param vdd=1.2", f".include {CASES / 'standin.spice'}"] + body) + "\n"


def run_ngspice(deck, folder):
    return read_figures(run_deck(deck, folder, timeout=120))


@pytest.fixture(scope="module")
def standin_figures(built_design, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return run_ngspice(standin_deck(DECK.read_text()), tmp_path_factory.mktemp("standin"))


# Hand values for the stand-in at vdd = 1.2 V
I0 = 1e-6
R_OUT = 33e6
I_B = 1.02e-6
I1 = I0 + (1.2 - 0.275) / R_OUT
I1_LOW = I0 + (1.2 - 0.325) / R_OUT


def test_standin_current(standin_figures):
    assert standin_figures["iout_ua"] == pytest.approx(1e6 * I1, rel=1e-4)


def test_standin_droop(standin_figures):
    # 100 x 50 mV / 33 MOhm / 1.028 uA = 0.1474 %
    droop = 100 * (I1 - I1_LOW) / I1
    assert droop == pytest.approx(0.1474, abs=1e-4)
    assert standin_figures["droop_pct"] == pytest.approx(droop, rel=1e-3)


def test_standin_mismatch_sign(standin_figures):
    # unit a carries more than unit b, so the figure is positive: 100 x 8.0 nA / 1.024 uA = 0.784 %
    mismatch = 100 * (I1 - I_B) / ((I1 + I_B) / 2)
    assert mismatch == pytest.approx(0.7842, abs=1e-3)
    assert standin_figures["mismatch_pct"] == pytest.approx(mismatch, rel=1e-3)


def test_standin_deck_needs_two_units():
    with pytest.raises(ValueError):
        standin_deck("* title\nx1 a b c d e f g dac8_unit\n.end\n")


def test_figures_ignore_garbled_lines():
    figures = read_figures("iout_ua = 1.0\niout_ua = nan\nmismatch_pct = \n")
    assert figures == {"iout_ua": 1.0}


# Real cells at tt_27C_1v20 on the schematic, against hand calculations from the
# small-signal parameters that tests/cases/unit_figures/hand.spice prints
@pytest.fixture(scope="module")
def cell_runs(built_design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    hand = corner_figures(signoff_sim(CASES / "hand.toml", ["hand"], folder / "hand"), "hand")
    unit = corner_figures(signoff_sim(ROOT / "signoff/dac8.toml", ["unit"], folder / "unit"), "unit")
    return hand, unit


def stack_resistance(hand):
    # source, then the cascode and the switch as common-gate stages with body effect
    r_s = 1 / hand["gds_s"]
    r_c = 1 / hand["gds_c"]
    r_p = 1 / hand["gds_p"]
    below_switch = r_c + r_s + (hand["gm_c"] + hand["gmb_c"]) * r_c * r_s
    return r_p + below_switch + (hand["gm_p"] + hand["gmb_p"]) * r_p * below_switch


def test_cell_current_is_hand_bias(cell_runs):
    hand, unit = cell_runs
    assert unit["iout_ua"] == pytest.approx(hand["id_ua"], rel=2e-3)


def test_cell_droop_against_output_resistance(cell_runs):
    hand, unit = cell_runs
    droop = 100 * 0.05 / (stack_resistance(hand) * hand["id_ua"] * 1e-6)
    assert unit["droop_pct"] > 0
    assert 0.67 < unit["droop_pct"] / droop < 1.5


def test_stack_resistance_by_hand():
    # 1 MOhm source under two stages of gm r = 10 and 20 with no body effect
    hand = {"gds_s": 1e-6, "gds_c": 1e-6, "gm_c": 10e-6, "gmb_c": 0, "gds_p": 1e-6, "gm_p": 20e-6, "gmb_p": 0}
    below = 1e6 + 1e6 + 10 * 1e6
    assert stack_resistance(hand) == pytest.approx(1e6 + below + 20 * below)


def test_sim_lines_garbled_or_missing():
    with pytest.raises(ValueError):
        corner_figures("unit ss_m40C_1v08: iout_ua=1\n", "unit")
    with pytest.raises(ValueError):
        corner_figures("unit tt_27C_1v20: iout_ua\n", "unit")


# Pair spread of two real units at tt_27C_1v20 on the schematic, against the Pelgrom
# estimate of the unit-cell stage. The samples are drawn in one ngspice process: mc_source
# reads the circuit again with new AGAUSS draws, and setseed fixes the sequence.
SAMPLES = 400
SEED = 20240
# The window edges lie halfway, in log, between agreement and a factor of sqrt(2), which is
# 4.9 standard errors of a sigma from 400 samples either way.
EDGE = 2**0.25
SAMPLE_LINE = re.compile(r"^(gm_id|mismatch_pct) = (\S+)$")


def pair_deck(deck_text, model_lines, source_model, samples, seed):
    """The unit testbench with the mismatch models and a sampling loop in place of its control block."""
    lines = deck_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("the unit testbench must hold exactly one .control block")
    body = lines[1:starts[0]] + lines[ends[0] + 1:]
    body = [line for line in body if line.strip().lower() != ".end"]
    if sum(1 for line in body if line.split()[-1:] == ["dac8_unit"]) != 2:
        raise ValueError("expected two dac8_unit instances in the unit testbench")

    # the nominal operating point first, with the mismatch switched off
    source = f"@m.xunit1.xms.msky130_fd_pr__{source_model}"
    control = [
        ".control",
        f"setseed {seed}",
        "alterparam MC_MM_SWITCH=0",
        "mc_source",
        "op",
        f"let gm_id = {source}[gm] / {source}[id]",
        'echo "gm_id = $&gm_id"',
        "alterparam MC_MM_SWITCH=1",
        f"repeat {samples}",
        "destroy all",
        "mc_source",
        "op",
        "let mismatch_pct = 100 * (i(vdrop1) - i(vdrop2)) / ((i(vdrop1) + i(vdrop2)) / 2)",
        'echo "mismatch_pct = $&mismatch_pct"',
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join([lines[0]] + model_lines + [".temp 27", ".param vdd=1.2"] + body + control) + "\n"


def read_samples(text, samples):
    """The nominal gm/ID of the source and the mismatch of every sample; anything short or garbled fails."""
    gm_ids, mismatches = [], []
    for line in text.splitlines():
        match = SAMPLE_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"garbled sample line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"sample line {line.strip()!r} is not a number")
        (gm_ids if match.group(1) == "gm_id" else mismatches).append(value)
    if len(gm_ids) != 1 or gm_ids[0] <= 0:
        raise ValueError(f"expected one positive nominal gm_id, found {gm_ids}")
    if len(mismatches) != samples:
        raise ValueError(f"expected {samples} samples, found {len(mismatches)}")
    return gm_ids[0], mismatches


def sample_sigma(values):
    if len(values) < 2:
        raise ValueError("a sigma needs at least two samples")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def spread_failure(simulated, estimate):
    """Why the simulated spread misses the estimate, or None when their ratio lies within the window."""
    if not (math.isfinite(simulated) and math.isfinite(estimate)) or simulated <= 0 or estimate <= 0:
        return f"spreads of {simulated} and {estimate} % can't be compared"
    ratio = simulated / estimate
    if not 1 / EDGE <= ratio <= EDGE:
        return (f"simulated pair sigma {simulated:.4f} % is {ratio:.3f} times the estimate of "
                f"{estimate:.4f} %, outside {1 / EDGE:.3f} to {EDGE:.3f}")
    return None


@pytest.fixture(scope="module")
def pair_spread(built_design, tmp_path_factory):
    source = json.loads((ROOT / "designs/dac8/sizing.json").read_text())["unit"]["source"]

    # the built testbench must hold the source of sizing.json
    cells = read_subckts(DECK.read_text())
    device = cells["dac8_unit"].instances["XMS"]
    built = (device.model, float(device.params["w"]), float(device.params["l"]))
    if built != (f"sky130_fd_pr__{source['model']}", source["w"], source["l"]):
        pytest.fail(f"{DECK} holds source {built}, not that of sizing.json: run tersize build designs/dac8")

    deck = pair_deck(DECK.read_text(), model_lines("tt", mismatch=True), source["model"], SAMPLES, SEED)
    output = run_deck(deck, tmp_path_factory.mktemp("pair"), timeout=120)
    gm_id, mismatches = read_samples(output, SAMPLES)
    return source, gm_id, mismatches


def test_pair_spread_against_pelgrom(pair_spread):
    source, gm_id, mismatches = pair_spread

    # two units differ by sqrt(2) times the spread of one
    estimate = 100 * math.sqrt(2) * pelgrom_sigma(gm_id, avt(source["model"]), source["w"], source["l"])
    failure = spread_failure(sample_sigma(mismatches), estimate)
    assert failure is None, failure


def test_pair_spread_is_centred(pair_spread):
    # the two units are alike, so their mean difference is within 4 standard errors of zero
    _, _, mismatches = pair_spread
    sigma = sample_sigma(mismatches)
    assert abs(sum(mismatches) / len(mismatches)) < 4 * sigma / math.sqrt(len(mismatches))


def test_pair_deck_needs_one_control_block():
    with pytest.raises(ValueError):
        pair_deck("* title\nx1 a dac8_unit\nx2 b dac8_unit\n.end\n", [], "nfet_01v8_lvt", 2, 1)
    with pytest.raises(ValueError):
        pair_deck("* title\nx1 a dac8_unit\n.control\nop\n.endc\n.end\n", [], "nfet_01v8_lvt", 2, 1)


def test_pair_deck_replaces_the_control_block():
    deck = pair_deck("* title\nx1 a dac8_unit\nx2 b dac8_unit\n.control\nprint v(a)\n.endc\n.end\n",
                     [".include models"], "nfet_01v8_lvt", 3, 7)
    lines = deck.splitlines()
    assert lines[:2] == ["* title", ".include models"]
    assert "print v(a)" not in lines
    assert "repeat 3" in lines and "setseed 7" in lines
    assert lines.count(".end") == 1 and lines[-1] == ".end"


def test_samples_short_garbled_or_missing():
    good = "gm_id = 7.5\nmismatch_pct = 0.5\nmismatch_pct = -0.5\n"
    assert read_samples(good, 2) == (7.5, [0.5, -0.5])
    with pytest.raises(ValueError):
        read_samples(good, 3)
    with pytest.raises(ValueError):
        read_samples("mismatch_pct = 0.5\nmismatch_pct = -0.5\n", 2)
    with pytest.raises(ValueError):
        read_samples("gm_id = 7.5\nmismatch_pct = 0.5\nmismatch_pct = nan\n", 2)
    with pytest.raises(ValueError):
        read_samples("gm_id = 7.5\nmismatch_pct = 0.5\nmismatch_pct = 1.2.3\n", 2)
    with pytest.raises(ValueError):
        read_samples("gm_id = 0\nmismatch_pct = 0.5\nmismatch_pct = -0.5\n", 2)


def test_sample_sigma_by_hand():
    # mean 0.5, squares 4 x 2.25 over 3
    assert sample_sigma([2, -1, 2, -1]) == pytest.approx(math.sqrt(3))
    with pytest.raises(ValueError):
        sample_sigma([1.0])


def test_spread_window_edges():
    # just inside and just past each edge, and the sqrt(2) of a pair against one device both ways
    assert spread_failure(1.18 * 0.9, 0.9) is None
    assert spread_failure(0.85 * 0.9, 0.9) is None
    assert spread_failure(1.19 * 0.9, 0.9) is not None
    assert spread_failure(0.84 * 0.9, 0.9) is not None
    assert spread_failure(math.sqrt(2) * 0.9, 0.9) is not None
    assert spread_failure(0.9, math.sqrt(2) * 0.9) is not None


def test_spread_window_refuses_what_cannot_be_compared():
    for simulated, estimate in ((math.nan, 0.9), (0.9, math.nan), (0.0, 0.9), (0.9, 0.0), (math.inf, 0.9)):
        assert spread_failure(simulated, estimate) is not None

import json
import math
from pathlib import Path

import pytest

from tersize import flow, headroom, spread, unitcell
from tersize.estimate import Tables, estimate
from tersize.headroom import Headroom, SizingError
from tersize.settings import load_settings

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "unitcell"
AVT_LVT = 5.456e-3
# a made-up design and typical corner, so that a name of dac8 left in the stage fails
DESIGN = "nokit4"
TYPICAL = "sf_85C_1v50"


def point(corner, source, cascode):
    return Headroom(corner, source, cascode, 0.2, 0.05, 0.3, 0.4, 1.0)


# Spread bound

def test_sigma_bound_by_hand():
    # C = inverse normal CDF of 0.9995 = 3.2905, so 1 / (2 * 3.2905 * 16) = 0.9497 %
    bound = spread.sigma_bound(8, 0.999)
    assert bound == pytest.approx(1 / (2 * 3.290527 * 16), rel=1e-5)
    assert round(100 * bound, 2) == 0.95


def test_sigma_bound_follows_bits_and_yield():
    assert spread.sigma_bound(10, 0.999) == pytest.approx(spread.sigma_bound(8, 0.999) / 2)
    assert spread.sigma_bound(8, 0.99) > spread.sigma_bound(8, 0.999)


@pytest.mark.parametrize("inl_yield", [1.0, 1.0 + 1e-9, 1.5, 2.0, 0.0, -1e-9, -0.5, math.nan])
def test_sigma_bound_refuses_a_yield_outside_0_to_1(inl_yield):
    # the inverse normal CDF refuses some of these by itself, so the message is matched
    with pytest.raises(ValueError, match="INL yield must lie between 0 and 1"):
        spread.sigma_bound(8, inl_yield)


def test_sigma_bound_takes_a_yield_just_inside_0_to_1():
    assert 0 < spread.sigma_bound(8, 1 - 1e-9) < spread.sigma_bound(8, 0.999)
    assert spread.sigma_bound(8, 1e-9) > spread.sigma_bound(8, 0.999)


@pytest.mark.parametrize("bits", [0, -1])
def test_sigma_bound_refuses_fewer_than_one_bit(bits):
    with pytest.raises(ValueError, match="at least one bit"):
        spread.sigma_bound(bits, 0.999)


def test_pelgrom_area_by_hand():
    # (7.5 /V * 5.456 mV um / 0.76 %)^2 = 5.384^2 um^2
    assert spread.pelgrom_area(7.5, AVT_LVT, 0.0076) == pytest.approx(28.99, rel=1e-3)
    w, l = 2.0, spread.pelgrom_area(7.5, AVT_LVT, 0.0076) / 2.0
    assert spread.pelgrom_sigma(7.5, AVT_LVT, w, l) == pytest.approx(0.0076)


def test_spread_just_past_the_bound():
    bound = spread.sigma_bound(8, 0.999)
    area = spread.pelgrom_area(7.0, AVT_LVT, bound)
    assert spread.spread_failure(7.0, AVT_LVT, 2.0, area / 2.0 * 1.002, bound) is None
    assert "above the target" in spread.spread_failure(7.0, AVT_LVT, 2.0, area / 2.0 * 0.998, bound)
    assert spread.spread_failure(math.nan, AVT_LVT, 2.0, area / 2.0, bound) is not None


# Headroom rule

def test_margin_just_past_the_rule():
    assert headroom.headroom_failures([point("tt_27C_1v20", 0.0501, 0.0501)], 0.05) == []
    low_source = headroom.headroom_failures([point("ss_m40C_1v08", 0.0499, 0.2)], 0.05)
    low_cascode = headroom.headroom_failures([point("ss_m40C_1v08", 0.2, 0.0499)], 0.05)
    assert len(low_source) == 1 and "source" in low_source[0]
    assert len(low_cascode) == 1 and "cascode" in low_cascode[0]


def test_margin_exactly_at_the_rule_passes_both_judges():
    # the table estimate (passes_margin) and the operating points (headroom_failures) agree at the edge
    assert headroom.passes_margin(0.05, 0.05)
    assert not headroom.passes_margin(0.0499, 0.05)
    assert headroom.passes_margin(0.0501, 0.05)
    assert not headroom.passes_margin(math.nan, 0.05)
    assert headroom.headroom_failures([point("tt_27C_1v20", 0.05, 0.05)], 0.05) == []


def test_margin_that_is_not_a_number_fails():
    assert headroom.headroom_failures([point("tt_27C_1v20", math.nan, 0.1)], 0.05)
    with pytest.raises(SizingError):
        headroom.headroom_failures([], 0.05)


def test_worst_point_in_both_orders():
    first, second = point("tt_27C_1v20", 0.12, 0.09), point("ss_m40C_1v08", 0.10, 0.07)
    assert headroom.worst_point([first, second]).corner == "ss_m40C_1v08"
    assert headroom.worst_point([second, first]).corner == "ss_m40C_1v08"
    # the cascode's margin counts as well as the source's
    third = point("ff_125C_1v32", 0.30, 0.06)
    assert headroom.worst_point([third, point("tt_27C_1v20", 0.08, 0.2)]).corner == "ff_125C_1v32"


def test_ties_go_to_the_corner_listed_first():
    first, second = point("tt_27C_1v20", 0.1, 0.1), point("ss_m40C_1v08", 0.1, 0.1)
    assert headroom.worst_point([first, second]).corner == "tt_27C_1v20"


# Operating-point output

PRINTED = """
vdsat_source = 1.810796e-01
vdsat_cascode = 5.058457e-02
ns = 2.746087e-01
nc = 3.977769e-01
current_ua = 9.992295e-01
gm_id_source = 8.934706e+00
"""


def test_read_point_by_hand():
    found = unitcell.read_point("ss_m40C_1v08", PRINTED)
    assert found.source == pytest.approx(0.2746087 - 0.1810796)
    assert found.cascode == pytest.approx(0.3977769 - 0.2746087 - 0.05058457)


def test_read_point_garbled_or_missing():
    with pytest.raises(SizingError, match="garbled"):
        unitcell.read_point("tt_27C_1v20", PRINTED.replace("2.746087e-01", "2.74x"))
    with pytest.raises(SizingError, match="printed no nc"):
        unitcell.read_point("tt_27C_1v20", PRINTED.replace("nc = ", "nx = "))
    with pytest.raises(SizingError):
        unitcell.read_point("tt_27C_1v20", "")


def test_corner_names():
    assert headroom.corner_conditions("ss_m40C_1v08") == ("ss", -40, 1.08)
    assert headroom.corner_conditions("ff_125C_1v32") == ("ff", 125, 1.32)
    with pytest.raises(SizingError):
        headroom.corner_conditions("nokit_27C_1v20")


# R2: the switch gate at vdd

def test_squeezed_cascode_fails_the_rule(tmp_path):
    sizing = json.loads((CASES / "squeezed_cascode.json").read_text())
    corner, vdd = "ss_m40C_1v08", 1.08
    [found] = unitcell.operating_points(sizing, "nfet_01v8_lvt", [corner], 0.275, tmp_path, 1)

    # the saturation voltages alone would leave room to spare
    assert found.vdsat_source + found.vdsat_cascode + 0.1 < vdd - 0.275
    failures = headroom.headroom_failures([found], 0.05)
    assert failures and all("cascode" in line for line in failures)
    # the switch, with its gate at vdd, leaves the cascode drain near 0.4 V
    assert 0.3 < found.nc < 0.45


# The table estimate against the operating point

@pytest.fixture(scope="module")
def cold_tables(tmp_path_factory):
    from tersize.tables import build_tables

    folder = tmp_path_factory.mktemp("tables")
    for width in (1.0, 2.0):
        build_tables("nfet_01v8_lvt", [0.15, 1.0, 12.0, 16.0, 20.0], width, [-0.2, 1.32, 0.02], [0.0, 1.32, 0.04],
                     [0.0, 0.25, 0.5], ["ss"], [-40], folder / f"w{width:g}", 2)
    return Tables(folder)


def test_table_estimate_against_operating_point(cold_tables, tmp_path):
    sizing = json.loads((CASES / "stage_choice.json").read_text())
    model, corner = "nfet_01v8_lvt", "ss_m40C_1v08"
    sizes = {"source": sizing["unit"]["source"], "switch": sizing["unit"]["switch"],
             "cascode": sizing["unit"]["cascode"][model], "diode": sizing["bias"]["cascode_diode"][model]}
    estimated = estimate(cold_tables, sizes, model, corner, 1e-6, 0.275)
    [simulated] = unitcell.operating_points(sizing, model, [corner], 0.275, tmp_path, 1)

    # the bias mirror's output, which the tables leave out, accounts for most of the difference
    for name in ("ns", "nc", "source", "cascode"):
        assert getattr(estimated, name) == pytest.approx(getattr(simulated, name), abs=0.012), name
    for name in ("vdsat_source", "vdsat_cascode"):
        assert getattr(estimated, name) == pytest.approx(getattr(simulated, name), rel=0.05), name


# The search, on stand-in tables and operating points

def stand_in_rules(attempts=6):
    return unitcell.Rules(bits=8, thermometer_bits=4, inl_yield=0.999, current=1e-6, sigma_margin=0.8,
                          outp_drop=0.275, margin=0.05,
                          gm_ids=[4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0], switch_ua_per_um=0.2, cascode_gm_id=20.0,
                          attempts=attempts, cascode_l={}, mirror={"model": "pfet_01v8_lvt", "w": 8.0, "l": 4.0},
                          bounds={}, design=DESIGN, typical=TYPICAL, typical_process="sf", typical_temperature=85)


def stand_in(monkeypatch, table_margins, op_margins, l=20.0):
    """Stand-ins for sizing and the tables; each test brings its own operating points."""
    asked = {"tables": [], "op": []}

    def sized_devices(rules, tables, gm_id, avt):
        asked["tables"].append(gm_id)
        size = {"model": "nfet_01v8_lvt", "w": 2.0, "l": l, "nf": 1}
        return {"source": size, "switch": size, "cascode": {model: size for model in unitcell.CASCODES},
                "area": gm_id}

    def choose_diode(rules, tables, devices, model, corners):
        return (1.0, 10.0), point("ss_m40C_1v08", table_margins[devices["area"]], 0.2)

    monkeypatch.setattr(unitcell, "sized_devices", sized_devices)
    monkeypatch.setattr(unitcell, "choose_diode", choose_diode)
    return asked


def test_search_takes_the_first_candidate_that_the_operating_points_pass(monkeypatch, tmp_path):
    table = {4.0: -0.1, 5.0: 0.01, 6.0: 0.06, 7.0: 0.07, 8.0: 0.08, 9.0: 0.09, 10.0: 0.1}
    op = {6.0: 0.04, 7.0: 0.055, 8.0: 0.07, 9.0: 0.08, 10.0: 0.09}
    asked = stand_in(monkeypatch, table, op)

    # candidates go to the operating points one by one from the first that the tables pass
    def operating_points(sizing, model, corners, outp_drop, folder, workers):
        gm_id = float(Path(folder).name.removeprefix("gm_id_"))
        asked["op"].append(gm_id)
        return [Headroom(TYPICAL, op[gm_id], 0.2, 0.2, 0.05, 0.3, 0.5, 1.0, 1.0)]

    monkeypatch.setattr(unitcell, "operating_points", operating_points)
    sizing, points, tried = unitcell.search(stand_in_rules(), None, [TYPICAL], tmp_path, 1, AVT_LVT)
    chosen = [record for record in tried if record["outcome"] == "chosen"]
    assert [record["gm_id"] for record in chosen] == [7.0]
    assert sorted(set(asked["op"])) == [6.0, 7.0]
    # the bisection never sized every candidate
    assert len(set(asked["tables"])) < 7


def test_search_stops_after_its_attempts(monkeypatch, tmp_path):
    table = {gm_id: 0.06 for gm_id in (4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0)}
    asked = stand_in(monkeypatch, table, {})

    def operating_points(sizing, model, corners, outp_drop, folder, workers):
        asked["op"].append(folder)
        return [Headroom(TYPICAL, 0.01, 0.2, 0.2, 0.05, 0.3, 0.5, 1.0, 1.0)]

    monkeypatch.setattr(unitcell, "operating_points", operating_points)
    with pytest.raises(SizingError, match="after 2 confirmations"):
        unitcell.search(stand_in_rules(attempts=2), None, [TYPICAL], tmp_path, 1, AVT_LVT)
    assert len(set(asked["op"])) == 2


def test_search_fails_when_no_candidate_passes_the_tables(monkeypatch, tmp_path):
    table = {gm_id: 0.049 for gm_id in (4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0)}
    stand_in(monkeypatch, table, {})
    with pytest.raises(SizingError, match="even at gm/ID 10"):
        unitcell.search(stand_in_rules(), None, [TYPICAL], tmp_path, 1, AVT_LVT)


# Picking the diode and the table width

class StandInTable:
    l = [0.5, 1.0, 20.0]


class StandInTables:
    def __init__(self, widths):
        self.widths = widths
        self.asked = []

    def __call__(self, device, process, temp, w=None):
        self.asked.append((device, process, temp))
        return StandInTable()


@pytest.mark.parametrize("widths", [[0.42, 1.0, 2.0], [2.0, 1.0, 0.42]])
def test_diode_with_the_greatest_worst_margin_wins(monkeypatch, widths):
    # each width has its best L, and 1 um has the highest peak
    peaks = {0.42: (0.06, 3.0), 1.0: (0.09, 8.0), 2.0: (0.07, 12.0)}

    def stand_in_estimate(tables, sizes, cascode, corner, current, outp_drop):
        peak, best_l = peaks[sizes["diode"]["w"]]
        margin = peak - 0.01 * math.log(sizes["diode"]["l"] / best_l) ** 2
        return point(corner, margin, margin + 0.05)

    monkeypatch.setattr(unitcell, "estimate", stand_in_estimate)
    rules = stand_in_rules()
    rules.bounds = {"nfet_01v8_lvt": ((0.15, 20.0), (0.42, 100.0))}
    size = {"model": "nfet_01v8_lvt", "w": 2.0, "l": 1.0, "nf": 1}
    devices = {"source": size, "switch": size, "cascode": {"nfet_01v8_lvt": size}}
    tables = StandInTables(widths)
    (w, l), worst = unitcell.choose_diode(rules, tables, devices, "nfet_01v8_lvt", [TYPICAL])
    assert w == 1.0
    assert l == pytest.approx(8.0, rel=0.02)
    assert worst.worst == pytest.approx(0.09, abs=1e-4)
    # the L range comes from the tables of the typical corner
    assert tables.asked == [("nfet_01v8_lvt", "sf", 85)]


def test_nearest_table_width(tmp_path):
    for width in ("w0.42", "w1", "w2"):
        (tmp_path / width).mkdir()
    tables = Tables(tmp_path)
    assert tables.widths == [0.42, 1.0, 2.0]
    assert tables.nearest(0.5) == 0.42
    assert tables.nearest(0.84) == 1.0
    assert tables.nearest(2.27) == 2.0
    # a tie in log width goes to the narrower table
    assert tables.nearest(math.sqrt(2.0)) == 1.0
    with pytest.raises(SizingError):
        Tables(tmp_path / "w1")


# Spread at the operating point

def gm_id_for(sigma, w=2.0, l=10.0):
    """The source gm/ID at which a w x l um source spreads by sigma."""
    return sigma * math.sqrt(w * l) / AVT_LVT


def spread_search(monkeypatch, tmp_path, gm_ids, attempts=1, l=10.0):
    """The search on stand-ins whose operating points pass the headroom rule, with the source gm/ID of
    each cascode given by gm_ids(model, source). Returns the search and the sources that went to ngspice."""
    rules = stand_in_rules(attempts)
    rules.bounds = {unitcell.SOURCE: ((0.15, 20.0), (0.42, 100.0))}
    stand_in(monkeypatch, {gm_id: 0.06 for gm_id in rules.gm_ids}, {}, l=l)
    sources = []

    def operating_points(sizing, model, corners, outp_drop, folder, workers):
        source = sizing["unit"]["source"]
        sources.append((source["w"], source["l"]))
        return [Headroom(TYPICAL, 0.1, 0.2, 0.2, 0.05, 0.3, 0.5, 1.0, gm_ids(model, source))]

    monkeypatch.setattr(unitcell, "operating_points", operating_points)
    return lambda: unitcell.search(rules, None, [TYPICAL], tmp_path, 1, AVT_LVT), rules, sources


def test_target_is_the_bound_times_the_margin():
    rules = stand_in_rules()
    assert rules.target == pytest.approx(0.8 * spread.sigma_bound(8, 0.999))
    assert rules.target == pytest.approx(0.8 * 0.0094975, rel=1e-4)


def test_spread_just_inside_the_target_is_chosen_as_sized(monkeypatch, tmp_path):
    target = stand_in_rules().target
    search, rules, sources = spread_search(monkeypatch, tmp_path, lambda model, source: gm_id_for(0.999 * target))
    sizing, points, tried = search()
    assert sizing["unit"]["source"]["l"] == 10.0 and set(sources) == {(2.0, 10.0)}
    assert [step["outcome"] for record in tried for step in record.get("steps", [])] == ["chosen"]


def test_spread_just_past_the_target_fails_at_its_size(monkeypatch, tmp_path):
    # 1.001 of the target still lies well inside the full bound
    target = stand_in_rules().target
    assert 1.001 * target < spread.sigma_bound(8, 0.999)
    search, rules, sources = spread_search(monkeypatch, tmp_path, lambda model, source: gm_id_for(1.001 * target))
    with pytest.raises(SizingError, match="above the target"):
        search()


def test_spread_just_past_the_target_is_resized(monkeypatch, tmp_path):
    target = stand_in_rules().target
    gm_id = gm_id_for(1.001 * target)
    search, rules, sources = spread_search(monkeypatch, tmp_path, lambda model, source: gm_id, attempts=3)
    sizing, points, tried = search()
    source = sizing["unit"]["source"]
    assert sources[0] == (2.0, 10.0) and sources[-1] == (source["w"], source["l"])
    assert source["w"] * source["l"] >= 1.001**2 * 20.0
    assert spread.pelgrom_sigma(gm_id, AVT_LVT, source["w"], source["l"]) <= target
    assert sizing["bias"]["copy"] == source
    [record] = [record for record in tried if "steps" in record]
    assert [step["outcome"] for step in record["steps"]] == ["spread above the target", "chosen"]


def test_spread_takes_the_gm_id_of_the_operating_point(monkeypatch, tmp_path):
    # the one candidate confirmed, at gm/ID 4 by the tables, lies well inside the target
    target = stand_in_rules().target
    assert spread.pelgrom_sigma(4.0, AVT_LVT, 2.0, 10.0) < 0.7 * target
    search, rules, sources = spread_search(monkeypatch, tmp_path, lambda model, source: gm_id_for(1.001 * target))
    with pytest.raises(SizingError, match=r"\"gm_id\": 4\.0, .*above the target"):
        search()


@pytest.mark.parametrize("past", unitcell.CASCODES)
def test_spread_of_either_cascode_counts(monkeypatch, tmp_path, past):
    target = stand_in_rules().target

    def gm_ids(model, source):
        return gm_id_for((1.001 if model == past else 0.9) * target)

    search, rules, sources = spread_search(monkeypatch, tmp_path, gm_ids)
    with pytest.raises(SizingError, match=f"{past} a 2 x 10 um source .*above the target"):
        search()


def test_operating_point_without_a_gm_id_fails_the_spread(monkeypatch, tmp_path):
    search, rules, sources = spread_search(monkeypatch, tmp_path, lambda model, source: math.nan, attempts=3)
    with pytest.raises(SizingError, match="not a number"):
        search()
    # no source is resized for a spread that is not a number
    assert len(sources) == 3 * len(unitcell.CASCODES) and set(sources) == {(2.0, 10.0)}


def test_resize_past_the_l_bound_fails(monkeypatch, tmp_path):
    target = stand_in_rules().target
    search, rules, sources = spread_search(monkeypatch, tmp_path, lambda model, source: gm_id_for(1.001 * target, l=20.0),
                                           attempts=3, l=20.0)
    rules.gm_ids = [4.0]
    with pytest.raises(SizingError, match="leaves the L or W bounds"):
        search()


def test_resizing_stops_after_its_count(monkeypatch, tmp_path):
    # a gm/ID that rises with the square root of the area keeps the spread past the target at any size
    target = stand_in_rules().target

    def gm_ids(model, source):
        return gm_id_for(1.01 * target) * math.sqrt(source["w"] * source["l"] / 20.0)

    search, rules, sources = spread_search(monkeypatch, tmp_path, gm_ids, attempts=6)
    with pytest.raises(SizingError, match="spread above the target"):
        search()
    sizes = list(dict.fromkeys(sources))
    assert len(sizes) == 1 + unitcell.RESIZES
    assert sizes[1][0] * sizes[1][1] == pytest.approx(1.01**2 * 20.0, rel=2e-3)


# Margins that are not a number

@pytest.mark.parametrize("source, cascode", [(0.06, math.nan), (math.nan, 0.06), (math.inf, 0.06)])
def test_worst_of_a_point_with_a_nan_margin(source, cascode):
    assert not math.isfinite(point("tt_27C_1v20", source, cascode).worst)


@pytest.mark.parametrize("nan_first", [True, False])
def test_worst_point_takes_the_nan_point_in_both_orders(nan_first):
    good, bad = point("tt_27C_1v20", 0.06, 0.2), point("ss_m40C_1v08", math.nan, 0.2)
    points = [bad, good] if nan_first else [good, bad]
    assert headroom.worst_point(points).corner == "ss_m40C_1v08"


@pytest.mark.parametrize("nan_model", unitcell.CASCODES)
def test_tables_with_a_nan_margin_do_not_pass(monkeypatch, tmp_path, nan_model):
    rules = stand_in_rules()

    def sized_devices(rules, tables, gm_id, avt):
        size = {"model": "nfet_01v8_lvt", "w": 2.0, "l": 20.0, "nf": 1}
        return {"source": size, "switch": size, "cascode": {model: size for model in unitcell.CASCODES},
                "area": gm_id}

    def choose_diode(rules, tables, devices, model, corners):
        margin = math.nan if model == nan_model else 0.06
        return (1.0, 10.0), point("ss_m40C_1v08", margin, 0.2)

    monkeypatch.setattr(unitcell, "sized_devices", sized_devices)
    monkeypatch.setattr(unitcell, "choose_diode", choose_diode)
    with pytest.raises(SizingError, match="even at gm/ID 10"):
        unitcell.search(rules, None, [TYPICAL], tmp_path, 1, AVT_LVT)


def diode_rules():
    rules = stand_in_rules()
    rules.bounds = {"nfet_01v8_lvt": ((0.15, 20.0), (0.42, 100.0))}
    size = {"model": "nfet_01v8_lvt", "w": 2.0, "l": 1.0, "nf": 1}
    return rules, {"source": size, "switch": size, "cascode": {"nfet_01v8_lvt": size}}


@pytest.mark.parametrize("widths", [[0.42, 1.0, 2.0], [2.0, 1.0, 0.42]])
@pytest.mark.parametrize("slot", ["source", "cascode"])
def test_diode_with_a_nan_margin_never_wins(monkeypatch, widths, slot):
    # the 0.42 um diode gives no number, the others give 60 and 70 mV
    margins = {0.42: math.nan, 1.0: 0.06, 2.0: 0.07}

    def stand_in_estimate(tables, sizes, cascode, corner, current, outp_drop):
        margin = margins[sizes["diode"]["w"]]
        return point(corner, margin, 0.2) if slot == "source" else point(corner, 0.2, margin)

    monkeypatch.setattr(unitcell, "estimate", stand_in_estimate)
    rules, devices = diode_rules()
    (w, l), worst = unitcell.choose_diode(rules, StandInTables(widths), devices, "nfet_01v8_lvt", ["tt_27C_1v20"])
    assert w == 2.0
    assert worst.worst == pytest.approx(0.07)


def test_diode_with_only_nan_margins_fails(monkeypatch):
    monkeypatch.setattr(unitcell, "estimate", lambda *args: point("tt_27C_1v20", math.nan, 0.2))
    rules, devices = diode_rules()
    with pytest.raises(SizingError, match="no cascode diode"):
        unitcell.choose_diode(rules, StandInTables([0.42, 1.0]), devices, "nfet_01v8_lvt", ["tt_27C_1v20"])


def test_nan_width_has_no_nearest_table(tmp_path):
    for width in ("w0.42", "w1"):
        (tmp_path / width).mkdir()
    tables = Tables(tmp_path)
    for width in (math.nan, -1.0, math.inf):
        with pytest.raises(SizingError):
            tables.nearest(width)


@pytest.mark.parametrize("pick", [min, max])
def test_extreme_of_values_with_a_nan_in_both_orders(pick):
    assert headroom.extreme(pick, [0.06, 0.07]) == pick(0.06, 0.07)
    assert headroom.extreme(pick, [0.07, 0.06]) == pick(0.06, 0.07)
    assert math.isnan(headroom.extreme(pick, [0.06, math.nan]))
    assert math.isnan(headroom.extreme(pick, [math.nan, 0.06]))
    assert math.isnan(headroom.extreme(pick, []))


# The design and its typical corner

SIZE = {"model": "nfet_01v8_lvt", "w": 2.0, "l": 20.0, "nf": 1}


def stand_in_sizing():
    cascodes = {model: dict(SIZE, model=model) for model in unitcell.CASCODES}
    return unitcell.sizing_of(stand_in_rules(), SIZE, cascodes, SIZE, cascodes)


def stand_in_design(typical=TYPICAL, process="sf", temperature=85):
    settings = load_settings(ROOT / "designs" / "dac8" / "tersize.toml")
    return flow.Design(DESIGN, settings, typical, process, temperature, (("sf", 85), ("fs", -10)))


def test_sizing_names_its_generator_first():
    text = json.dumps(stand_in_sizing(), indent=2)
    assert text.splitlines()[1].startswith('  "generator": "written by tersize size')


def test_sizing_names_the_design():
    generator = stand_in_sizing()["generator"]
    assert f"designs/{DESIGN}/tersize.toml" in generator and "dac8" not in generator


def test_rules_take_the_design_and_its_typical_corner():
    rules = unitcell.Rules.from_design(stand_in_design())
    assert (rules.design, rules.typical, rules.typical_process, rules.typical_temperature) == (DESIGN, TYPICAL,
                                                                                               "sf", 85)
    assert rules.gm_ids[0] == 4.0 and rules.gm_ids[-1] == 16.0


def test_devices_are_sized_from_the_typical_tables(monkeypatch):
    monkeypatch.setattr(unitcell, "source_size", lambda *args: (2.0, 10.0))
    monkeypatch.setattr(unitcell, "width_for", lambda *args: 1.0)
    rules = stand_in_rules()
    rules.bounds = {model: ((0.15, 20.0), (0.42, 100.0)) for model in unitcell.CASCODES}
    rules.cascode_l = {model: 0.5 for model in unitcell.CASCODES}
    tables = StandInTables([1.0])
    devices = unitcell.sized_devices(rules, tables, 7.0, AVT_LVT)
    assert devices["source"]["w"] == 2.0 and devices["source"]["l"] == 10.0
    assert {(process, temp) for _, process, temp in tables.asked} == {("sf", 85)}


@pytest.mark.parametrize("past", [TYPICAL, "tt_27C_1v20"])
def test_spread_is_confirmed_at_the_typical_corner(past):
    # only the corner named typical counts, whatever the other corner gives
    rules = stand_in_rules()
    source = {"model": "nfet_01v8_lvt", "w": 2.0, "l": 10.0, "nf": 1}

    def cell(model):
        return [Headroom(corner, 0.1, 0.2, 0.2, 0.05, 0.3, 0.5, 1.0,
                         gm_id_for((1.001 if corner == past else 0.9) * rules.target))
                for corner in ("tt_27C_1v20", TYPICAL)]

    step = unitcell.confirm(rules, source, {model: cell(model) for model in unitcell.CASCODES}, AVT_LVT)
    assert step["outcome"] == ("spread above the target" if past == TYPICAL else "chosen")
    for sigma in step["spread"].values():
        assert sigma == pytest.approx((1.001 if past == TYPICAL else 0.9) * rules.target)


def test_confirmation_without_the_typical_corner_fails():
    points = {model: [point("tt_27C_1v20", 0.1, 0.2)] for model in unitcell.CASCODES}
    with pytest.raises(SizingError, match=f"the corners hold no {TYPICAL}"):
        unitcell.confirm(stand_in_rules(), SIZE, points, AVT_LVT)


def test_stage_refuses_corners_without_the_typical_one(tmp_path):
    with pytest.raises(SizingError, match=f"typical corner {TYPICAL} is not among the corners"):
        unitcell.run(stand_in_design(), ["tt_27C_1v20", "ss_m40C_1v08"], tmp_path, tmp_path, 1)

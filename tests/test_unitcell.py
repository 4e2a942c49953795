import json
import math
from pathlib import Path

import pytest

from tersize import unitcell
from tersize.unitcell import Headroom, SizingError

CASES = Path(__file__).parent / "cases" / "unitcell"
AVT_LVT = 5.456e-3


def point(corner, source, cascode):
    return Headroom(corner, source, cascode, 0.2, 0.05, 0.3, 0.4, 1.0)


# Spread bound

def test_sigma_bound_by_hand():
    # C = inverse normal CDF of 0.9995 = 3.2905, so 1 / (2 * 3.2905 * 16) = 0.9497 %
    bound = unitcell.sigma_bound(8, 0.999)
    assert bound == pytest.approx(1 / (2 * 3.290527 * 16), rel=1e-5)
    assert round(100 * bound, 2) == 0.95


def test_sigma_bound_follows_bits_and_yield():
    assert unitcell.sigma_bound(10, 0.999) == pytest.approx(unitcell.sigma_bound(8, 0.999) / 2)
    assert unitcell.sigma_bound(8, 0.99) > unitcell.sigma_bound(8, 0.999)


@pytest.mark.parametrize("bits, inl_yield", [(8, 0.0), (8, 1.0), (8, 1.2), (0, 0.999)])
def test_sigma_bound_refuses_nonsense(bits, inl_yield):
    with pytest.raises(ValueError):
        unitcell.sigma_bound(bits, inl_yield)


def test_pelgrom_area_by_hand():
    # (7.5 /V * 5.456 mV um / 0.76 %)^2 = 5.384^2 um^2
    assert unitcell.pelgrom_area(7.5, AVT_LVT, 0.0076) == pytest.approx(28.99, rel=1e-3)
    w, l = 2.0, unitcell.pelgrom_area(7.5, AVT_LVT, 0.0076) / 2.0
    assert unitcell.pelgrom_sigma(7.5, AVT_LVT, w, l) == pytest.approx(0.0076)


def test_spread_just_past_the_bound():
    bound = unitcell.sigma_bound(8, 0.999)
    area = unitcell.pelgrom_area(7.0, AVT_LVT, bound)
    assert unitcell.spread_failure(7.0, AVT_LVT, 2.0, area / 2.0 * 1.002, bound) is None
    assert "above the bound" in unitcell.spread_failure(7.0, AVT_LVT, 2.0, area / 2.0 * 0.998, bound)
    assert unitcell.spread_failure(math.nan, AVT_LVT, 2.0, area / 2.0, bound) is not None


# Headroom rule

def test_margin_just_past_the_rule():
    assert unitcell.headroom_failures([point("tt_27C_1v20", 0.0501, 0.0501)], 0.05) == []
    low_source = unitcell.headroom_failures([point("ss_m40C_1v08", 0.0499, 0.2)], 0.05)
    low_cascode = unitcell.headroom_failures([point("ss_m40C_1v08", 0.2, 0.0499)], 0.05)
    assert len(low_source) == 1 and "source" in low_source[0]
    assert len(low_cascode) == 1 and "cascode" in low_cascode[0]


def test_margin_that_is_not_a_number_fails():
    assert unitcell.headroom_failures([point("tt_27C_1v20", math.nan, 0.1)], 0.05)
    with pytest.raises(SizingError):
        unitcell.headroom_failures([], 0.05)


def test_worst_point_in_both_orders():
    first, second = point("tt_27C_1v20", 0.12, 0.09), point("ss_m40C_1v08", 0.10, 0.07)
    assert unitcell.worst_point([first, second]).corner == "ss_m40C_1v08"
    assert unitcell.worst_point([second, first]).corner == "ss_m40C_1v08"
    # the cascode's margin counts as well as the source's
    third = point("ff_125C_1v32", 0.30, 0.06)
    assert unitcell.worst_point([third, point("tt_27C_1v20", 0.08, 0.2)]).corner == "ff_125C_1v32"


def test_ties_go_to_the_corner_listed_first():
    first, second = point("tt_27C_1v20", 0.1, 0.1), point("ss_m40C_1v08", 0.1, 0.1)
    assert unitcell.worst_point([first, second]).corner == "tt_27C_1v20"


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
    assert unitcell.corner_conditions("ss_m40C_1v08") == ("ss", -40, 1.08)
    assert unitcell.corner_conditions("ff_125C_1v32") == ("ff", 125, 1.32)
    with pytest.raises(SizingError):
        unitcell.corner_conditions("nokit_27C_1v20")


# R2: the switch gate at vdd

def test_squeezed_cascode_fails_the_rule(tmp_path):
    sizing = json.loads((CASES / "squeezed_cascode.json").read_text())
    corner, vdd = "ss_m40C_1v08", 1.08
    [found] = unitcell.operating_points(sizing, "nfet_01v8_lvt", [corner], 0.275, tmp_path, 1)

    # the saturation voltages alone would leave room to spare
    assert found.vdsat_source + found.vdsat_cascode + 0.1 < vdd - 0.275
    failures = unitcell.headroom_failures([found], 0.05)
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
    return unitcell.Tables(folder)


def test_table_estimate_against_operating_point(cold_tables, tmp_path):
    sizing = json.loads((CASES / "stage_choice.json").read_text())
    model, corner = "nfet_01v8_lvt", "ss_m40C_1v08"
    sizes = {"source": sizing["unit"]["source"], "switch": sizing["unit"]["switch"],
             "cascode": sizing["unit"]["cascode"][model], "diode": sizing["bias"]["cascode_diode"][model]}
    estimated = unitcell.estimate(cold_tables, sizes, model, corner, 1e-6, 0.275)
    [simulated] = unitcell.operating_points(sizing, model, [corner], 0.275, tmp_path, 1)

    # the bias mirror's output, which the tables leave out, accounts for most of the difference
    for name in ("ns", "nc", "source", "cascode"):
        assert getattr(estimated, name) == pytest.approx(getattr(simulated, name), abs=0.012), name
    for name in ("vdsat_source", "vdsat_cascode"):
        assert getattr(estimated, name) == pytest.approx(getattr(simulated, name), rel=0.05), name


# The search, on stand-in tables and operating points

def stand_in_rules(attempts=6):
    return unitcell.Rules(bits=8, inl_yield=0.999, current=1e-6, sigma_margin=0.8, outp_drop=0.275, margin=0.05,
                          gm_ids=[4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0], switch_ua_per_um=0.2, cascode_gm_id=20.0,
                          attempts=attempts, cascode_l={}, mirror={"model": "pfet_01v8_lvt", "w": 8.0, "l": 4.0},
                          bounds={})


def stand_in(monkeypatch, table_margins, op_margins):
    """Stand-ins for sizing and the tables; each test brings its own operating points."""
    asked = {"tables": [], "op": []}

    def sized_devices(rules, tables, gm_id, avt):
        asked["tables"].append(gm_id)
        size = {"model": "nfet_01v8_lvt", "w": 2.0, "l": 20.0, "nf": 1}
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
        return [Headroom("tt_27C_1v20", op[gm_id], 0.2, 0.2, 0.05, 0.3, 0.5, 1.0, 1.0)]

    monkeypatch.setattr(unitcell, "operating_points", operating_points)
    sizing, points, tried = unitcell.search(stand_in_rules(), None, ["tt_27C_1v20"], tmp_path, 1, AVT_LVT)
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
        return [Headroom("tt_27C_1v20", 0.01, 0.2, 0.2, 0.05, 0.3, 0.5, 1.0, 1.0)]

    monkeypatch.setattr(unitcell, "operating_points", operating_points)
    with pytest.raises(SizingError, match="after 2 confirmed candidates"):
        unitcell.search(stand_in_rules(attempts=2), None, ["tt_27C_1v20"], tmp_path, 1, AVT_LVT)
    assert len(set(asked["op"])) == 2


def test_search_fails_when_no_candidate_passes_the_tables(monkeypatch, tmp_path):
    table = {gm_id: 0.049 for gm_id in (4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0)}
    stand_in(monkeypatch, table, {})
    with pytest.raises(SizingError, match="even at gm/ID 10"):
        unitcell.search(stand_in_rules(), None, ["tt_27C_1v20"], tmp_path, 1, AVT_LVT)


# Picking the diode and the table width

class StandInTable:
    l = [0.5, 1.0, 20.0]


class StandInTables:
    def __init__(self, widths):
        self.widths = widths

    def __call__(self, device, process, temp, w=None):
        return StandInTable()


@pytest.mark.parametrize("widths", [[0.42, 1.0, 2.0], [2.0, 1.0, 0.42]])
def test_diode_with_the_greatest_worst_margin_wins(monkeypatch, widths):
    # each width has its best L, and 1 um has the highest peak
    peaks = {0.42: (0.06, 3.0), 1.0: (0.09, 8.0), 2.0: (0.07, 12.0)}

    def estimate(tables, sizes, cascode, corner, current, outp_drop):
        peak, best_l = peaks[sizes["diode"]["w"]]
        margin = peak - 0.01 * math.log(sizes["diode"]["l"] / best_l) ** 2
        return point(corner, margin, margin + 0.05)

    monkeypatch.setattr(unitcell, "estimate", estimate)
    rules = stand_in_rules()
    rules.bounds = {"nfet_01v8_lvt": ((0.15, 20.0), (0.42, 100.0))}
    size = {"model": "nfet_01v8_lvt", "w": 2.0, "l": 1.0, "nf": 1}
    devices = {"source": size, "switch": size, "cascode": {"nfet_01v8_lvt": size}}
    (w, l), worst = unitcell.choose_diode(rules, StandInTables(widths), devices, "nfet_01v8_lvt", ["tt_27C_1v20"])
    assert w == 1.0
    assert l == pytest.approx(8.0, rel=0.02)
    assert worst.worst == pytest.approx(0.09, abs=1e-4)


def test_nearest_table_width(tmp_path):
    for width in ("w0.42", "w1", "w2"):
        (tmp_path / width).mkdir()
    tables = unitcell.Tables(tmp_path)
    assert tables.widths == [0.42, 1.0, 2.0]
    assert tables.nearest(0.5) == 0.42
    assert tables.nearest(0.84) == 1.0
    assert tables.nearest(2.27) == 2.0
    # a tie in log width goes to the narrower table
    assert tables.nearest(math.sqrt(2.0)) == 1.0
    with pytest.raises(SizingError):
        unitcell.Tables(tmp_path / "w1")

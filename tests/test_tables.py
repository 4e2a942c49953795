import math
import re
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tersize.spice import SpiceError, model_lines, run_deck
from tersize.tables import QUANTITIES, RawError, Table, build_tables, read_raw, sweep_arrays, sweep_points

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/tables"
SETTINGS = tomllib.loads((ROOT / "designs/dac8/tersize.toml").read_text())["tables"]

# a short grid around the comparison point keeps each sweep well under a second
SHORT = {
    "nfet_01v8_lvt": [0.5, 1.0, 2.0],
    "nfet_03v3_nvt": [0.5, 0.7, 0.9],
}
VGS = [0.3, 0.9, 0.05]
VDS = [0.2, 1.0, 0.2]
VSB = [0.0, 0.3]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    paths = {}
    for device, lengths in SHORT.items():
        paths[device] = build_tables(device, lengths, SETTINGS["widths"][-1], VGS, VDS, VSB, ["tt"], [27], out, 2,
                                       keep_raw=True)
    return out, paths


@pytest.fixture(scope="module")
def lvt(built):
    return Table.load(built[1]["nfet_01v8_lvt"][0])


def operating_point(device, l, vgs, vds, vsb, w, folder):
    cell = f"sky130_fd_pr__{device}"
    deck = "\n".join([f"* operating point of {device}"] + model_lines("tt") + [
        ".temp 27", f"vg g 0 {vgs}", f"vd d 0 {vds}", f"vb b 0 {-vsb}",
        f"xm1 d g 0 b {cell} l={l} w={w} nf=1",
        ".control", "op",
        f"print @m.xm1.m{cell}[id] @m.xm1.m{cell}[gm]",
        ".endc", ".end"])
    output = run_deck(deck, folder)
    values = dict(re.findall(r"^@m\.xm1\.m\w+\[(\w+)\] = (\S+)", output, re.M))
    return float(values["id"]), float(values["gm"])


def synthetic(function, l=(1.0, 2.0, 4.0), vsb=(0.0, 0.2), vds=(0.2, 0.4), vgs=(0.5, 0.6, 0.7)):
    grid = np.meshgrid(np.array(l), np.array(vsb), np.array(vds), np.array(vgs), indexing="ij")
    values = function(*grid)
    return Table("nfet_01v8_lvt", "tt", 27, 2.0, l, vsb, vds, vgs, {quantity: values for quantity in QUANTITIES})


def curve_table(current, gm, vgs):
    """A table with one L, VSB and VDS whose id and gm follow the given curves over VGS."""
    data = {quantity: np.ones((1, 1, 1, len(vgs))) for quantity in QUANTITIES}
    data["id"] = np.array(current, dtype=float).reshape(1, 1, 1, -1)
    data["gm"] = np.array(gm, dtype=float).reshape(1, 1, 1, -1)
    return Table("nfet_01v8_lvt", "tt", 27, 2.0, [1.0], [0.0], [0.5], vgs, data)


# Against ngspice

@pytest.mark.parametrize("device, l", [("nfet_01v8_lvt", 1.0), ("nfet_03v3_nvt", 0.7)])
def test_table_point_matches_an_operating_point(built, tmp_path, device, l):
    table = Table.load(built[1][device][0])
    current, gm = operating_point(device, l, 0.6, 0.6, 0.0, SETTINGS["widths"][-1], tmp_path / "op")
    assert table.at("id", 0.6, 0.6, 0.0, l) * table.w == pytest.approx(current, rel=0.01)
    assert table.at("gm", 0.6, 0.6, 0.0, l) * table.w == pytest.approx(gm, rel=0.01)


def test_tables_are_written_on_the_requested_grid(built):
    out, paths = built
    assert paths["nfet_01v8_lvt"] == [out / "nfet_01v8_lvt/tt_27.npz"]
    table = Table.load(paths["nfet_03v3_nvt"][0])
    assert (table.device, table.process, table.temperature) == ("nfet_03v3_nvt", "tt", 27)
    assert list(table.l) == SHORT["nfet_03v3_nvt"]
    assert list(table.vsb) == VSB
    assert list(table.vgs) == pytest.approx(sweep_points(VGS), abs=1e-12)
    assert list(table.vds) == pytest.approx([0.2, 0.4, 0.6, 0.8, 1.0], abs=1e-12)
    assert table.data["id"].shape == (3, 2, 5, 13)
    assert (out / "runs/nfet_03v3_nvt_tt_27/deck.spice").is_file()


def test_native_sweep_below_zero_volts(tmp_path):
    paths = build_tables("nfet_03v3_nvt", [0.5], 2.0, [-0.4, 0.4, 0.1], [0.2, 0.6, 0.4], [0.0], ["tt"], [27],
                         tmp_path, 1)
    table = Table.load(paths[0])
    assert table.vgs[0] == pytest.approx(-0.4, abs=1e-12)
    assert not (tmp_path / "runs/nfet_03v3_nvt_tt_27/sweep.raw").exists()
    current = table.at("id", -0.1, 0.6, 0.0, 0.5)
    assert 0 < current < table.at("id", 0.0, 0.6, 0.0, 0.5)
    assert table.vgs_for(current, 0.6, 0.0, 0.5) == pytest.approx(-0.1, abs=1e-9)


def test_length_outside_the_bins_stops_the_tables(tmp_path):
    with pytest.raises(SpiceError, match="could not find a valid modelname"):
        build_tables("nfet_03v3_nvt", [0.7, 1.0], 2.0, VGS, VDS, VSB, ["tt"], [27], tmp_path, 2)
    assert not (tmp_path / "nfet_03v3_nvt").exists()


def test_unknown_process_stops_the_tables(tmp_path):
    with pytest.raises(SpiceError, match="nokit"):
        build_tables("nfet_01v8_lvt", [1.0], 2.0, VGS, VDS, VSB, ["nokit"], [27], tmp_path, 2)


# Sweep result file

def test_missing_sweep_result(tmp_path):
    with pytest.raises(RawError, match="missing"):
        read_raw(tmp_path / "sweep.raw")


def test_garbled_sweep_result():
    with pytest.raises(RawError, match="number of variables"):
        read_raw(CASES / "garbled_sweep.txt")


def test_short_sweep_result(built, tmp_path):
    result = built[0] / "runs/nfet_01v8_lvt_tt_27/sweep.raw"
    short = tmp_path / "short.raw"
    short.write_bytes(result.read_bytes()[:-8])
    with pytest.raises(RawError, match="bytes of data"):
        read_raw(short)


def test_sweep_result_without_a_quantity(built, tmp_path):
    vectors = read_raw(built[0] / "runs/nfet_01v8_lvt_tt_27/sweep.raw")
    gate, drain = sweep_points(VGS), sweep_points(VDS)
    assert sweep_arrays(vectors, "nfet_01v8_lvt", 6, gate, drain, "sweep")["gm"].shape == (6, 5, 13)
    del vectors["@m.xm4.msky130_fd_pr__nfet_01v8_lvt[gm]"]
    with pytest.raises(RawError, match="no gm of instance xm4"):
        sweep_arrays(vectors, "nfet_01v8_lvt", 6, gate, drain, "sweep")


def test_sweep_result_off_the_grid(built):
    vectors = read_raw(built[0] / "runs/nfet_01v8_lvt_tt_27/sweep.raw")
    with pytest.raises(RawError, match="sweep grid"):
        sweep_arrays(vectors, "nfet_01v8_lvt", 6, sweep_points([0.3, 0.9, 0.1]), sweep_points(VDS), "sweep")


def test_garbled_table_file():
    with pytest.raises(ValueError, match="not a readable table"):
        Table.load(CASES / "garbled_table.npz")


def test_table_file_without_a_quantity(lvt, tmp_path):
    path = tmp_path / "partial.npz"
    fields = {name: getattr(lvt, name) for name in ("device", "process", "temperature", "w", "l", "vsb", "vds", "vgs")}
    np.savez(path, **fields, **{quantity: lvt.data[quantity] for quantity in QUANTITIES if quantity != "cgg"})
    with pytest.raises(ValueError, match="no cgg"):
        Table.load(path)


def test_table_axis_out_of_order():
    with pytest.raises(ValueError, match="must rise"):
        synthetic(lambda l, vsb, vds, vgs: vgs, l=(2.0, 1.0, 4.0))


def test_uneven_sweep_is_refused():
    with pytest.raises(ValueError, match="whole number of steps"):
        sweep_points([0.0, 1.3, 0.04])


# Interpolation

def test_exact_at_a_grid_point(lvt):
    stored = lvt.data["gm"][1, 1, 2, 6]
    assert lvt.at("gm", lvt.vgs[6], lvt.vds[2], lvt.vsb[1], lvt.l[1]) == stored
    assert lvt.at("id", 0.6, 0.6, 0.0, 1.0) == lvt.data["id"][1, 0, 2, 6]


def test_linear_between_vgs_points():
    table = synthetic(lambda l, vsb, vds, vgs: vgs**2 + vds)
    assert table.at("id", 0.65, 0.2, 0.0, 1.0) == pytest.approx(0.425 + 0.2, rel=1e-12)


def test_linear_in_log_length():
    table = synthetic(lambda l, vsb, vds, vgs: l)
    assert table.at("id", 0.6, 0.2, 0.0, math.sqrt(2.0)) == pytest.approx(1.5, rel=1e-12)
    assert table.at("id", 0.6, 0.2, 0.0, 2.0 * math.sqrt(2.0)) == pytest.approx(3.0, rel=1e-12)


def test_multilinear_hand_value():
    table = synthetic(lambda l, vsb, vds, vgs: 2 * vgs + 3 * vds + 5 * vsb + 7 * np.log(l))
    value = table.at("vth", 0.53, 0.25, 0.1, 3.0)
    assert value == pytest.approx(2 * 0.53 + 3 * 0.25 + 5 * 0.1 + 7 * math.log(3.0), rel=1e-12)


@pytest.mark.parametrize("vgs, vds, vsb, l", [
    (0.9 + 1e-6, 0.6, 0.0, 1.0),
    (0.3 - 1e-6, 0.6, 0.0, 1.0),
    (0.6, 1.0 + 1e-6, 0.0, 1.0),
    (0.6, 0.2 - 1e-6, 0.0, 1.0),
    (0.6, 0.6, 0.3 + 1e-6, 1.0),
    (0.6, 0.6, -1e-6, 1.0),
    (0.6, 0.6, 0.0, 2.0 + 1e-5),
    (0.6, 0.6, 0.0, 0.5 - 1e-5),
    (0.6, 0.6, 0.0, float("nan")),
])
def test_point_outside_the_grid(lvt, vgs, vds, vsb, l):
    with pytest.raises(ValueError, match="outside the table"):
        lvt.at("id", vgs, vds, vsb, l)


def test_grid_edges_are_inside(lvt):
    assert lvt.at("id", 0.9, 1.0, 0.3, 2.0) == lvt.data["id"][-1, -1, -1, -1]
    assert lvt.at("id", 0.3, 0.2, 0.0, 0.5) == lvt.data["id"][0, 0, 0, 0]


def test_unknown_quantity(lvt):
    with pytest.raises(ValueError, match="unknown quantity"):
        lvt.at("gmbs", 0.6, 0.6, 0.0, 1.0)


# Inverse look-ups

@pytest.mark.parametrize("vgs, vds, vsb, l", [(0.6, 0.6, 0.0, 1.0), (0.537, 0.33, 0.12, 0.8), (0.81, 0.9, 0.3, 1.7)])
def test_vgs_for_round_trip(lvt, vgs, vds, vsb, l):
    current = lvt.at("id", vgs, vds, vsb, l)
    found = lvt.vgs_for(current, vds, vsb, l)
    assert found == pytest.approx(vgs, abs=1e-9)
    assert lvt.at("id", found, vds, vsb, l) == pytest.approx(current, rel=1e-9)


def test_vgs_for_out_of_range(lvt):
    top = lvt.at("id", 0.9, 0.6, 0.0, 1.0)
    bottom = lvt.at("id", 0.3, 0.6, 0.0, 1.0)
    assert lvt.vgs_for(top, 0.6, 0.0, 1.0) == pytest.approx(0.9, abs=1e-12)
    with pytest.raises(ValueError, match="outside the range"):
        lvt.vgs_for(top * 1.001, 0.6, 0.0, 1.0)
    with pytest.raises(ValueError, match="outside the range"):
        lvt.vgs_for(bottom * 0.999, 0.6, 0.0, 1.0)


def test_vgs_for_needs_a_rising_current():
    table = curve_table([1e-6, 2e-6, 2e-6, 3e-6], [1e-5] * 4, [0.5, 0.6, 0.7, 0.8])
    with pytest.raises(ValueError, match="does not rise"):
        table.vgs_for(2.5e-6, 0.5, 0.0, 1.0)


@pytest.mark.parametrize("target, vds, vsb, l", [(12.0, 0.6, 0.0, 1.0), (8.0, 0.45, 0.17, 1.3), (15.0, 0.9, 0.3, 0.6)])
def test_at_gm_id_round_trip(lvt, target, vds, vsb, l):
    point = lvt.at_gm_id(target, vds, vsb, l)
    assert lvt.gm_id(point["vgs"], vds, vsb, l) == pytest.approx(target, rel=1e-9)
    for quantity, key in (("id", "id_per_w"), ("gds", "gds_per_w"), ("cgg", "cgg_per_w"),
                          ("vdsat", "vdsat"), ("vth", "vth")):
        assert point[key] == pytest.approx(lvt.at(quantity, point["vgs"], vds, vsb, l), rel=1e-12)
    assert lvt.vgs_for(point["id_per_w"], vds, vsb, l) == pytest.approx(point["vgs"], abs=1e-9)


def test_at_gm_id_out_of_range(lvt):
    ratios = lvt.curve("gm", 0.6, 0.0, 1.0) / lvt.curve("id", 0.6, 0.0, 1.0)
    with pytest.raises(ValueError, match="above the lowest VGS"):
        lvt.at_gm_id(ratios.max() * 1.001, 0.6, 0.0, 1.0)
    with pytest.raises(ValueError, match="below the range"):
        lvt.at_gm_id(ratios[-1] * 0.999, 0.6, 0.0, 1.0)


# gm/ID of 10, 20, 30, 20, 10 rises to its peak and falls again, and 25, 20, 15, 10, 5 only falls
@pytest.mark.parametrize("gm, expected", [
    ([1e-5, 4e-5, 1.2e-4, 1.6e-4, 1.6e-4], 0.7 + 0.1 * 2 / 3),
    ([2.5e-5, 4e-5, 6e-5, 8e-5, 8e-5], 0.5 + 0.1 * 3 / 7),
])
def test_at_gm_id_takes_the_strong_inversion_side(gm, expected):
    table = curve_table([1e-6, 2e-6, 4e-6, 8e-6, 16e-6], gm, [0.5, 0.6, 0.7, 0.8, 0.9])
    assert table.at_gm_id(22.0, 0.5, 0.0, 1.0)["vgs"] == pytest.approx(expected, rel=1e-12)


def test_lookups_that_are_not_a_number_fail():
    table = curve_table([1e-6, 2e-6, 4e-6, 8e-6, 16e-6], [2.5e-5, 4e-5, 6e-5, 8e-5, 8e-5], [0.5, 0.6, 0.7, 0.8, 0.9])
    with pytest.raises(ValueError, match="outside the range"):
        table.vgs_for(math.nan, 0.5, 0.0, 1.0)
    for gm_id in (math.nan, math.inf, 0.0, -10.0):
        with pytest.raises(ValueError, match="gm/ID must be a positive number"):
            table.at_gm_id(gm_id, 0.5, 0.0, 1.0)
    for args in ((math.nan, 0.5, 0.0, 1.0), (0.7, math.nan, 0.0, 1.0), (0.7, 0.5, 0.0, math.nan)):
        with pytest.raises(ValueError, match="outside the table"):
            table.at("id", *args)

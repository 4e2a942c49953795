import re
from pathlib import Path

import pytest

from tersize import kit, pdk

FAKE = Path(__file__).resolve().parent / "cases/settings/nokit"


@pytest.fixture
def fake_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(FAKE))


def global_value(name):
    text = pdk.model_file("models_global.spice").read_text()
    match = re.search(rf"^\+\s*{name}\s*=\s*([-+.\deE]+)", text, re.MULTILINE)
    assert match, name
    return float(match.group(1))


# The real kit

def test_native_bins():
    found = kit.bins("nfet_03v3_nvt")
    assert len(found) == 8
    assert kit.l_range("nfet_03v3_nvt") == (0.5, 0.908)
    assert kit.w_min("nfet_03v3_nvt") == 0.42
    assert kit.w_max("nfet_03v3_nvt") == 101.0
    assert all(0.5 <= item.lmin < item.lmax <= 0.908 for item in found)


def test_lvt_bins():
    assert kit.l_range("nfet_01v8_lvt") == (0.15, 20.2)
    assert kit.w_min("nfet_01v8_lvt") == 0.42
    assert kit.Bin(8.0, 20.2, 7.0, 1010.0) in kit.bins("nfet_01v8_lvt")


def test_lvt_avt():
    name = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"
    assert kit.avt_name("nfet_01v8_lvt") == name
    assert kit.avt("nfet_01v8_lvt") == global_value(name) == 5.456e-3


def test_native_avt_is_the_native_parameter():
    name = "sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat"
    assert kit.avt_name("nfet_03v3_nvt") == name
    assert kit.avt("nfet_03v3_nvt") == global_value(name) == 6.0e-3


def test_unknown_model_fails():
    for reader in (kit.bins, kit.l_range, kit.w_min, kit.avt):
        with pytest.raises(kit.KitError, match="nfet_nokit"):
            reader("nfet_nokit")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.PdkError, match="PDK_ROOT is not set"):
        kit.l_range("nfet_01v8_lvt")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pdk.PdkError, match="no sky130A kit"):
        kit.avt("nfet_01v8_lvt")


# Made-up models

def test_fake_bins_and_avt(fake_kit):
    assert kit.l_range("nfet_good") == (0.15, 2.0)
    assert (kit.w_min("nfet_good"), kit.w_max("nfet_good")) == (0.42, 10.0)
    # The commented deltox line names another parameter, which must not be taken
    assert kit.avt("nfet_good") == 4.25e-3


def test_gap_in_length_fails(fake_kit):
    with pytest.raises(kit.KitError, match="gap in L"):
        kit.l_range("nfet_gap")


def test_hole_in_bins_fails(fake_kit):
    with pytest.raises(kit.KitError, match="no model bin covers L 1.0 to 2.0 um at W 0.42 to 1.0 um"):
        kit.w_min("nfet_hole")


@pytest.mark.parametrize("model, message", [
    ("nfet_nocards", "holds no model cards"),
    ("nfet_garbled", "lmin = short of model card garbled_model.1 is not a number"),
    ("nfet_nowmax", "gives no wmax"),
])
def test_bad_model_cards_fail(fake_kit, model, message):
    with pytest.raises(kit.KitError, match=message):
        kit.l_range(model)


@pytest.mark.parametrize("model, message", [
    ("nfet_nomismatch", "no sw_mm_vth0 term"),
    ("nfet_unset", "does not set sw_mm_vth0_sky130_fd_pr__nfet_unset"),
    ("nfet_expression", "is not a number"),
    ("nfet_twice", "more than one mismatch term"),
])
def test_bad_mismatch_term_fails(fake_kit, model, message):
    with pytest.raises(kit.KitError, match=message):
        kit.avt(model)


def test_missing_model_file_fails(monkeypatch, tmp_path):
    (tmp_path / "sky130A/libs.tech/combined/continuous").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError, match="models_fet.spice"):
        kit.bins("nfet_good")


def test_garbled_model_file_fails(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A/libs.tech/combined/continuous"
    folder.mkdir(parents=True)
    text = (FAKE / "sky130A/libs.tech/combined/continuous/models_fet.spice").read_text()
    (folder / "models_fet.spice").write_text("+ lmin = 1.5E-7\n" + text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="nothing to continue"):
        kit.bins("nfet_good")

import re
import shutil
from pathlib import Path

import pytest

from tersize import flow
from tersize.cli import main
from tersize.pdk import PdkError
from tersize.settings import SettingsError, load_settings

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs/dac8"
SETTINGS = DESIGN / "tersize.toml"
CASES = Path(__file__).resolve().parent / "cases/settings"


def edit(text, section, key, value=None, add=False):
    """The TOML text with one key of [section] set to value (TOML text), removed (None) or added."""
    lines = text.splitlines()
    start = lines.index(f"[{section}]")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("[")), len(lines))
    if add:
        lines.insert(start + 1, f"{key} = {value}")
    else:
        found = [index for index in range(start + 1, end) if re.match(rf"{re.escape(key)}\s*=", lines[index])]
        assert len(found) == 1, f"[{section}] {key}"
        if value is None:
            del lines[found[0]]
        else:
            lines[found[0]] = f"{key} = {value}"
    return "\n".join(lines) + "\n"


def written(tmp_path, *edits, text=None):
    text = SETTINGS.read_text() if text is None else text
    for change in edits:
        text = edit(text, *change)
    path = tmp_path / "tersize.toml"
    path.write_text(text)
    return path


def test_real_settings_load():
    settings = load_settings(SETTINGS)
    assert settings.dac.bits == 8 and settings.dac.thermometer_bits == 4
    assert 0 < settings.dac.inl_yield < 1
    assert settings.devices["nfet_03v3_nvt"].l[1] <= 0.908
    assert set(flow.TABLE_DEVICES) <= set(settings.tables.lengths)
    assert settings.tables.processes == ("tt", "ss", "ff", "sf", "fs")


# Bounds against the kit's bins

@pytest.mark.parametrize("device, key, value", [
    ("nfet_03v3_nvt", "l", "[0.5, 0.908]"),
    ("nfet_03v3_nvt", "w", "[0.42, 101.0]"),
    ("nfet_01v8_lvt", "l", "[0.15, 20.2]"),
    ("nfet_01v8_lvt", "w", "[0.42, 100.0]"),
])
def test_bounds_on_the_bin_edges_pass(tmp_path, device, key, value):
    settings = load_settings(written(tmp_path, (f"devices.{device}", key, value)))
    assert getattr(settings.devices[device], key)[1] == float(value.strip("[]").split(",")[1])


@pytest.mark.parametrize("device, key, value, message", [
    ("nfet_03v3_nvt", "l", "[0.5, 0.909]", "nfet_03v3_nvt: l bound 0.909 um lies outside the kit's model bins "
                                           "(0.5 to 0.908 um)"),
    ("nfet_03v3_nvt", "l", "[0.49, 0.9]", "nfet_03v3_nvt: l bound 0.49 um lies outside"),
    ("nfet_01v8_lvt", "l", "[0.14, 20.0]", "nfet_01v8_lvt: l bound 0.14 um lies outside the kit's model bins "
                                           "(0.15 to 20.2 um)"),
    ("nfet_01v8_lvt", "l", "[0.15, 20.3]", "nfet_01v8_lvt: l bound 20.3 um lies outside"),
    ("nfet_01v8_lvt", "w", "[0.41, 100.0]", "nfet_01v8_lvt: w bound 0.41 um lies outside the kit's model bins "
                                            "(0.42 to 1010.0 um)"),
    ("nfet_03v3_nvt", "w", "[0.42, 102.0]", "nfet_03v3_nvt: w bound 102.0 um lies outside"),
])
def test_bounds_past_the_bins_fail(tmp_path, device, key, value, message):
    path = written(tmp_path, (f"devices.{device}", key, value))
    with pytest.raises(SettingsError, match=re.escape(message)) as error:
        load_settings(path)
    assert str(path) in str(error.value)


def test_unknown_device_fails(tmp_path):
    text = SETTINGS.read_text() + "\n[devices.nfet_nokit]\nl = [0.5, 1.0]\nw = [1.0, 2.0]\n"
    with pytest.raises(SettingsError, match="nfet_nokit"):
        load_settings(written(tmp_path, text=text))


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PdkError, match="PDK_ROOT"):
        load_settings(written(tmp_path))


def test_native_cascode_of_1um_stops_size_before_any_simulation(tmp_path, monkeypatch, capsys):
    design = tmp_path / "dac8"
    shutil.copytree(DESIGN / "cace", design / "cace")
    written(design, ("devices.nfet_03v3_nvt", "l", "[0.5, 1.0]"))

    def forbidden(*args, **kwargs):
        raise AssertionError("a stage ran")

    monkeypatch.setattr(flow, "run", forbidden)
    monkeypatch.setattr(flow, "ngspice_version", forbidden)
    monkeypatch.setattr(flow, "model_inputs", forbidden)
    assert main(["size", str(design), "--out", str(tmp_path / "build"), "--jobs", "1"]) == 2
    error = capsys.readouterr().err
    assert error.startswith("error: ")
    assert "nfet_03v3_nvt: l bound 1.0 um lies outside the kit's model bins (0.5 to 0.908 um)" in error
    assert not (tmp_path / "build").exists()
    with pytest.raises(SettingsError, match="l bound 1.0 um"):
        flow.size(design, out=tmp_path / "build", workers=1)


# Table lengths and width within the device bounds

def test_table_length_past_the_device_bounds_fails(tmp_path):
    path = written(tmp_path, ("tables.lengths", "nfet_03v3_nvt", "[0.5, 0.6, 0.95]"))
    with pytest.raises(SettingsError, match=r"nfet_03v3_nvt: table length 0.95 um lies outside the l bounds"):
        load_settings(path)


def test_table_width_past_the_device_bounds_fails(tmp_path):
    path = written(tmp_path, ("devices.nfet_01v8_lvt", "w", "[2.5, 100.0]"))
    with pytest.raises(SettingsError, match="nfet_01v8_lvt: table width 0.42 um lies outside the w bounds"):
        load_settings(path)


def test_table_lengths_of_a_device_without_bounds_fail(tmp_path):
    path = written(tmp_path, ("tables.lengths", "nfet_01v8", "[0.5]", True))
    with pytest.raises(SettingsError, match=r"names nfet_01v8, which has no \[devices.nfet_01v8\]"):
        load_settings(path)


# Ranges and types

@pytest.mark.parametrize("section, key, value", [
    ("dac", "inl_yield", "0.9999"),
    ("unitcell", "sigma_margin", "1.0"),
    ("dac", "thermometer_bits", "8"),
    ("tables", "processes", '["ss"]'),
])
def test_values_on_their_limits_pass(tmp_path, section, key, value):
    load_settings(written(tmp_path, (section, key, value)))


@pytest.mark.parametrize("section, key, value, message", [
    ("dac", "inl_yield", "1.0", "dac.inl_yield is 1.0, not between 0 and 1"),
    ("dac", "inl_yield", "0.0", "not between 0 and 1"),
    ("unitcell", "sigma_margin", "1.01", r"not in \(0, 1\]"),
    ("unitcell", "sigma_margin", "0.0", r"not in \(0, 1\]"),
    ("dac", "thermometer_bits", "9", "more than dac.bits"),
    ("dac", "bits", '"8"', "dac.bits is '8', not a whole number"),
    ("dac", "bits", "8.0", "not a whole number"),
    ("dac", "unit_current_ua", "true", "not a number"),
    ("dac", "unit_current_ua", "-1.0", "not positive"),
    ("unitcell", "source_gm_id", "[16.0, 4.0]", "lo is not below hi"),
    ("unitcell", "source_gm_id", "[4.0]", r"not \[lo, hi\]"),
    ("unitcell", "gm_id_step", "0.0", "not positive"),
    ("unitcell", "attempts", "0", "less than 1"),
    ("unitcell.cascode_l", "nfet_03v3_nvt", "1.0", "outside the l bounds of nfet_03v3_nvt"),
    ("unitcell.mirror", "w", "0.3", "outside the w bounds of pfet_01v8_lvt"),
    ("unitcell.mirror", "model", '"nfet_nokit"', r"which has no \[devices.nfet_nokit\]"),
    ("devices.nfet_01v8_lvt", "l", "[1.0, 1.0]", "lo is not below hi"),
    ("tables", "vgs", "[0.0, 1.32, 0.0]", "step 0.0, not positive"),
    ("tables", "vds", "[1.32, 0.0, 0.04]", "not below its stop"),
    ("tables", "vds", "[0.0, 1.32]", r"not \[start, stop, step\]"),
    ("tables", "processes", '["tt", "nokit"]', "'nokit', which is not one of tt, ss, ff, sf, fs"),
    ("tables", "processes", "[]", "not a list of values"),
    ("tables", "temperatures", "[27, 27]", "repeats a value"),
    ("tables", "temperatures", "[27.5]", "not a whole number of degrees"),
    ("tables", "vsb", '"0.0"', "not a list of values"),
])
def test_values_past_their_limits_fail(tmp_path, section, key, value, message):
    path = written(tmp_path, (section, key, value))
    with pytest.raises(SettingsError, match=message) as error:
        load_settings(path)
    assert str(path) in str(error.value)


# Unreadable files

def test_missing_file_fails(tmp_path):
    with pytest.raises(SettingsError, match="no settings file at .*tersize.toml"):
        load_settings(tmp_path / "tersize.toml")


def test_garbled_file_fails():
    with pytest.raises(SettingsError, match="garbled.toml is not valid TOML"):
        load_settings(CASES / "garbled.toml")


def test_missing_key_fails(tmp_path):
    path = written(tmp_path, ("unitcell", "gm_id_step"))
    with pytest.raises(SettingsError, match=r"\[unitcell\] has no gm_id_step") as error:
        load_settings(path)
    assert str(path) in str(error.value)


def test_missing_section_fails(tmp_path):
    text = SETTINGS.read_text()
    start = text.index("[tables]")
    with pytest.raises(SettingsError, match=r"no section \[tables\]"):
        load_settings(written(tmp_path, text=text[:start]))


def test_unknown_key_fails(tmp_path):
    path = written(tmp_path, ("dac", "segments", "15", True))
    with pytest.raises(SettingsError, match=r"\[dac\] has unknown key segments"):
        load_settings(path)


def test_unknown_section_fails(tmp_path):
    text = SETTINGS.read_text() + "\n[screen]\npoints = 15\n"
    with pytest.raises(SettingsError, match=r"unknown section \[screen\]"):
        load_settings(written(tmp_path, text=text))

import os
import re
from pathlib import Path

import pytest

from tersize import pdk

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A"


def test_the_kit_of_the_machine():
    assert pdk.kit() == KIT
    assert pdk.combined() == KIT / "libs.tech/combined"
    assert pdk.library() == KIT / "libs.tech/combined/sky130.lib.spice"
    assert pdk.model_file("models_fet.spice") == KIT / "libs.tech/combined/continuous/models_fet.spice"
    assert pdk.magicrc() == KIT / "libs.tech/magic/sky130A.magicrc"
    assert (pdk.xschem_folder() / "xschemrc").is_file()


def test_pdk_unset_means_sky130A(monkeypatch):
    monkeypatch.delenv("PDK", raising=False)
    assert pdk.name() == "sky130A"
    assert pdk.kit() == KIT


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    for lookup in (pdk.kit, pdk.combined, pdk.library, pdk.magicrc, pdk.xschem_folder):
        with pytest.raises(pdk.PdkError, match="PDK_ROOT is not set"):
            lookup()


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(pdk.PdkError, match=re.escape(f"no sky130A kit in PDK_ROOT ({tmp_path / 'nokit'})")):
        pdk.kit()
    with pytest.raises(pdk.PdkError, match="no sky130A kit"):
        pdk.model_file("models_fet.spice")


def test_another_kit_is_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(pdk.PdkError, match="PDK is nokit, and tersize works with sky130A only"):
        pdk.kit()


def test_kit_without_its_files_fails(monkeypatch, tmp_path):
    (tmp_path / "sky130A/libs.tech/xschem").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.PdkError, match="has no folder .*libs.tech/combined"):
        pdk.combined()
    with pytest.raises(pdk.PdkError, match="has no file .*sky130A.magicrc"):
        pdk.magicrc()
    with pytest.raises(pdk.PdkError, match="has no file .*xschemrc"):
        pdk.xschem_folder()
    with pytest.raises(pdk.PdkError, match="has no file .*continuous/models_fet.spice"):
        pdk.model_file("models_fet.spice")

import json
import shutil
import subprocess
from pathlib import Path

import pytest

from tersize.cells import segment_sources
from tersize.settings import load_settings

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs/dac8/sizing.json"
SHORT_MSB = ROOT / "tests/faults/short_msb.patch"


def applied(patch: Path, folder: Path) -> tuple[dict, str]:
    """The committed sizing.json after the patch, applied to a copy as the sign-off tool does."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    design = folder / "designs/dac8"
    design.mkdir(parents=True)
    shutil.copy(SIZING, design / "sizing.json")
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=folder,
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stdout + result.stderr
    return json.loads((design / "sizing.json").read_text()), result.stdout


def test_short_msb_says_it_is_a_test_bug():
    lines = SHORT_MSB.read_text().splitlines()
    assert lines[0].startswith("Deliberate test bug")
    preamble = lines[:lines.index("--- a/designs/dac8/sizing.json")]
    assert not any(line.startswith(("+++", "@@")) for line in preamble)
    assert [line for line in lines if line.startswith("+++ ")] == ["+++ b/designs/dac8/sizing.json"]


def test_short_msb_narrows_exactly_one_thermometer_segment(tmp_path):
    before = json.loads(SIZING.read_text())
    after, log = applied(SHORT_MSB, tmp_path)
    assert "fuzz" not in log and "offset" not in log, log

    # nothing but one segment's source width
    assert {key: value for key, value in after.items() if key != "segments"} == \
        {key: value for key, value in before.items() if key != "segments"}
    changed = [name for name in before["segments"] if after["segments"][name] != before["segments"][name]]
    assert len(changed) == 1 and changed[0].startswith("s"), changed
    old, new = before["segments"][changed[0]], after["segments"][changed[0]]
    assert new["units"] == old["units"] == 16
    assert {key: value for key, value in new["source"].items() if key != "w"} == \
        {key: value for key, value in old["source"].items() if key != "w"}

    # a legal size that the matrix accepts, short by well over the 0.5 LSB of the DNL limit
    low, high = load_settings(ROOT / "designs/dac8/tersize.toml").devices[new["source"]["model"]].w
    assert low <= new["source"]["w"] < old["source"]["w"] <= high
    assert segment_sources(after)[changed[0]]["w"] == new["source"]["w"]
    assert new["units"] * (1 - new["source"]["w"] / old["source"]["w"]) > 1.0


import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIM_LINE = re.compile(r"^(\w+) (\S+): (.*)$")


def signoff_sim(config, benches, folder):
    """What `signoff sim` prints for the benches at tt_27C_1v20 on the schematic, without samples."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    command = ["signoff", "sim", str(config), *benches, "--schematic", "--corner", "tt_27C_1v20", "--samples", "0",
               "-j", "1", "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise RuntimeError(f"signoff sim failed:\n{result.stdout}\n{result.stderr}")
    return result.stdout


def corner_figures(stdout, bench):
    """Figures of the nominal run: 'BENCH CORNER: name=value, ...'."""
    for line in stdout.splitlines():
        match = SIM_LINE.match(line)
        if match and match.group(1) == bench and match.group(2) == "tt_27C_1v20":
            pairs = (item.split("=") for item in match.group(3).split(", "))
            return {name: float(value) for name, value in pairs}
    raise ValueError(f"no nominal line of bench {bench} in:\n{stdout}")

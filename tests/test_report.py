import json
import math
from pathlib import Path
from xml.etree import ElementTree

import numpy as np
import pytest

from tersize import report, unitcell
from tersize.headroom import Headroom, SizingError

ROOT = Path(__file__).resolve().parents[1]
AVT_LVT = 5.456e-3
DESIGN = "nokit4"
TYPICAL = "sf_85C_1v50"
SIZE = {"model": "nfet_01v8_lvt", "w": 2.0, "l": 20.0, "nf": 1}


def stand_in_rules():
    return unitcell.Rules(bits=8, thermometer_bits=4, inl_yield=0.999, current=1e-6, sigma_margin=0.8,
                          outp_drop=0.275, margin=0.05,
                          gm_ids=[4.0, 5.0, 6.0, 7.0], switch_ua_per_um=0.2, cascode_gm_id=20.0, attempts=6,
                          cascode_l={}, mirror={"model": "pfet_01v8_lvt", "w": 8.0, "l": 4.0}, bounds={},
                          design=DESIGN, typical=TYPICAL, typical_process="sf", typical_temperature=85)


def stand_in_sizing():
    cascodes = {model: dict(SIZE, model=model) for model in unitcell.CASCODES}
    return unitcell.sizing_of(stand_in_rules(), SIZE, cascodes, SIZE, cascodes)


def stand_in_report(spread=None, corners=(TYPICAL,)):
    # the typical corner reads gm/ID 7 and any other 9, so the report must pick it by name
    points = {model: [Headroom(corner, 0.1, 0.2, 0.2, 0.05, 0.3, 0.5, 1.0, 7.0 if corner == TYPICAL else 9.0)
                      for corner in corners]
              for model in unitcell.CASCODES}
    step = {"source": SIZE, "op_worst": {model: 0.1 for model in unitcell.CASCODES},
            "spread": spread or {model: 0.006 for model in unitcell.CASCODES}, "outcome": "chosen"}
    tried = [{"gm_id": 6.0, "area": 24.0, "source": SIZE, "table_worst": {model: 0.04 for model in unitcell.CASCODES},
              "outcome": "tables give less than the margin"},
             {"gm_id": 7.0, "area": 33.0, "source": SIZE, "table_worst": {model: 0.06 for model in unitcell.CASCODES},
              "steps": [step], "outcome": "chosen"}]
    return report.unitcell_report(stand_in_rules(), stand_in_sizing(), points, tried, AVT_LVT, list(corners),
                                  unitcell.RESIZES)


# Unit-cell report

def test_report_names_its_generator_first():
    assert stand_in_report().splitlines()[0].startswith("<!-- written by tersize size (unit-cell stage)")


def test_report_names_every_estimate():
    # each column of a margin or a spread comes from ngspice or says that it is an estimate
    headers = [line for line in stand_in_report().splitlines() if line.startswith("| ") and "(" in line]
    columns = [cell.strip() for line in headers for cell in line.strip("|").split("|")]
    judged = [cell for cell in columns if "margin" in cell.lower() or "spread" in cell.lower()]
    assert "Worst margin, table estimate (mV)" in judged
    for cell in judged:
        assert "estimate" in cell or "ngspice" in cell or cell in ("Source margin (mV)", "Cascode margin (mV)"), cell


@pytest.mark.parametrize("spread", [{"nfet_01v8_lvt": math.nan, "nfet_03v3_nvt": 0.006},
                                    {"nfet_01v8_lvt": 0.006, "nfet_03v3_nvt": math.nan}])
def test_report_shows_a_spread_that_is_not_a_number(spread):
    [row] = [line for line in stand_in_report(spread).splitlines() if line.startswith("| 7 |")]
    assert "| nan |" in row


def test_report_gives_the_spread_at_the_typical_corner():
    text = stand_in_report(corners=("tt_27C_1v20", TYPICAL, "ss_m40C_1v08"))
    rows = [line for line in text.splitlines() if line.startswith(f"| {unitcell.CASCODES[0]} | {TYPICAL} |")]
    assert len(rows) == 1 and "| 7.000 |" in rows[0]
    assert "dac8" not in text


def test_report_without_the_typical_corner_fails():
    with pytest.raises(SizingError, match=f"hold no {TYPICAL}"):
        stand_in_report(corners=("tt_27C_1v20",))


# gm/ID plot

class PlotTable:
    vgs = np.linspace(0.0, 1.2, 61)

    def curve(self, quantity, vds, vsb, l):
        current = 1e-7 * np.exp(self.vgs / 0.1) / (1 + np.exp((self.vgs - 0.5) / 0.1))
        return current if quantity == "id" else np.gradient(current, self.vgs)


def test_gm_id_plot_names_its_generator_first(tmp_path):
    path = tmp_path / "unitcell_gm_id.svg"
    report.plot_gm_id(lambda *args: PlotTable(), stand_in_sizing(), stand_in_rules(), (("sf", 85),), 0.3, path)
    text = path.read_text()
    assert text.splitlines()[0].startswith("<!-- written by tersize size (unit-cell stage)")
    assert "<?xml" not in text
    assert ElementTree.fromstring(text).tag.endswith("svg")


def test_gm_id_plot_draws_the_corners_it_is_given(tmp_path):
    asked = []

    def tables(device, process, temp, w=None):
        asked.append((device, process, temp, w))
        return PlotTable()

    corners = (("sf", 85), ("fs", -10))
    report.plot_gm_id(tables, stand_in_sizing(), stand_in_rules(), corners, 0.3, tmp_path / "plot.svg")
    assert asked == [("nfet_01v8_lvt", "sf", 85, 2.0), ("nfet_01v8_lvt", "fs", -10, 2.0)]


# Committed files

def test_committed_outputs_name_their_generator():
    design = ROOT / "designs" / "dac8"
    assert (design / "report.md").read_text().splitlines()[0].startswith("<!-- written by tersize size")
    assert (design / "unitcell_gm_id.svg").read_text().splitlines()[0].startswith("<!-- written by tersize size")
    sizing = json.loads((design / "sizing.json").read_text())
    assert list(sizing)[0] == "generator" and sizing["generator"].startswith("written by tersize size")

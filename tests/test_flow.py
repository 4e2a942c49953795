import json
import os
import shutil
import signal
import subprocess
import sys
import time
import types
from pathlib import Path

import pytest

import tersize
from tersize import flow, spice
from tersize.cli import main

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs/dac8"
# a design name that no kit or project holds, so a literal name left in the flow shows
MADE_UP_DESIGN = "nokit4"


class Work:
    """A stage body that counts its calls and leaves one file."""

    def __init__(self, fail=None):
        self.calls = 0
        self.fail = fail

    def __call__(self, folder):
        self.calls += 1
        (folder / "result.txt").write_text(f"call {self.calls}\n")
        if self.fail is not None:
            raise self.fail


def folders(root):
    return sorted(path.name for path in Path(root).iterdir())


# Keys

def test_key_ignores_order_and_follows_values(tmp_path):
    key = flow.stage_key("tables", {"w": 2.0, "processes": ["tt", "ss"], "out": tmp_path})
    assert key == flow.stage_key("tables", {"out": str(tmp_path), "processes": ("tt", "ss"), "w": 2.0})
    assert key != flow.stage_key("tables", {"w": 2.5, "processes": ["tt", "ss"], "out": tmp_path})
    assert key != flow.stage_key("tables", {"w": 2.0, "processes": ["ss", "tt"], "out": tmp_path})
    assert key != flow.stage_key("unitcell", {"w": 2.0, "processes": ["tt", "ss"], "out": tmp_path})
    assert len(key) == 64


def test_key_follows_the_version(monkeypatch):
    key = flow.stage_key("tables", {"w": 2.0})
    monkeypatch.setattr(tersize, "__version__", "0.0.0-nokit")
    assert flow.stage_key("tables", {"w": 2.0}) != key


def test_key_follows_the_source_of_the_tool(monkeypatch):
    before = flow.stage_key("tables", {"w": 2.0})
    monkeypatch.setattr(flow, "package_hash", lambda: "0" * 64)
    assert flow.stage_key("tables", {"w": 2.0}) != before


def test_source_hash_covers_the_stage_modules():
    assert len(flow.package_hash()) == 64
    assert flow.package_hash() == flow.package_hash()


def test_key_follows_file_content_and_not_its_time(tmp_path):
    model = tmp_path / "models.spice"
    model.write_text("* first\n")
    key = flow.stage_key("tables", {"models": [flow.File(model)]})
    os.utime(model, (1, 1))
    assert flow.stage_key("tables", {"models": [flow.File(model)]}) == key
    model.write_text("* second\n")
    assert flow.stage_key("tables", {"models": [flow.File(model)]}) != key


def test_key_of_missing_file_or_odd_value_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.stage_key("tables", {"models": flow.File(tmp_path / "none.spice")})
    with pytest.raises(flow.FlowError, match="no canonical form"):
        flow.stage_key("tables", {"when": object()})
    with pytest.raises(flow.FlowError, match="JSON"):
        flow.stage_key("tables", {"w": float("nan")})


# Reuse and rebuild

def test_stage_is_reused_while_inputs_repeat(tmp_path):
    work = Work()
    first = flow.run_stage("tables", {"w": 2.0}, work, tmp_path)
    assert first == tmp_path / f"tables-{flow.stage_key('tables', {'w': 2.0})[:16]}"
    assert json.loads((first / "stage.json").read_text())["key"] == flow.stage_key("tables", {"w": 2.0})
    assert flow.run_stage("tables", {"w": 2.0}, work, tmp_path) == first
    assert work.calls == 1
    assert (first / "result.txt").read_text() == "call 1\n"


def test_stage_is_rebuilt_when_an_input_changes(tmp_path):
    work = Work()
    first = flow.run_stage("tables", {"w": 2.0}, work, tmp_path)
    second = flow.run_stage("tables", {"w": 2.5}, work, tmp_path)
    assert second != first and work.calls == 2
    assert flow.run_stage("tables", {"w": 2.0}, work, tmp_path) == first
    assert work.calls == 2


def test_stage_is_rebuilt_when_a_hashed_file_changes(tmp_path):
    model = tmp_path / "models.spice"
    model.write_text("* first\n")
    work = Work()
    root = tmp_path / "stages"
    first = flow.run_stage("tables", {"models": [flow.File(model)]}, work, root)
    assert flow.run_stage("tables", {"models": [flow.File(model)]}, work, root) == first
    model.write_text("* second\n")
    second = flow.run_stage("tables", {"models": [flow.File(model)]}, work, root)
    assert second != first and work.calls == 2


def test_interrupted_stage_leaves_nothing_to_reuse(tmp_path):
    with pytest.raises(KeyboardInterrupt):
        flow.run_stage("tables", {"w": 2.0}, Work(fail=KeyboardInterrupt()), tmp_path)
    assert folders(tmp_path) == []
    work = Work()
    folder = flow.run_stage("tables", {"w": 2.0}, work, tmp_path)
    assert work.calls == 1 and (folder / "stage.json").is_file()


def test_failed_stage_leaves_nothing_and_raises_its_error(tmp_path):
    with pytest.raises(ValueError, match="no table"):
        flow.run_stage("tables", {"w": 2.0}, Work(fail=ValueError("no table")), tmp_path)
    assert folders(tmp_path) == []


KILLED = """
import sys, time
from pathlib import Path
from tersize import flow

def work(folder):
    (folder / "half.txt").write_text("half")
    time.sleep(120)

flow.run_stage("tables", {"w": 2.0}, work, Path(sys.argv[1]))
"""


def test_killed_stage_leaves_only_a_partial_folder_that_is_not_reused(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    process = subprocess.Popen([sys.executable, "-c", KILLED, str(tmp_path)], env=environment)
    try:
        for _ in range(600):
            if list(tmp_path.glob(".tables-*.partial-*/half.txt")) or process.poll() is not None:
                break
            time.sleep(0.05)
        assert process.poll() is None, "the stage process ended before it was killed"
        assert list(tmp_path.glob(".tables-*.partial-*/half.txt")), "no partial folder appeared"
        process.send_signal(signal.SIGKILL)
        process.wait(timeout=60)
    finally:
        if process.poll() is None:
            process.kill()
            process.wait(timeout=60)

    key = flow.stage_key("tables", {"w": 2.0})
    assert folders(tmp_path) == [f".tables-{key[:16]}.partial-{process.pid}"]
    work = Work()
    folder = flow.run_stage("tables", {"w": 2.0}, work, tmp_path)
    assert work.calls == 1
    assert not (folder / "half.txt").exists()
    # The partial of a process that is gone is cleared away
    assert folders(tmp_path) == [folder.name]


def test_partial_folder_of_a_live_process_is_neither_reused_nor_removed(tmp_path):
    key = flow.stage_key("tables", {"w": 2.0})
    partial = tmp_path / f".tables-{key[:16]}.partial-{os.getppid()}"
    partial.mkdir()
    (partial / "stage.json").write_text(json.dumps({"key": key}))
    work = Work()
    folder = flow.run_stage("tables", {"w": 2.0}, work, tmp_path)
    assert work.calls == 1 and folder.name == f"tables-{key[:16]}"
    assert partial.is_dir()


def test_output_finished_meanwhile_by_another_run_is_kept(tmp_path):
    key = flow.stage_key("tables", {"w": 2.0})
    final = tmp_path / f"tables-{key[:16]}"

    def work(folder):
        final.mkdir()
        (final / "stage.json").write_text(json.dumps({"key": key}))
        (folder / "result.txt").write_text("ours\n")

    assert flow.run_stage("tables", {"w": 2.0}, work, tmp_path) == final
    assert folders(tmp_path) == [final.name] and not (final / "result.txt").exists()


@pytest.mark.parametrize("record", [None, "{not json", json.dumps({"key": "0" * 64}), json.dumps(["key"])])
def test_final_folder_without_a_matching_stage_file_is_rebuilt(tmp_path, record):
    key = flow.stage_key("tables", {"w": 2.0})
    final = tmp_path / f"tables-{key[:16]}"
    final.mkdir()
    (final / "stale.txt").write_text("left by an older run")
    if record is not None:
        (final / "stage.json").write_text(record)
    work = Work()
    assert flow.run_stage("tables", {"w": 2.0}, work, tmp_path) == final
    assert work.calls == 1
    assert not (final / "stale.txt").exists()
    assert json.loads((final / "stage.json").read_text())["key"] == key


def test_bad_stage_name_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="stage name"):
        flow.run_stage("../tables", {}, Work(), tmp_path)


# Kit model files

def test_included_files_follow_nested_includes(tmp_path):
    (tmp_path / "corners").mkdir()
    (tmp_path / "corners/tt.spice").write_text('.include "../common.spice"\n')
    (tmp_path / "common.spice").write_text("* shared\n.include corners/tt.spice\n")
    lines = [".param mismatch_factor=1", f".include {tmp_path / 'corners/tt.spice'}"]
    assert flow.included_files(lines, tmp_path) == [tmp_path / "corners/tt.spice", tmp_path / "common.spice"]
    (tmp_path / "common.spice").write_text(".include gone.spice\n")
    with pytest.raises(flow.FlowError, match="gone.spice, which is missing"):
        flow.included_files(lines, tmp_path)


def test_model_inputs_of_the_kit():
    inputs = flow.model_inputs("tt")
    names = [Path(item.path).name for item in inputs["files"]]
    assert {"parameters_fet_tt.spice", "models_global.spice", "models_fet.spice"} <= set(names)


# tersize size with stand-in stages

@pytest.fixture
def design(tmp_path, monkeypatch):
    folder = tmp_path / "dac8"
    shutil.copytree(DESIGN / "cace", folder / "cace")
    shutil.copy(DESIGN / "tersize.toml", folder / "tersize.toml")
    calls = {"tables": [], "unitcell": []}

    def build_tables(device, lengths, w, vgs, vds, vsb, processes, temperatures, out, workers):
        calls["tables"].append((device, w, workers))
        (Path(out) / f"{device}.txt").write_text(f"{device} {lengths}\n")

    def run(settings, corners, tables_folder, out, workers):
        calls["unitcell"].append((len(corners), Path(tables_folder).name))
        (Path(out) / "sizing.json").write_text(json.dumps({"corners": len(corners)}))
        (Path(out) / "report.md").write_text("# dac8 sizing\n")
        (Path(out) / "gm_id.svg").write_text("<svg/>\n")

    monkeypatch.setitem(sys.modules, "tersize.tables", types.SimpleNamespace(build_tables=build_tables))
    monkeypatch.setitem(sys.modules, "tersize.unitcell", types.SimpleNamespace(run=run))
    monkeypatch.setattr(flow, "ngspice_version", lambda: "ngspice-nokit")
    return folder, calls


def test_size_runs_the_stages_and_reuses_them(design, tmp_path, capsys):
    folder, calls = design
    out = tmp_path / "build"
    first = flow.size(folder, out=out, workers=2)
    assert list(first) == ["tables", "unitcell"]
    assert not first["tables"].reused and not first["unitcell"].reused
    assert calls["tables"] == [(device, width, 2) for width in (0.42, 1.0, 2.0)
                               for device in ("nfet_01v8_lvt", "nfet_03v3_nvt")]
    assert calls["unitcell"] == [(45, first["tables"].folder.name)]
    assert first["unitcell"].folder.parent == out / "dac8" / "stages"
    assert json.loads((folder / "sizing.json").read_text()) == {"corners": 45}
    assert (folder / "report.md").is_file() and (folder / "gm_id.svg").is_file()
    assert capsys.readouterr().out.splitlines() == ["tables: built in 0 s", "unitcell: built in 0 s"]

    second = flow.size(folder, out=out, workers=2)
    assert all(outcome.reused for outcome in second.values())
    assert [outcome.folder for outcome in second.values()] == [outcome.folder for outcome in first.values()]
    assert len(calls["tables"]) == 6 and len(calls["unitcell"]) == 1
    assert capsys.readouterr().out.splitlines() == [f"tables: reused {first['tables'].folder}",
                                                    f"unitcell: reused {first['unitcell'].folder}"]


def test_size_rebuilds_only_the_stage_whose_settings_changed(design, tmp_path):
    folder, calls = design
    out = tmp_path / "build"
    first = flow.size(folder, out=out, workers=1)
    path = folder / "tersize.toml"
    text = path.read_text()
    assert "sigma_margin = 0.7\n" in text
    path.write_text(text.replace("sigma_margin = 0.7\n", "sigma_margin = 0.6\n"))
    second = flow.size(folder, out=out, workers=1)
    assert second["tables"].reused and not second["unitcell"].reused
    assert second["unitcell"].folder != first["unitcell"].folder

    path.write_text(path.read_text().replace("widths = [0.42, 1.0, 2.0]", "widths = [0.42, 1.0, 2.5]"))
    third = flow.size(folder, out=out, workers=1)
    assert not third["tables"].reused and not third["unitcell"].reused
    assert len(calls["tables"]) == 12 and len(calls["unitcell"]) == 3


def test_size_until_tables_stops_there(design, tmp_path):
    folder, calls = design
    assert list(flow.size(folder, until="tables", out=tmp_path / "build", workers=1)) == ["tables"]
    assert calls["unitcell"] == [] and not (folder / "sizing.json").exists()


def test_size_with_an_unknown_stage_fails(design, tmp_path, capsys):
    folder, calls = design
    with pytest.raises(flow.FlowError, match="unknown stage 'screen'"):
        flow.size(folder, until="screen", out=tmp_path / "build", workers=1)
    assert main(["size", str(folder), "--until", "screen", "--out", str(tmp_path / "build")]) == 2
    assert "error: unknown stage 'screen'" in capsys.readouterr().err
    assert calls == {"tables": [], "unitcell": []}


def test_unit_cell_stage_without_its_report_fails_and_is_not_kept(design, tmp_path, monkeypatch, capsys):
    folder, calls = design

    def run(settings, corners, tables_folder, out, workers):
        (Path(out) / "sizing.json").write_text("{}")

    monkeypatch.setitem(sys.modules, "tersize.unitcell", types.SimpleNamespace(run=run))
    out = tmp_path / "build"
    assert main(["size", str(folder), "--out", str(out), "--jobs", "1"]) == 2
    assert "error: the unit-cell stage wrote no report.md" in capsys.readouterr().err
    assert [path.name.split("-")[0] for path in (out / "dac8/stages").iterdir()] == ["tables"]
    assert not (folder / "sizing.json").exists()


def test_failing_stage_exits_2_with_its_error(design, tmp_path, monkeypatch, capsys):
    folder, _ = design

    def build_tables(*args, **kwargs):
        raise RuntimeError("ngspice could not find a valid modelname")

    monkeypatch.setitem(sys.modules, "tersize.tables", types.SimpleNamespace(build_tables=build_tables))
    out = tmp_path / "build"
    assert main(["size", str(folder), "--out", str(out), "--jobs", "1"]) == 2
    assert capsys.readouterr().err.startswith("error: stage tables failed: RuntimeError: ngspice could not find")
    assert list((out / "dac8/stages").iterdir()) == []


def test_size_without_ngspice_exits_2_before_any_stage(design, tmp_path, monkeypatch, capsys):
    folder, calls = design
    monkeypatch.setattr(flow, "ngspice_version", spice.ngspice_version)
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "build"
    assert main(["size", str(folder), "--out", str(out), "--jobs", "1"]) == 2
    assert capsys.readouterr().err.startswith("error: ngspice is not on PATH")
    assert calls == {"tables": [], "unitcell": []} and not out.exists()


def test_size_without_the_kit_exits_2(design, tmp_path, monkeypatch, capsys):
    folder, calls = design
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert main(["size", str(folder), "--out", str(tmp_path / "build"), "--jobs", "1"]) == 2
    assert capsys.readouterr().err.startswith("error: no sky130A kit in PDK_ROOT")
    assert calls == {"tables": [], "unitcell": []}


# Conditions that the stage gets from the datasheet

def sheet_of(path):
    import yaml

    return yaml.safe_load(Path(path).read_text())


def test_typical_corner_of_the_datasheet():
    sheet = sheet_of(ROOT / "designs" / "dac8" / "cace" / "dac8.yaml")
    assert flow.typical_corner(sheet) == "tt_27C_1v20"
    for condition, value in (("corner", "sf"), ("temperature", 85), ("vdd", 1.5)):
        sheet["default_conditions"][condition]["typical"] = value
    assert flow.typical_corner(sheet) == "sf_85C_1v50"
    del sheet["default_conditions"]["vdd"]["typical"]
    with pytest.raises(flow.FlowError, match="no typical vdd"):
        flow.typical_corner(sheet)


def test_plot_corners_are_those_of_the_stretch_rows():
    from tersize import datasheet

    sheet = sheet_of(ROOT / "designs" / "dac8" / "cace" / "dac8.yaml")
    assert flow.plot_corners(sheet, datasheet.corners(sheet)) == (("tt", 27), ("ss", -40), ("ff", 125))
    for name in ("glitch_area", "cell_zout"):
        sheet["parameters"][name]["conditions"]["pvt"]["enumerate"] = ["sf_85C_1v50", "fs_m10C_1v20"]
    assert flow.plot_corners(sheet, datasheet.corners(sheet)) == (("sf", 85), ("fs", -10))
    for limit in sheet["parameters"].values():
        for entry in limit["spec"].values():
            for bound in ("minimum", "maximum"):
                if bound in entry:
                    entry[bound].pop("fail", None)
    with pytest.raises(flow.FlowError, match="no stretch row"):
        flow.plot_corners(sheet, datasheet.corners(sheet))


def test_size_hands_the_stage_the_design_of_the_datasheet(tmp_path, monkeypatch):
    import shutil
    import sys
    import types

    import yaml

    folder = tmp_path / MADE_UP_DESIGN
    shutil.copytree(ROOT / "designs" / "dac8" / "cace", folder / "cace")
    shutil.copy(ROOT / "designs" / "dac8" / "tersize.toml", folder / "tersize.toml")
    sheet = sheet_of(folder / "cace" / "dac8.yaml")
    (folder / "cace" / "dac8.yaml").unlink()
    for condition, value in (("corner", "ss"), ("temperature", -40), ("vdd", 1.08)):
        sheet["default_conditions"][condition]["typical"] = value
    for name in ("glitch_area", "cell_zout"):
        sheet["parameters"][name]["conditions"]["pvt"]["enumerate"] = ["ss_m40C_1v08", "fs_125C_1v08"]
    (folder / "cace" / f"{MADE_UP_DESIGN}.yaml").write_text(yaml.safe_dump(sheet, sort_keys=False))
    handed = []

    def build_tables(device, lengths, w, vgs, vds, vsb, processes, temperatures, out, workers):
        (Path(out) / f"{device}.txt").write_text("stand-in\n")

    def run(design, corners, tables_folder, out, workers):
        handed.append((design, corners))
        for name in ("sizing.json", "report.md"):
            (Path(out) / name).write_text("{}\n")

    monkeypatch.setitem(sys.modules, "tersize.tables", types.SimpleNamespace(build_tables=build_tables))
    monkeypatch.setitem(sys.modules, "tersize.unitcell", types.SimpleNamespace(run=run))
    monkeypatch.setattr(flow, "ngspice_version", lambda: "ngspice-nokit")
    flow.size(folder, out=tmp_path / "build", workers=1)
    [(design, corners)] = handed
    assert (design.name, design.typical, design.typical_process, design.typical_temperature) == (
        MADE_UP_DESIGN, "ss_m40C_1v08", "ss", -40)
    assert design.plot_corners == (("ss", -40), ("fs", 125))
    assert len(corners) == 45 and design.settings.dac.bits == 8

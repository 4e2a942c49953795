import pytest

from tersize.measure.data import MeasureError
from tersize.measure.samples import main, worst_samples


def write_runs(out, runs, bench="dc", corner="tt_27C_1v20", log="post.log"):
    for number, text in runs.items():
        folder = out / "spec" / bench / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / log).write_text(text)
    (out / "spec" / bench / corner).mkdir(parents=True, exist_ok=True)


def figures(inl, dnl):
    return f"inl_lsb = {inl}\ndnl_lsb = {dnl}\nfull_scale_ua = 255.1\n"


@pytest.mark.parametrize("first, second", [(0.21, 0.18), (0.18, 0.21)])
def test_worst_of_two_samples_in_either_order(tmp_path, first, second):
    write_runs(tmp_path, {10001: figures(first, 0.05), 10002: figures(second, -0.09)})
    worst = worst_samples(tmp_path, "dc", ["inl_lsb", "dnl_lsb"], 2)
    assert worst["inl_lsb"] == (0.21, 10001 if first > second else 10002)
    assert worst["dnl_lsb"] == (0.09, 10002)


def test_negative_value_counts_by_its_size(tmp_path):
    write_runs(tmp_path, {10001: figures(-0.3, 0.1), 10002: figures(0.29, 0.1)})
    assert worst_samples(tmp_path, "dc", ["inl_lsb"])["inl_lsb"] == (0.3, 10001)


def test_tie_goes_to_the_lower_sample(tmp_path):
    write_runs(tmp_path, {10012: figures(0.2, 0.1), 10003: figures(0.2, 0.1)})
    assert worst_samples(tmp_path, "dc", ["inl_lsb"])["inl_lsb"] == (0.2, 10003)


def test_ngspice_log_serves_a_bench_without_post_script(tmp_path):
    write_runs(tmp_path, {10001: "No. of Data Rows : 3\nmismatch_pct = 7.7e-01\n"}, bench="unit", log="run.log")
    assert worst_samples(tmp_path, "unit", ["mismatch_pct"])["mismatch_pct"] == (0.77, 10001)


@pytest.mark.parametrize("runs, count, message", [
    ({}, None, "no sample runs"),
    ({10001: figures(0.1, 0.1)}, 2, "1 sample runs where 2 were asked for"),
    ({10001: "inl_lsb = 0.1\n"}, None, "no figure dnl_lsb"),
    ({10001: figures("0.1x", 0.1)}, None, "not a number"),
    ({10001: figures("nan", 0.1)}, None, "not a finite number"),
])
def test_missing_or_garbled_samples_fail(tmp_path, runs, count, message):
    write_runs(tmp_path, runs)
    with pytest.raises(MeasureError, match=message):
        worst_samples(tmp_path, "dc", ["inl_lsb", "dnl_lsb"], count)


def test_run_without_log_fails(tmp_path):
    (tmp_path / "spec" / "dc" / "tt_27C_1v20_sample_10001").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no post.log or run.log"):
        worst_samples(tmp_path, "dc", ["inl_lsb"])


def test_command_prints_worst_and_fails_on_a_missing_folder(tmp_path, capsys):
    write_runs(tmp_path, {10001: figures(0.12, 0.04), 10002: figures(0.15, 0.02)})
    assert main(["--samples", "2", str(tmp_path), "dc", "inl_lsb", "dnl_lsb"]) == 0
    assert capsys.readouterr().out.splitlines() == ["dc inl_lsb: worst 0.15 in sample 10002",
                                                   "dc dnl_lsb: worst 0.04 in sample 10001"]
    assert main([str(tmp_path / "none"), "dc", "inl_lsb"]) == 1
    assert main(["--samples", "two", str(tmp_path), "dc", "inl_lsb"]) == 1

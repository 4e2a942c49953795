import os
import re
import time
from pathlib import Path

import pytest

from tersize.pdk import PdkError
from tersize.spice import (SpiceError, logical_lines, model_lines, ngspice, ngspice_version, read_subckts, run_deck,
                           run_decks)

CASES = Path(__file__).resolve().parent / "cases/tables"
COMBINED = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/combined"


def case(name):
    return (CASES / name).read_text()


def section_includes(name):
    text = (COMBINED / "sky130.lib.spice").read_text()
    body = re.search(rf"^\.lib {name}\n(.*?)^\.endl {name}", text, re.M | re.S).group(1)
    return [str(COMBINED / path) for path in re.findall(r"^\.include (\S+)", body, re.M)]


# Logical lines

@pytest.mark.parametrize("continuation", ["+ w=2 l=1", "   + w=2 l=1", "\t+w=2 l=1", "+w=2 l=1   "])
def test_continuation_joins_the_line_before(continuation):
    assert logical_lines(f"XM1 d g s b nfet\n{continuation}\n") == ["XM1 d g s b nfet w=2 l=1"]


def test_continuation_skips_comments_and_blank_lines():
    text = "* title\nXM1 d g s b nfet\n\n* a comment\n  * an indented comment\n+ w=2\n"
    assert logical_lines(text) == ["XM1 d g s b nfet w=2"]


def test_inline_comments_are_cut():
    text = ".param a = 1 ; made-up\n+ b = 2 $ made-up\n.param c = {a+b}; no blank\n.param d=1,$ after a comma\n"
    assert logical_lines(text) == [".param a = 1 b = 2", ".param c = {a+b}", ".param d=1,"]
    assert logical_lines("$ a whole line\n;another\nR1 a b 1k\n") == ["R1 a b 1k"]


def test_dollar_inside_a_word_is_kept():
    assert logical_lines("R1 a b r$1\n") == ["R1 a b r$1"]


@pytest.mark.parametrize("text", ["+ w=2\n.subckt a b\n", "* title\n   + w=2\n", "; note\n+w=2\n"])
def test_continuation_with_nothing_to_continue_fails(text):
    with pytest.raises(ValueError, match="nothing to continue"):
        logical_lines(text)


def test_netlist_continuations_with_and_without_blanks():
    text = (".subckt cell a b\nX1 a b\n  + sub1 w=2\nX2 a b\n+sub1\n+ l=1\n.ends\n")
    cells = read_subckts(text)
    assert [(item.nodes, item.model, item.params) for item in cells["cell"].instances.values()] == [
        (["a", "b"], "sub1", {"w": "2"}), (["a", "b"], "sub1", {"l": "1"})]


# Model lines

def test_model_lines_tt_includes_the_section_in_order():
    lines = model_lines("tt")
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == section_includes("tt")
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert ".param MC_MM_SWITCH=0" in lines
    assert not any(line.lower().startswith(".lib") for line in lines)


def test_model_lines_mismatch_takes_the_mm_section():
    lines = model_lines("ss", mismatch=True)
    assert ".param MC_MM_SWITCH=1" in lines
    assert [line.split()[1] for line in lines if line.startswith(".include")] == section_includes("ss_mm")


def test_model_lines_unknown_process():
    with pytest.raises(SpiceError, match="no section 'nokit'"):
        model_lines("nokit")


def test_model_lines_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PdkError, match="PDK_ROOT"):
        model_lines("tt")


def test_model_lines_missing_library(monkeypatch, tmp_path):
    (tmp_path / "sky130A/libs.tech/combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(PdkError, match="sky130.lib.spice"):
        model_lines("tt")


def test_model_lines_garbled_library(monkeypatch, tmp_path):
    library = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("+ .lib tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="nothing to continue"):
        model_lines("tt")


@pytest.mark.parametrize("process, message", [
    ("tt", "absent.spice, which is missing"),
    ("ss", "can't pass on"),
    ("ff", "no .endl"),
])
def test_model_lines_broken_library(monkeypatch, process, message):
    monkeypatch.setenv("PDK_ROOT", str(CASES / "pdk"))
    with pytest.raises(SpiceError, match=re.escape(message)):
        model_lines(process)


# One deck

def test_run_deck_returns_the_output(tmp_path):
    output = run_deck(case("divider.spice"), tmp_path / "divider")
    value = float(re.search(r"^v\(mid\) = (\S+)", output, re.M).group(1))
    assert value == pytest.approx(0.9, rel=1e-9)
    assert (tmp_path / "divider/deck.spice").read_text() == case("divider.spice")
    assert "num_threads=1" in (tmp_path / "divider/.spiceinit").read_text()


def test_run_deck_unknown_model(tmp_path):
    with pytest.raises(SpiceError, match=re.escape(str(tmp_path / "unknown"))):
        run_deck(case("unknown_model.spice"), tmp_path / "unknown")


def test_run_deck_length_outside_the_bins(tmp_path):
    deck = "\n".join(["* native device below its shortest bin"] + model_lines("tt") + [
        "vg g 0 0.6", "vd d 0 0.6",
        "xm1 d g 0 0 sky130_fd_pr__nfet_03v3_nvt l=0.4 w=2 nf=1",
        ".control", "op", ".endc", ".end"])
    with pytest.raises(SpiceError, match="could not find a valid modelname"):
        run_deck(deck, tmp_path / "bin")


def test_run_deck_missing_vector(tmp_path):
    with pytest.raises(SpiceError, match="elsewhere"):
        run_deck(case("no_vector.spice"), tmp_path / "vector")


def test_run_deck_time_out(tmp_path):
    start = time.monotonic()
    with pytest.raises(SpiceError, match="no result after 1 s"):
        run_deck(case("busy.spice"), tmp_path / "busy", timeout=1)
    assert time.monotonic() - start < 10


def test_run_deck_without_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="not on PATH"):
        run_deck(case("divider.spice"), tmp_path / "divider")


# The program

def test_ngspice_version_names_the_program():
    assert Path(ngspice()).name == "ngspice"
    assert "ngspice" in ngspice_version().lower()


def test_ngspice_missing_from_path_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    for lookup in (ngspice, ngspice_version):
        with pytest.raises(SpiceError, match="ngspice is not on PATH"):
            lookup()


def test_ngspice_that_fails_its_version_check_fails(monkeypatch, tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho garbled\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="exit status 3"):
        ngspice_version()


# Decks side by side

def divider(top):
    return case("divider.spice").replace("v1 top 0 1.2", f"v1 top 0 {top}")


def test_run_decks_keeps_job_order(tmp_path):
    tops = [1.2, 0.4, 2.0, 0.8, 1.6]
    outputs = run_decks([(divider(top), tmp_path / f"run{index}") for index, top in enumerate(tops)], 2)
    values = [float(re.search(r"^v\(mid\) = (\S+)", output, re.M).group(1)) for output in outputs]
    assert values == pytest.approx([0.75 * top for top in tops], rel=1e-9)


def test_run_decks_first_failure_stops_the_rest(tmp_path):
    jobs = [(case("busy.spice"), tmp_path / "busy"), (case("unknown_model.spice"), tmp_path / "unknown"),
            (case("divider.spice"), tmp_path / "later")]
    start = time.monotonic()
    with pytest.raises(SpiceError) as caught:
        run_decks(jobs, 2, timeout=60)
    assert str(tmp_path / "unknown") in str(caught.value)
    assert "unknown subckt" in str(caught.value)
    assert time.monotonic() - start < 10
    assert "Error" not in (tmp_path / "busy/deck.log").read_text()


def test_run_decks_refuses_a_shared_folder(tmp_path):
    with pytest.raises(ValueError, match="share"):
        run_decks([(divider(1), tmp_path / "same"), (divider(2), tmp_path / "same")], 2)


def test_run_decks_needs_a_worker(tmp_path):
    with pytest.raises(ValueError, match="at least 1"):
        run_decks([(divider(1), tmp_path / "one")], 0)


def test_transient_fallback_of_an_operating_point_is_an_error():
    from tersize.spice import error_lines

    output = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Transient op started\n"
    assert "Note: Transient op started" in error_lines(output)
    assert error_lines("Note: Dynamic gmin stepping completed\n") == []

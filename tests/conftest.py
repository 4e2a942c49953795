from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "dac8"


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def built_design():
    """build/dac8 as `tersize build designs/dac8` writes it before the tests run."""
    for folder in ("netlist", "bench", "layout"):
        if not (BUILD / folder).is_dir():
            pytest.fail(f"{BUILD / folder} is missing: run tersize build designs/dac8 first")
    return BUILD


def reader(folder):
    def read(name):
        path = folder / f"{name}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing: run tersize build designs/dac8 first")
        return path.read_text()
    return read


@pytest.fixture(scope="session")
def netlist(built_design):
    """The text of a built cell netlist, by cell name."""
    return reader(built_design / "netlist")


@pytest.fixture(scope="session")
def bench_deck(built_design):
    """The text of a built testbench deck for signoff, by bench name."""
    return reader(built_design / "bench")

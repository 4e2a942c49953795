import json
from pathlib import Path


def load_sizing(design: Path) -> dict:
    return json.loads((design / "sizing.json").read_text())


def build_design(design: Path, out: Path, parts=None):
    design = Path(design)
    sizing = load_sizing(design)
    build_dir = Path(out) / design.name
    parts = parts or ["schematic", "bench", "layout", "extract"]

    if "schematic" in parts:
        from tersize.xschem import build_schematics
        build_schematics(sizing, design, build_dir)

    if "bench" in parts:
        from tersize.bench import build_benches
        build_benches(design, build_dir)

    if "layout" in parts:
        from tersize.layout import build_layouts
        build_layouts(sizing, build_dir)

    if "extract" in parts:
        from tersize.extraction import extract_core
        extract_core(sizing, build_dir)

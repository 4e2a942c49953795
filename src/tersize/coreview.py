"""Picture and area of a drawn core: a PNG of its GDS rendered by KLayout with the kit's layer
colours, the size of every cell placed in it, and its area by function.

    python -m tersize.coreview build/dac8/layout/dac8_core.gds --png doc/dac8_core.png
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from tersize import pdk
from tersize.magic import LayoutError, read_top

# the function of each cell of the core, by the start of its name after the design's prefix
FUNCTIONS = (("array", "matrix"), ("switch", "slices"), ("latch", "slices"), ("decoder", "decoder"),
             ("bias", "bias"))
ORDER = ("matrix", "slices", "decoder", "bias", "routing")
MAX_PNG_BYTES = 200_000


class CoreViewError(RuntimeError):
    pass


@dataclass
class Placed:
    cell: str
    width: float
    height: float
    count: int

    @property
    def area(self) -> float:
        return self.width * self.height * self.count


def function_of(cell: str) -> str:
    name = cell.split("_", 1)[1] if "_" in cell else cell
    for start, function in FUNCTIONS:
        if name.startswith(start):
            return function
    raise CoreViewError(f"no function is known for cell {cell}")


def area_by_function(placed: list[Placed], core_width: float, core_height: float) -> dict[str, float]:
    """Area of the placed cells by function, and routing as what the core's box holds beyond them."""
    if not (core_width > 0 and core_height > 0):
        raise CoreViewError(f"the core's box must have a size, not {core_width} x {core_height} um")
    areas = {function: 0.0 for function in ORDER}
    for cell in placed:
        if not (cell.width > 0 and cell.height > 0 and cell.count > 0):
            raise CoreViewError(f"{cell.cell} is placed with no area ({cell.width} x {cell.height} um, {cell.count})")
        areas[function_of(cell.cell)] += cell.area
    routing = core_width * core_height - sum(areas.values())
    if routing < 0:
        raise CoreViewError(f"the cells cover {sum(areas.values()):.1f} um2, more than the core's box")
    areas["routing"] = routing
    return areas


def read_core(gds: Path):
    """Top cell's name and box (um), and each child cell with its box and instance count."""
    try:
        layout, top = read_top(gds, None)
    except LayoutError as error:
        raise CoreViewError(str(error)) from None
    counts: dict[int, int] = {}
    for instance in top.each_inst():
        counts[instance.cell_index] = counts.get(instance.cell_index, 0) + instance.size()
    placed = []
    for index, count in sorted(counts.items(), key=lambda item: layout.cell(item[0]).name):
        box = layout.cell(index).dbbox()
        placed.append(Placed(layout.cell(index).name, box.width(), box.height(), count))
    box = top.dbbox()
    return top.name, box.width(), box.height(), placed


def render(gds: Path, png: Path, width: int = 1600) -> int:
    """The GDS drawn with the kit's layer colours on white, every level shown; bytes written."""
    import klayout.lay as klay

    try:
        lyp = pdk.klayout_layers()
    except pdk.PdkError as error:
        raise CoreViewError(str(error)) from None
    _, core_width, core_height, _ = read_core(gds)
    view = klay.LayoutView()
    view.load_layout(str(gds), False)
    view.load_layer_props(str(lyp))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    height = max(1, round(width * core_height / core_width))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    size = png.stat().st_size
    if size > MAX_PNG_BYTES:
        raise CoreViewError(f"{png} holds {size} bytes, over {MAX_PNG_BYTES}; render it narrower")
    return size


def aspect(width: float, height: float) -> float:
    """Long side over short side."""
    if not (width > 0 and height > 0):
        raise CoreViewError(f"a box of {width} x {height} um has no aspect")
    return max(width, height) / min(width, height)


def table(name: str, core_width: float, core_height: float, placed: list[Placed]) -> str:
    areas = area_by_function(placed, core_width, core_height)
    total = core_width * core_height
    lines = [f"{name}: {core_width:.2f} x {core_height:.2f} um, {total:,.0f} um2, aspect "
             f"{aspect(core_width, core_height):.2f} to 1", "",
             "| cell | width (um) | height (um) | placed | area (um2) |", "|---|---|---|---|---|"]
    for cell in placed:
        lines.append(f"| {cell.cell} | {cell.width:.2f} | {cell.height:.2f} | {cell.count} | {cell.area:,.0f} |")
    lines += ["", "| function | area (um2) | share |", "|---|---|---|"]
    for function in ORDER:
        lines.append(f"| {function} | {areas[function]:,.0f} | {100 * areas[function] / total:.1f} % |")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m tersize.coreview", description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--png", type=Path, help="also render the core to this PNG")
    parser.add_argument("--width", type=int, default=1600, help="width of the PNG in pixels")
    args = parser.parse_args(argv)
    try:
        name, core_width, core_height, placed = read_core(args.gds)
        print(table(name, core_width, core_height, placed))
        if args.png:
            size = render(args.gds, args.png, args.width)
            print(f"\nrendered {args.png} ({size} bytes)")
    except CoreViewError as error:
        print(f"coreview: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

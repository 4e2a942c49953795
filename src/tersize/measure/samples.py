"""The worst figures over the mismatch samples of a signoff sim run, with the sample that gave each."""

import math
import re
import sys
from pathlib import Path

from tersize.measure.data import MeasureError

SAMPLE = re.compile(r"(?P<corner>.+)_sample_(?P<number>\d+)")
FIGURE = re.compile(r"\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*")


def printed_figures(folder: Path) -> dict[str, float]:
    """Every 'name = value' line of a run's post script log, or of its ngspice log where it has none."""
    for log in ("post.log", "run.log"):
        path = folder / log
        if path.is_file():
            break
    else:
        raise MeasureError(f"{folder}: no post.log or run.log")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise MeasureError(f"{path}: {match['name']} is {match['value']!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {match['name']} is not a finite number")
        figures[match["name"]] = value
    return figures


def worst_samples(out: Path, bench: str, names: list[str], count: int | None = None) -> dict[str, tuple[float, int]]:
    """The largest |value| of each named figure over the sample runs of bench, and its sample number.

    A tie goes to the lower sample number."""
    folder = Path(out) / "spec" / bench
    runs = sorted((int(match["number"]), path) for path in (folder.iterdir() if folder.is_dir() else [])
                  if (match := SAMPLE.fullmatch(path.name)))
    if not runs:
        raise MeasureError(f"{folder}: no sample runs")
    if count is not None and len(runs) != count:
        raise MeasureError(f"{folder}: {len(runs)} sample runs where {count} were asked for")

    worst = {}
    for number, path in runs:
        figures = printed_figures(path)
        for name in names:
            if name not in figures:
                raise MeasureError(f"{path}: no figure {name}")
            value = abs(figures[name])
            if name not in worst or value > worst[name][0]:
                worst[name] = (value, number)
    return worst


def main(argv=None) -> int:
    arguments = sys.argv[1:] if argv is None else list(argv)
    count = None
    if arguments[:1] == ["--samples"] and len(arguments) > 1:
        count, arguments = arguments[1], arguments[2:]
    try:
        if len(arguments) < 3 or (count is not None and not count.isdigit()):
            raise MeasureError("usage: python -m tersize.measure.samples [--samples N] OUT BENCH FIGURE [FIGURE ...]")
        out, bench, names = arguments[0], arguments[1], arguments[2:]
        worst = worst_samples(Path(out), bench, names, None if count is None else int(count))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in names:
        value, number = worst[name]
        print(f"{bench} {name}: worst {value:.6g} in sample {number}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

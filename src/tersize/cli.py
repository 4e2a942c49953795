import argparse
import sys
from pathlib import Path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tersize", description="Sizes current-steering DACs on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="make schematics, netlists, decks and layouts from sizing.json")
    build.add_argument("design", type=Path)
    build.add_argument("--only", choices=["schematic", "layout", "bench"], action="append")
    build.add_argument("--out", type=Path, default=Path("build"))

    size = commands.add_parser("size", help="size the design from its datasheet and tersize.toml, reusing every "
                               "stage output whose inputs are unchanged")
    size.add_argument("design", type=Path)
    size.add_argument("--until", default="unitcell", help="last stage to run (tables or unitcell)")
    size.add_argument("--out", type=Path, default=Path("build"))
    size.add_argument("--jobs", type=int, help="ngspice runs side by side (default: the cores this process may use)")

    check = commands.add_parser("check", help="compare the CACE datasheet with the specification's limits file and "
                                "read it with CACE (exit 1 on a disagreement, 2 on an unreadable file)")
    check.add_argument("design", type=Path)
    check.add_argument("--limits", type=Path, help="default: signoff/NAME.limits.toml beside designs/")

    args = parser.parse_args(argv)

    if args.command == "check":
        return check_design(args.design, args.limits)

    if args.command == "size":
        return size_design(args.design, args.until, args.out, args.jobs)

    if args.command == "build":
        from tersize.build import build_design
        build_design(args.design, args.out, parts=args.only)
    return 0


def size_design(design, until, out, jobs):
    from tersize.datasheet import DatasheetError
    from tersize.flow import FlowError, size
    from tersize.pdk import PdkError
    from tersize.settings import SettingsError
    from tersize.spice import SpiceError

    try:
        size(design, until=until, out=out, workers=jobs)
    except (DatasheetError, SettingsError, PdkError, SpiceError, FlowError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


def check_design(design, limits=None):
    from tersize.datasheet import DatasheetError, cace_problems, compare

    design = Path(design)
    datasheet = design / "cace" / f"{design.name}.yaml"
    limits = limits or design.resolve().parents[1] / "signoff" / f"{design.name}.limits.toml"
    try:
        found = compare(datasheet, limits) + cace_problems(datasheet)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in found:
        print(line)
    if found:
        print(f"FAIL: {len(found)} problems in {shown(datasheet)} against {shown(limits)}")
        return 1
    print(f"OK: {shown(datasheet)} agrees with {shown(limits)}, and CACE reads it")
    return 0


def shown(path):
    try:
        return Path(path).resolve().relative_to(Path.cwd())
    except ValueError:
        return path


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from pathlib import Path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tersize", description="Sizes current-steering DACs on SKY130.")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="make schematics, netlists, decks, layouts and the core's extraction from sizing.json")
    build.add_argument("design", type=Path)
    build.add_argument("--only", choices=["schematic", "layout", "bench", "extract"], action="append")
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

    characterize = commands.add_parser("characterize", help="run parameters of the CACE datasheet by CACE, or by the "
                                       "own driver when CACE cannot start, and compare them with their limits "
                                       "(exit 1 on a failed limit, 2 on an error)")
    characterize.add_argument("design", type=Path)
    characterize.add_argument("--parameter", action="append", help="a parameter to run (default: every one)")
    characterize.add_argument("--driver", choices=["cace", "own"],
                              help="run by this driver only (default: CACE, and the own driver if CACE cannot start)")
    characterize.add_argument("--condition", action="append", default=[], metavar="NAME=VALUE",
                              help="hold a condition at one of the parameter's values, for example vdd=1.2")
    characterize.add_argument("--jobs", type=int, help="ngspice runs side by side (default: the cores this process "
                              "may use)")

    args = parser.parse_args(argv)

    if args.command == "characterize":
        return characterize_design(args.design, args.parameter, args.driver, args.condition, args.jobs)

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


def characterize_design(design, parameters=None, driver=None, conditions=(), jobs=None):
    from tersize.datasheet import DatasheetError
    from tersize.driver import DriverError, characterize, table
    from tersize.flow import default_workers
    from tersize.pdk import PdkError
    from tersize.spice import SpiceError

    design = Path(design)
    datasheet = design / "cace" / f"{design.name}.yaml"
    fixed = {}
    for condition in conditions:
        name, equals, value = condition.partition("=")
        if not equals or not name or not value:
            print(f"error: --condition {condition} is not of the form NAME=VALUE", file=sys.stderr)
            return 2
        fixed[name.strip()] = value.strip()
    try:
        rows, _ = characterize(datasheet, parameters, driver, fixed, jobs or default_workers())
    except (DatasheetError, DriverError, PdkError, SpiceError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(table(rows))
    failed = [row for row in rows if row.gating and not row.passed]
    print(f"FAIL: {len(failed)} limits missed" if failed else f"OK: {len(rows)} limits checked, every gating one met")
    return 1 if failed else 0


def check_design(design, limits=None):
    from tersize.conditions import cace_problems
    from tersize.datasheet import DatasheetError, compare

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

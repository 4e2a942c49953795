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

    args = parser.parse_args(argv)

    if args.command == "build":
        from tersize.build import build_design
        build_design(args.design, args.out, parts=args.only)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The howl command."""
import argparse
import sys

from . import build, kits, sizing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="howl")
    commands = parser.add_subparsers(dest="command", required=True)

    cell = commands.add_parser("cell", help="build one bitcell's views")
    cell.add_argument("variant", choices=sorted(sizing.VARIANTS))
    cell.add_argument("--kit", default="sky130")
    cell.add_argument("--out")
    cell.add_argument("--sizing", help="a sizing file in place of the default")
    cell.add_argument("--no-drc", action="store_true", help="skip Magic's DRC report")

    decks = commands.add_parser("decks", help="write the signoff decks of every bench")
    decks.add_argument("--kit", default="sky130")
    decks.add_argument("--out")

    args = parser.parse_args(argv)
    try:
        kit = kits.get(args.kit)
    except kits.UnknownKit as error:
        print(f"howl: {error}", file=sys.stderr)
        return 2
    out = args.out or kit.build

    try:
        if args.command == "cell":
            result = build.cell(args.variant, kit.name, out, args.sizing, drc=not args.no_drc)
            frame = result["frame"]
            print(f"{result['cell']}: {frame.width:.3f} x {frame.height:.3f} um = {frame.width * frame.height:.3f} um2 in {out}")
            for name, findings in result["drc"].items():
                for rule, count in findings.items():
                    print(f"{name}: magic drc {count} x {rule}")
        elif args.command == "decks":
            for path in build.bench_decks(kit.name, out):
                print(path)
    except (sizing.SizingError, build.magic.MagicError, build.kit_rules.NoRules) as error:
        print(f"howl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys

from . import RULES, RuleError, check


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m howl.rules",
                                     description="LU.b and wide-line spacing of an IHP SG13G2 layout")
    parser.add_argument("layout", help="GDS or OASIS file")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        violations = check(args.layout, args.top)
    except RuleError as error:
        print(f"howl.rules: {error}", file=sys.stderr)
        return 2

    for violation in violations:
        print(violation)
    if violations:
        print(f"{args.layout}: {len(violations)} violations")
        return 1
    print(f"{args.layout}: clean on {', '.join(RULES)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

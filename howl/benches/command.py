"""The split benches as signoff runs them, on the netlist that it hands over."""
import argparse
import os
import sys
from pathlib import Path

from .. import kits
from .array import decks as array_decks
from .array.runs import array_bench
from .cell import decks as cell_decks, split
from .runner import BenchError, signoff_run

NEEDED = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD")
FIGURES = {bench: cell_decks.FIGURES[bench] for bench in cell_decks.SPLIT} | array_decks.FIGURES


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python -m howl.benches.command")
    parser.add_argument("bench", choices=tuple(FIGURES))
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--cell", default="howl_q10p")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ

    try:
        kit = kits.get(args.kit)
        missing = [name for name in NEEDED if not environ.get(name)]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        try:
            vdd = float(environ["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is not a number: {environ['SIGNOFF_VDD']!r}") from None
        netlist = Path(environ["SIGNOFF_NETLIST"])
        try:
            text = netlist.read_text()
        except OSError as error:
            raise BenchError(f"{netlist}: {error}") from None
        preamble = [f".include {Path(environ['SIGNOFF_HEADER']).resolve()}"]
        if args.bench in array_decks.FIGURES:
            figures, notes = array_bench(args.bench, environ["SIGNOFF_DIR"], kit, vdd, preamble, text, args.cell)
        else:
            [(figures, notes)] = split.execute(args.bench, environ["SIGNOFF_DIR"], kit, [signoff_run(vdd)],
                                               preamble, text, args.cell)
    except (BenchError, kits.UnknownKit) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    for line in notes:
        print(line)
    for name, count in FIGURES[args.bench].items():
        if len(figures[name]) != count:
            print(f"{args.bench}: {name} has {len(figures[name])} values, expected {count}", file=sys.stderr)
            return 1
        for value in figures[name]:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

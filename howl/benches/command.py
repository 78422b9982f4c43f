"""The split benches as signoff runs them, on the netlist that it hands over."""
import argparse
import re
import os
import sys
from pathlib import Path

from . import ARRAY, FIGURES, SPLIT, BenchError, parse, read_window, render, signoff_run, simulate
from . import pattern, read, split, trim

NEEDED = ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD")


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(prog="python -m howl.benches.command")
    parser.add_argument("bench", choices=SPLIT + ARRAY)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--cell", default="howl_q10p")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ

    try:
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
        if args.bench in ARRAY:
            figures, notes = array_bench(args.bench, environ["SIGNOFF_DIR"], args.kit, vdd, preamble, text, args.cell)
        else:
            [(figures, notes)] = split.execute(args.bench, environ["SIGNOFF_DIR"], args.kit, [signoff_run(vdd)],
                                               preamble, text, args.cell)
    except BenchError as error:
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


def read_cells(rows, cols):
    """Row 0 whole, for the load on its wordline, and columns 0 and cols - 1 whole, the bitlines read."""
    return {(0, column) for column in range(cols)} | {(row, column) for row in range(rows) for column in (0, cols - 1)}


def pattern_cells(rows, cols):
    """The corner rows and the corner columns whole."""
    return ({(row, column) for row in (0, rows - 1) for column in range(cols)} |
            {(row, column) for row in range(rows) for column in (0, cols - 1)})


def array_bench(bench, folder, kit_name, vdd, preamble, netlist_text, array):
    """An array bench on the extracted array cut down to the cells it reads."""
    match = re.fullmatch(r"howl_(\w+)_(\d+)x(\d+)", array)
    if not match:
        raise BenchError(f"{array} is not named as an array, howl_<variant>_<rows>x<cols>")
    variant, rows, cols = match.group(1), int(match.group(2)), int(match.group(3))
    cells = read_cells(rows, cols) if bench == "read" else pattern_cells(rows, cols)
    text, devices, capacitors = trim.trim(netlist_text, array, cells, set(range(cols)))
    folder = Path(folder)
    netlist = folder / f"{array}_read.spice"
    netlist.write_text(text)
    deck = folder / f"{bench}.sp"
    # An extracted array is flat (xr0c0_a); a schematic keeps the cell instances (xr0c0.a).
    separator = "_" if re.search(r"(?i)(?<![\w.])xr0c0_a(?!\w)", text) else "."
    deck.write_text(render(bench, kit_name, variant, vdd=vdd, preamble=[*preamble, f".include {netlist.resolve()}"],
                           rows=rows, cols=cols, kept=cells, separator=separator))
    for stale in folder.glob(f"{bench}*.dat"):
        stale.unlink()
    output = simulate(deck, folder)
    notes = [f"{bench}: {array} cut to {len(cells)} cells, {devices} devices and {capacitors} capacitors"]
    if bench == "read":
        splits = read.columns(folder, read.reads(rows, cols), *read_window())
        return {"split_ns": [each.split_ns for each in splits]}, notes + read.notes(splits)
    notes += [line.strip() for line in output.splitlines() if line.startswith("pattern read")]
    figures = parse(output, FIGURES[bench])
    pattern.check(output, rows, cols, int(figures["failed_bits"][0]))
    return figures, notes


if __name__ == "__main__":
    sys.exit(main())

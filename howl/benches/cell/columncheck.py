import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from ... import cells, kits
from ..runner import BenchError, parse, simulate, spiceinit, standalone
from .decks import COLUMN, FIGURES, cell_netlist
from .runs import run

TOLERANCE = 0.05
CELLS = COLUMN["cells"]
SPLITS = CELLS + 1
STATES = (("one", ("a", "d"), ("b", "c")), ("zero", ("b", "c"), ("a", "d")))
SOURCES = ("vdd", "wl", "bl", "blb")


@dataclass(frozen=True)
class Comparison:
    split: int
    column_nw: float  # the column's power over its cells
    cell_nw: float  # single cells at the column's bitline voltages, VDD and WL sources
    bitline_nw: float  # what those single cells hand to their bitline sources
    vbl_mv: float
    vblb_mv: float

    @property
    def ratio(self):
        return self.column_nw / self.cell_nw

    @property
    def agrees(self):
        return agrees(self.column_nw, self.cell_nw)


@dataclass(frozen=True)
class Result:
    figures: dict
    comparison: Comparison

    @property
    def worst_split(self):
        values = self.figures["leak_na"]
        return values.index(max(values))

    @property
    def mixed_is_worst(self):
        return mixed_is_worst(self.figures["leak_na"])

    @property
    def passed(self):
        return self.comparison.agrees and self.mixed_is_worst


def split_index(split):
    if isinstance(split, bool) or not isinstance(split, int) or not 0 <= split <= CELLS:
        raise BenchError(f"a split of a {CELLS}-cell column is 0 to {CELLS} cells storing 1 on BL, not {split!r}")
    return split


def split_figures(figures, split):
    """The figures of one split of the column bench."""
    split_index(split)
    for name in FIGURES["hold_column"]:
        if len(figures.get(name, ())) != SPLITS:
            raise BenchError(f"figure {name} has {len(figures.get(name, ()))} values, expected {SPLITS}")
    return {name: figures[name][split] for name in FIGURES["hold_column"]}


def agrees(figure, reference, tolerance=TOLERANCE):
    return abs(figure - reference) <= tolerance * abs(reference)


def mixed_is_worst(leak_na):
    """Whether the worst mixed split leaks at least as much as both uniform splits."""
    values = list(leak_na)
    if len(values) != SPLITS:
        raise BenchError(f"leak_na has {len(values)} values, expected {SPLITS}")
    return max(values[1:-1]) >= max(values[0], values[-1])


# ONE CELL AT THE COLUMN'S BITLINES

def cell_deck(kit, corner, vdd, temp, netlist, split, vbl_mv, vblb_mv, variant="q10p"):
    """Both states of one cell with WL at VDD and the bitlines driven where split left them."""
    split_index(split)
    cell = cells.cell_name(variant)
    levels = {"vdd": "{vdd}", "wl": "{vdd}", "bl": f"{vbl_mv / 1000:.9g}", "blb": f"{vblb_mv / 1000:.9g}"}
    lines = [f"hold power of one {cell} at the bitline voltages of column split {split}",
             *standalone(kit, corner, temp, netlist),
             f".param vdd={vdd:g}",
             ".options num_threads=1 gmin=1e-18"]
    for state, high, low in STATES:
        lines += [""] + [f"V{state}_{source} {state}_{source} 0 {levels[source]}" for source in SOURCES]
        lines += [f"X{state} {state}_bl {state}_blb {state}_wl {state}_vdd 0 {state}_vdd 0 {cell}",
                  ".nodeset " + " ".join([f"v(x{state}.{node})={kit.vdd_low:g}" for node in high] +
                                         [f"v(x{state}.{node})=0" for node in low])]
    lines += ["", ".control", "op"]
    names = []
    for state, high, low in STATES:
        held = [f"(v(x{state}.{node}) gt 0.95*v({state}_vdd))" for node in high]
        held += [f"(v(x{state}.{node}) lt 0.05*v({state}_vdd))" for node in low]
        lines += [f"let held = {' and '.join(held)}", "if held eq 0",
                  f'  echo "one cell: stored {state} was lost"', "  quit 1", "end"]
        for source in SOURCES:
            names.append(f"{state}_{source}_nw")
            lines.append(f"let {names[-1]} = -1e9*v({state}_{source})*i(v{state}_{source})")
    lines += [f"print {name}" for name in names]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines), names


def compare(column, single, split):
    """The column's figure of one split against single cells held at its bitline voltages.

    In the column the cells' bitline current flows on into the precharge stacks, which the column's
    VDD and WL sources feed as well, so its power over its cells equals the single cells' power from
    their VDD and WL sources alone, and the bitline sources, which absorb that current, are left out.
    """
    figures = split_figures(column, split)
    weights = {"one": split / CELLS, "zero": (CELLS - split) / CELLS}
    cell_nw = sum(weight * (single[f"{state}_vdd_nw"] + single[f"{state}_wl_nw"]) for state, weight in weights.items())
    bitline_nw = -sum(weight * (single[f"{state}_bl_nw"] + single[f"{state}_blb_nw"])
                      for state, weight in weights.items())
    return Comparison(split, figures["hold_nw"], cell_nw, bitline_nw, figures["vbl_mv"], figures["vblb_mv"])


def check(folder, kit, corner="ff", vdd=None, temp=125, netlist=None, variant="q10p", split=0):
    """Run the column bench, then single cells at the bitline voltages of one split."""
    split_index(split)
    vdd = vdd or kit.vdd_high
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = netlist or cell_netlist(folder, kit, variant)
    if not Path(netlist).is_file():
        raise BenchError(f"{netlist}: no such netlist")
    column = run("hold_column", folder, kit, (corner,), vdd, temp, variant, netlist)[corner]

    figures = split_figures(column, split)
    text, names = cell_deck(kit, corner, vdd, temp, netlist, split, figures["vbl_mv"], figures["vblb_mv"], variant)
    path = folder / f"columncheck_{corner}.sp"
    path.write_text(text)
    spiceinit(folder, kit)
    single = {name: values[0] for name, values in parse(simulate(path, folder), dict.fromkeys(names, 1)).items()}
    return Result(column, compare(column, single, split))


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m howl.benches.cell.columncheck")
    parser.add_argument("netlist", help="a netlist of the cell, schematic or extracted")
    parser.add_argument("--kit", default="ihp-sg13g2")
    parser.add_argument("--variant", default="q10p")
    parser.add_argument("--corner", default="ff")
    parser.add_argument("--vdd", type=float, help="supply (default: the kit's upper end)")
    parser.add_argument("--temp", type=float, default=125.0)
    parser.add_argument("--split", type=int, default=0, help="split compared with single cells (default 0)")
    parser.add_argument("--out", default="build/work/columncheck", help="run folder")
    args = parser.parse_args(argv)
    try:
        kit = kits.get(args.kit)
        vdd = args.vdd or kit.vdd_high
        result = check(args.out, kit, args.corner, vdd, args.temp, Path(args.netlist), args.variant, args.split)
        figures = result.figures
        print(f"{cells.cell_name(args.variant)} column of {CELLS} on {kit.name} {args.corner}, {vdd:g} V, "
              f"{args.temp:g} C ({args.netlist})")
        print("split  hold_nw  leak_na  vbl_mv  vblb_mv")
        for split in range(SPLITS):
            each = split_figures(figures, split)
            print(f"{split:5d}  {each['hold_nw']:7.4f}  {each['leak_na']:7.4f}  {each['vbl_mv']:6.1f}  {each['vblb_mv']:7.1f}")
        comparison = result.comparison
        print(f"split {comparison.split}: column {comparison.column_nw:.5g} nW a cell, single cells at "
              f"{comparison.vbl_mv:.4g} and {comparison.vblb_mv:.4g} mV {comparison.cell_nw:.5g} nW from VDD and WL "
              f"({comparison.bitline_nw:.4g} nW into the bitline sources), ratio {comparison.ratio:.4f}, "
              f"{'within' if comparison.agrees else 'outside'} {TOLERANCE:.0%}")
        leak = figures["leak_na"]
        worst = result.worst_split
        print(f"worst split {worst}: {leak[worst]:.5g} nA; uniform splits {leak[0]:.5g} nA (0) and "
              f"{leak[-1]:.5g} nA ({CELLS}); the worst mixed split is "
              f"{'at least' if result.mixed_is_worst else 'below'} both")
        if not result.passed:
            raise BenchError("the column bench misses its cross-check")
    except (BenchError, kits.UnknownKit) as error:
        print(f"columncheck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

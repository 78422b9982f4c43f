from pathlib import Path

from ...cells.array import array_name
from ..runner import BenchError, deck_runs, render as render_template
from . import pattern

FOLDER = Path(__file__).parent

# figure names and how many times a run prints each
FIGURES = {
    "read": {"split_ns": 2},
    "pattern": {"failed_bits": 1},
}
# These decks drive a whole array (howl_<variant>_<rows>x<cols>).
ARRAY_SIZE = (16, 16)
# The pattern run's largest time step. The row reads the sign of splits of 344 mV or more at the end of
# 2 ns reads, and at 50 ps the ten signoff points read the same bits with every split within 10 mV
# (1.2%) of the run at 20 ps, in half the CPU time (doc/array_sky130.md, pattern time step).
PATTERN_MAX_STEP_PS = 50
# The run ends 2.1 ns after the WL edge, past the read_split limit of 2 ns, so that a column that
# does not split prints more than the limit.
READ = {"wl_edge_ps": 100, "wl_start": 0.5, "pch_start": 0.2, "pch_edge_ps": 50, "pch_w": 1.0, "pch_l": 0.15,
        "split_mv": 50, "stop_ns": 2.65, "step_ps": 5, "max_step_ps": 10}


def stored(rows, cols, row, column):
    """The value that the array benches start each cell with.

    Column 0 of row 0 reads 1 and column cols - 1 reads 0, against the other cells of their columns.
    Row 0's columns 1 and cols - 2 raise the bitline beside the low line of each pair read (BL1 beside
    BLB0, BLB of cols - 2 beside BL of cols - 1), the worst coupling onto the split.
    """
    if column in (0, cols - 1):
        return (row == 0) == (column == 0)
    if row == 0 and column in (1, cols - 2):
        return column == 1
    return (row + column) % 2 == 1


def read_window():
    """The WL's 50% point and the end of the read run (ns)."""
    return READ["wl_start"] + READ["wl_edge_ps"] / 2000, READ["stop_ns"]


def render(bench, kit, variant="q10p", vdd=None, preamble=(), conditions=(), rows=ARRAY_SIZE[0],
           cols=ARRAY_SIZE[1], kept=None, separator="."):
    """A deck of one array bench, on the array of rows by cols; kept names the cells that the
    netlist still holds, where it was cut down."""
    if bench not in FIGURES:
        raise BenchError(f"unknown array bench '{bench}'; known array benches: {', '.join(sorted(FIGURES))}")
    vdd, planned = deck_runs(kit, vdd, conditions)
    read = dict(READ)
    wl_end = read["wl_start"] + read["wl_edge_ps"] / 1000
    context = {"array": array_name(variant, rows, cols), "rows": rows, "cols": cols, "nmos": kit.nmos.model,
               "unit": kit.size_unit, "wl_end": round(wl_end, 6),
               "pch_end": round(read["pch_start"] + read["pch_edge_ps"] / 1000, 6),
               "release_ns": round(read["wl_start"] - read["pch_start"] - read["pch_edge_ps"] / 1000, 6),
               "kept": kept, "separator": separator, "stored": lambda row, column: stored(rows, cols, row, column),
               } | read
    if bench == "pattern":
        cycles = pattern.plan(rows, cols)
        context |= {"cycles": cycles, "initial": lambda row, column: pattern.initial(rows, cols, row, column),
                    "gap": pattern.GAP_NS, "edge_ps": pattern.EDGE_PS, "split_mv": pattern.SPLIT_MV,
                    "stop": round(cycles[-1].end + pattern.GAP_NS + pattern.EDGE_PS / 1000, 6),
                    "step_ps": 10, "max_step_ps": PATTERN_MAX_STEP_PS}
    return render_template(FOLDER, bench, vdd=f"{vdd:g}", preamble=list(preamble), runs=planned, **context)

from pathlib import Path

from ...cells.array import array_name
from ..runner import BenchError, deck_runs, render as render_template
from ..cell.decks import COLUMN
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
# BITLINES AND PRECHARGE
# SKY130 holds its bitlines at VSS through one NMOS a bitline. SG13G2 lets them float in hold with
# their precharge devices off, each a stack of two NMOS, and precharges them to VSS before every
# access. Its precharge phase covers the slowest fall from a just-written VDD to within 10 mV of
# VSS on the extracted array (doc/array_sg13g2.md, Precharge).
PRECHARGE = {
    "sky130": {"pch_w": 1.0, "pch_l": 0.15, "stack": 1, "floating": False, "precharge_ns": 1.0},
    # the stack that the column hold bench leaves off in hold
    "ihp-sg13g2": {"pch_w": COLUMN["pch_w"], "pch_l": COLUMN["pch_l"], "stack": 2, "floating": True,
                   "precharge_ns": 1.0},
}
HOLD_NS = 0.1  # floating bitlines at their hold point before the first precharge
SETTLED_MV = 10  # a precharged bitline within this of VSS
# The run ends 2.1 ns after the WL edge, past the read_split limit of 2 ns, so that a column that
# does not split prints more than the limit.
READ = {"wl_edge_ps": 100, "wl_start": 0.5, "pch_start": 0.2, "pch_edge_ps": 50, "release_ns": 0.25,
        "split_mv": 50, "stop_ns": 2.65, "window_ns": 2.1, "step_ps": 5, "max_step_ps": 10}


def precharge(kit_name):
    if kit_name not in PRECHARGE:
        raise BenchError(f"the array benches have no precharge scheme for {kit_name}")
    return PRECHARGE[kit_name]


def read_timing(kit_name="sky130"):
    """The read deck's times (ns). Clamped bitlines are released 0.2 ns into the run; floating ones
    hold until HOLD_NS, are precharged for the kit's precharge phase and then released."""
    timing = dict(READ)
    scheme = precharge(kit_name)
    if scheme["floating"]:
        edge = READ["pch_edge_ps"] / 1000
        timing["pch_on"] = HOLD_NS
        timing["pch_start"] = round(HOLD_NS + edge + scheme["precharge_ns"], 6)
        timing["wl_start"] = round(timing["pch_start"] + edge + READ["release_ns"], 6)
        timing["stop_ns"] = round(timing["wl_start"] + READ["wl_edge_ps"] / 2000 + READ["window_ns"], 6)
    return timing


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


def read_window(kit_name="sky130"):
    """The WL's 50% point and the end of the read run (ns)."""
    timing = read_timing(kit_name)
    return timing["wl_start"] + timing["wl_edge_ps"] / 2000, timing["stop_ns"]


def render(bench, kit, variant="q10p", vdd=None, preamble=(), conditions=(), rows=ARRAY_SIZE[0],
           cols=ARRAY_SIZE[1], kept=None, separator="."):
    """A deck of one array bench, on the array of rows by cols; kept names the cells that the
    netlist still holds, where it was cut down."""
    if bench not in FIGURES:
        raise BenchError(f"unknown array bench '{bench}'; known array benches: {', '.join(sorted(FIGURES))}")
    vdd, planned = deck_runs(kit, vdd, conditions)
    scheme = precharge(kit.name)
    read = read_timing(kit.name)
    wl_end = read["wl_start"] + read["wl_edge_ps"] / 1000
    context = {"array": array_name(variant, rows, cols), "rows": rows, "cols": cols, "nmos": kit.nmos.model,
               "unit": kit.size_unit, "wl_end": round(wl_end, 6),
               "pch_end": round(read["pch_start"] + read["pch_edge_ps"] / 1000, 6),
               "kept": kept, "separator": separator, "stored": lambda row, column: stored(rows, cols, row, column),
               "pch_w": scheme["pch_w"], "pch_l": scheme["pch_l"], "stack": scheme["stack"],
               "floating": scheme["floating"], "precharge_ns": scheme["precharge_ns"],
               "hold_ns": HOLD_NS} | read
    if scheme["floating"]:
        context["pch_on_end"] = round(HOLD_NS + read["pch_edge_ps"] / 1000, 6)
    if bench == "pattern":
        hold = HOLD_NS if scheme["floating"] else 0.0
        cycles = pattern.plan(rows, cols, scheme["precharge_ns"], hold)
        context |= {"cycles": cycles, "initial": lambda row, column: pattern.initial(rows, cols, row, column),
                    "gap": pattern.GAP_NS, "edge_ps": pattern.EDGE_PS, "split_mv": pattern.SPLIT_MV,
                    "stop": round(cycles[-1].end + pattern.GAP_NS + pattern.EDGE_PS / 1000, 6),
                    "first_precharge": round(hold, 6), "step_ps": 10, "max_step_ps": PATTERN_MAX_STEP_PS}
    return render_template(FOLDER, bench, vdd=f"{vdd:g}", preamble=list(preamble), runs=planned, **context)

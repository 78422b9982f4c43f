from dataclasses import dataclass
from pathlib import Path
import math
import re
import subprocess

import jinja2

from .. import cells, kits

BENCHES = Path(__file__).parent
NGSPICE = "ngspice"
TIMEOUT = 600
LEVELS = ("0", "vdd")

# figure names and how many times a run prints each
FIGURES = {
    "hold": {"hold_nw": 2, "leak_na": 2},
    "startup": {"valid": 2},
    "wtrip": {"wtrip_mv": 2},
    "rsnm": {"rsnm_mv": 2},
    "butterfly": {"hsnm_mv": 1, "rsnm_pairs_mv": 1},
    "ncurve": {"svnm_mv": 2, "sinm_ua": 2, "wtv_mv": 2, "wti_ua": 2},
    "strike": {"recovered": 4, "settle_ns": 8, "recovered_0to1": 8, "recovered_read": 4},
    "qcrit": {"qcrit_1to0_fc": 4, "qcrit_0to1_fc": 4, "qcrit_read_1to0_fc": 4, "qcrit_read_0to1_fc": 4},
    "read": {"split_ns": 2},
    "pattern": {"failed_bits": 1},
    "offset": {"offset_mv": 1, "offset_cm_mv": 2, "hysteresis_mv": 2, "resolve_ns": 2},
}
# The SG13G2 bitlines float in hold, so its hold row is judged on a column at every split of the
# stored data (k of the cells store 1 on BL), each split printing once. SKY130 holds its bitlines
# at VSS and keeps the one-cell hold bench.
COLUMN = {"cells": 16, "pch_w": 0.5, "pch_l": 0.13}
FIGURES["hold_column"] = dict.fromkeys(("hold_nw", "leak_na", "vbl_mv", "vblb_mv"), COLUMN["cells"] + 1)
KITS = {"hold_column": ("ihp-sg13g2",)}  # benches drawn for some kits alone
# These decks drive a whole array (howl_<variant>_<rows>x<cols>).
ARRAY = ("read", "pattern")
ARRAY_SIZE = (16, 16)
# The run ends 2.1 ns after the WL edge, past the read_split limit of 2 ns, so that a column that
# does not split prints more than the limit.
READ = {"wl_edge_ps": 100, "wl_start": 0.5, "pch_start": 0.2, "pch_edge_ps": 50, "pch_w": 1.0, "pch_l": 0.15,
        "split_mv": 50, "stop_ns": 2.65, "step_ps": 5, "max_step_ps": 10}
# These decks take the cell with the gates of its core devices as ports, so signoff runs them as a
# command that splits the netlist it is given (howl/benches/command.py).
SPLIT = ("rsnm", "butterfly", "ncurve")
# These decks strike the storage nodes (howl/benches/strike.py) and set their own bias.
STRIKE = ("strike", "qcrit")
# These decks drive the latch sense amplifier (howl/benches/offset.py).
SENSE = ("offset",)
SETTLE_US = 100
WRITE_HOLD_NS = 1000
WRITE_SETTLE_NS = 500
WRITE_STEPS = 12

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    vdd: float
    temp: float

    @property
    def tag(self):
        return f"_{self.vdd:g}v_{self.temp:g}c".replace(".", "p").replace("-", "m")

    def run(self):
        """The template's view of a standalone run, which sets its own supply and temperature."""
        return {"tag": self.tag, "vdd": f"{self.vdd:g}", "temp": f"{self.temp:g}", "alter": True}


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


def signoff_run(vdd):
    """The template's view of a run whose supply and temperature signoff sets."""
    return {"tag": "", "vdd": f"{vdd:g}", "temp": None, "alter": False}


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def _known(bench):
    if bench not in FIGURES:
        raise BenchError(f"unknown bench '{bench}'; known benches: {', '.join(sorted(FIGURES))}")


def drawn(bench, kit_name):
    """Whether a bench is drawn for a kit; most are drawn for every kit."""
    return kit_name in KITS.get(bench, (kit_name,))


def _levels(bitline, wordline):
    for name, level in (("bitline", bitline), ("wordline", wordline)):
        if level not in LEVELS:
            raise BenchError(f"{name} level must be one of {', '.join(LEVELS)}, not {level!r}")


def render(bench, kit_name="sky130", variant="q10p", vdd=None, bitline="0", wordline="vdd", preamble=(),
           conditions=(), **context):
    """A deck of one bench. With no preamble it is the signoff deck, which signoff completes.

    A standalone deck with several conditions loads the models once and steps through them.
    """
    _known(bench)
    kit = kits.get(kit_name)
    _levels(bitline, wordline)
    if not drawn(bench, kit.name):
        raise BenchError(f"{bench} is drawn for {', '.join(KITS[bench])} alone, not {kit.name}")
    if conditions:
        vdd = conditions[0].vdd
        runs = [condition.run() for condition in conditions]
    else:
        vdd = vdd or kit.vdd_nominal
        runs = [signoff_run(vdd)]
    if bench in ARRAY:
        from ..cells.array import array_name
        rows, cols = context.pop("rows", ARRAY_SIZE[0]), context.pop("cols", ARRAY_SIZE[1])
        read = dict(READ)
        wl_end = read["wl_start"] + read["wl_edge_ps"] / 1000
        context = {"array": array_name(variant, rows, cols), "rows": rows, "cols": cols, "nmos": kit.nmos.model,
                   "unit": kit.size_unit, "wl_end": round(wl_end, 6),
                   "pch_end": round(read["pch_start"] + read["pch_edge_ps"] / 1000, 6),
                   "release_ns": round(read["wl_start"] - read["pch_start"] - read["pch_edge_ps"] / 1000, 6),
                   "kept": context.pop("kept", None), "separator": context.pop("separator", "."),
                   "stored": lambda row, column: stored(rows, cols, row, column),
                   } | read | context
        if bench == "pattern":
            from . import pattern
            cycles = pattern.plan(rows, cols)
            context |= {"cycles": cycles, "initial": lambda row, column: pattern.initial(rows, cols, row, column),
                        "gap": pattern.GAP_NS, "edge_ps": pattern.EDGE_PS, "split_mv": pattern.SPLIT_MV,
                        "stop": round(cycles[-1].end + pattern.GAP_NS + pattern.EDGE_PS / 1000, 6),
                        "step_ps": 10, "max_step_ps": 20}
    if bench == "hold_column":
        if (bitline, wordline) != ("0", "vdd"):
            raise BenchError("hold_column floats its bitlines and holds WL at VDD, so it takes no levels")
        context = {"nmos": kit.nmos.model, "unit": kit.size_unit, "splits": list(range(COLUMN["cells"] + 1))
                   } | COLUMN | context
    if bench in STRIKE:
        from . import strike
        context = strike.context(context.pop("cases", strike.CASES), context.pop("strike", None)) | {
            "waves": context.pop("waves", None)} | context
    cell = cells.cell_name(variant)
    if bench in SENSE:
        from ..cells import sa
        from . import offset
        cell = sa.NAME
        context = offset.context(context.pop("common_modes", offset.COMMON_MODES)) | context
    template = environment().get_template(f"{bench}.sp.j2")
    # The node guesses are plain numbers, because ngspice expands a parameter in .nodeset with spaces
    # that its own parser then refuses. The lower supply end is a good guess at every supply.
    return template.render(cell=cell, vdd=f"{vdd:g}", bitline=bitline, wordline=wordline,
                           preamble=list(preamble), runs=runs, nodeset=f"{kit.vdd_low:g}",
                           settle_us=SETTLE_US, hold_ns=WRITE_HOLD_NS, settle_ns=WRITE_SETTLE_NS,
                           steps=WRITE_STEPS, **context)


def write(bench, path, kit_name="sky130", variant="q10p", **levels):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(bench, kit_name, variant, **levels))
    return path


def standalone(kit_name, corner, temp, netlist=None):
    """Preamble lines that load the kit's models at one corner and the cell netlist."""
    kit = kits.get(kit_name)
    if corner not in kit.corners:
        raise BenchError(f"unknown corner '{corner}' for {kit.name}; known corners: {', '.join(kit.corners)}")
    lines = [kit.models(corner), f".temp {temp:g}", ".options seed=1"]
    if netlist:
        lines.insert(1, f".include {Path(netlist).resolve()}")
    return lines


def deck(bench, kit_name, corner, conditions, netlist, variant="q10p", **levels):
    preamble = standalone(kit_name, corner, conditions[0].temp, netlist)
    return render(bench, kit_name, variant, preamble=preamble, conditions=conditions, **levels)


def parse(text, expected):
    """Figures in ngspice output, each a list in the order printed."""
    figures = {name: [] for name in expected}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in figures:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"figure {name} is not finite: {line.strip()!r}")
        figures[name].append(number)
    for name, count in expected.items():
        if len(figures[name]) != count:
            raise BenchError(f"figure {name} printed {len(figures[name])} times, expected {count}")
    return figures


def split_by_condition(output, counts, conditions):
    """The figures that a standalone run printed, one dictionary for each condition in turn."""
    printed = parse(output, {name: count * len(conditions) for name, count in counts.items()})
    return [{name: values[index * counts[name]:(index + 1) * counts[name]] for name, values in printed.items()}
            for index in range(len(conditions))]


def spiceinit(folder, kit_name):
    """The kit's .spiceinit in the run folder, where ngspice reads it (SG13G2 loads its OSDI models there)."""
    text = kits.get(kit_name).spiceinit()
    if text:
        (Path(folder) / ".spiceinit").write_text(text)


def simulate(path, folder):
    path, folder = Path(path), Path(folder)
    log = folder / f"{path.stem}.log"
    try:
        result = subprocess.run([NGSPICE, "-b", str(path.resolve())], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"ngspice not found ({NGSPICE})") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{path.name}: ngspice ran past {TIMEOUT} s") from error
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines() if line.lstrip().startswith("Error")]
    if result.returncode != 0 or errors:
        tail = "\n".join(errors or output.splitlines()[-10:])
        raise BenchError(f"{path.name}: ngspice exited with {result.returncode} (log {log})\n{tail}")
    return output


def cell_netlist(folder, kit_name="sky130", variant="q10p"):
    path = Path(folder) / f"{cells.cell_name(variant)}.spice"
    path.write_text(cells.netlist(kit_name, variant))
    return path


def sweep(bench, folder, kit_name="sky130", corners=("tt",), supplies=(None,), temps=(27,), variant="q10p",
          netlist=None, plot=False, **levels):
    """Run the standalone deck at each corner, and every supply and temperature within it.

    Returns the figures by (corner, supply, temperature).
    """
    _known(bench)
    kit = kits.get(kit_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = netlist or cell_netlist(folder, kit.name, variant)
    spiceinit(folder, kit.name)
    conditions = [Condition(vdd or kit.vdd_nominal, temp) for vdd in supplies for temp in temps]

    # One ngspice run per corner, because ngspice reads a .lib only while it parses a circuit.
    results = {}
    # The split, strike and column benches set their own bias, and the array benches need the array.
    if levels and bench in SPLIT + STRIKE + ("hold_column",):
        raise BenchError(f"{bench} sets its own bias and takes no {', '.join(sorted(levels))}")
    if bench in ARRAY:
        raise BenchError(f"{bench} runs on the extracted array under signoff (python -m howl.benches.command {bench})")
    if bench in SENSE:
        raise BenchError(f"{bench} runs on the sense amplifier (howl sa latch)")
    for corner in corners:
        if bench in SPLIT:
            from . import split
            figures = split.sweep(bench, folder / corner, kit.name, corner, conditions, netlist,
                                  cells.cell_name(variant), plot=plot)
        else:
            path = folder / f"{bench}_{corner}.sp"
            path.write_text(deck(bench, kit.name, corner, conditions, netlist, variant, **levels))
            output = simulate(path, folder)
            figures = split_by_condition(output, FIGURES[bench], conditions)
            if bench == "qcrit":
                from . import strike
                strike.check_figures(output, strike.CASES, [condition.tag for condition in conditions], figures)
            if plot and bench == "wtrip":
                from . import plots
                plots.write_trials(output, folder / f"wtrip_{corner}.png")
        for condition, values in zip(conditions, figures):
            results[corner, condition.vdd, condition.temp] = values
    return results


def run(bench, folder, kit_name="sky130", corners=("tt",), vdd=None, temp=27, variant="q10p", netlist=None,
        plot=False, **levels):
    """Figures by corner at one supply and temperature."""
    results = sweep(bench, folder, kit_name, corners, (vdd,), (temp,), variant, netlist, plot, **levels)
    return {corner: figures for (corner, _, _), figures in results.items()}


def worst(figures, name):
    return max(figures[name])

from pathlib import Path

from ... import cells
from ..runner import LEVELS, BenchError, deck_runs, render as render_template, standalone
from . import strike

FOLDER = Path(__file__).parent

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
}
# The SG13G2 bitlines float in hold, so its hold row is judged on a column at every split of the
# stored data (k of the cells store 1 on BL), each split printing once. SKY130 holds its bitlines
# at VSS and keeps the one-cell hold bench.
COLUMN = {"cells": 16, "pch_w": 0.5, "pch_l": 0.13}
FIGURES["hold_column"] = dict.fromkeys(("hold_nw", "leak_na", "vbl_mv", "vblb_mv"), COLUMN["cells"] + 1)
KITS = {"hold_column": ("ihp-sg13g2",)}  # benches drawn for some kits alone
# These decks take the cell with the gates of its core devices as ports, so signoff runs them as a
# command that splits the netlist it is given (howl/benches/command.py).
SPLIT = ("rsnm", "butterfly", "ncurve")
# These decks strike the storage nodes (howl/benches/cell/strike.py) and set their own bias.
STRIKE = ("strike", "qcrit")
SETTLE_US = 100
WRITE_HOLD_NS = 1000
WRITE_SETTLE_NS = 500
WRITE_STEPS = 12
# Largest time steps of the start-up and write-trip transients. ngspice otherwise caps the step at
# the print step (2 ns over 100 us, 1 ns over 1.5 us), which made those runs the costliest of the
# cell. At all 36 signoff points of each kit every start-up flag is the same with 50 ns, and the
# write trip moves by at most 0.48 mV on SKY130 and 1.47 mV on SG13G2 with 10 ns, the worst
# corner figures unchanged (doc/ci.md, Time steps of the cell's transients).
STARTUP_MAX_STEP_NS = 50
WRITE_MAX_STEP_NS = 10


# what each printed value stands for, in the order that the decks print them
STATES = ("stored one", "stored zero")  # A=D=1, then B=C=1
STARTS = ("from the balanced point", "from a supply ramp")
WRITES = ("stored one, written to zero", "stored zero, written to one")
SWEEPS = ("A swept up", "A swept down")


def elements(bench):
    """What each value of a bench's figures stands for, by figure; "" where a figure prints once."""
    known(bench)
    if bench in STRIKE:
        found = {}
        for each in strike.CASES:
            for name in strike.counts([each], bench):
                found.setdefault(name, []).append(f"{each.edge} strike on {each.node.upper()} in {each.bias}")
        return found
    if bench == "hold_column":
        count = COLUMN["cells"]
        return dict.fromkeys(FIGURES[bench], [f"split {split}, {split} of {count} cells storing 1 on BL"
                                              for split in range(count + 1)])
    labels = {"hold": STATES, "rsnm": STATES, "startup": STARTS, "wtrip": WRITES, "ncurve": SWEEPS}.get(bench)
    return {name: list(labels) if labels else [""] * count for name, count in FIGURES[bench].items()}


def known(bench):
    if bench not in FIGURES:
        raise BenchError(f"unknown bench '{bench}'; known benches: {', '.join(sorted(FIGURES))}")


def drawn(bench, kit):
    """Whether a bench is drawn for a kit; most are drawn for every kit."""
    return kit.name in KITS.get(bench, (kit.name,))


def _levels(bitline, wordline):
    for name, level in (("bitline", bitline), ("wordline", wordline)):
        if level not in LEVELS:
            raise BenchError(f"{name} level must be one of {', '.join(LEVELS)}, not {level!r}")


def render(bench, kit, variant="q10p", vdd=None, bitline="0", wordline="vdd", preamble=(),
           conditions=(), **context):
    """A deck of one bench. With no preamble it is the signoff deck, which signoff completes.

    A standalone deck with several conditions loads the models once and steps through them.
    """
    known(bench)
    _levels(bitline, wordline)
    if not drawn(bench, kit):
        raise BenchError(f"{bench} is drawn for {', '.join(KITS[bench])} alone, not {kit.name}")
    vdd, planned = deck_runs(kit, vdd, conditions)
    if bench == "hold_column":
        if (bitline, wordline) != ("0", "vdd"):
            raise BenchError("hold_column floats its bitlines and holds WL at VDD, so it takes no levels")
        context = {"nmos": kit.nmos.model, "unit": kit.size_unit, "splits": list(range(COLUMN["cells"] + 1))
                   } | COLUMN | context
    if bench in STRIKE:
        context = strike.context(context.pop("cases", strike.CASES), context.pop("strike", None)) | {
            "waves": context.pop("waves", None)} | context
    # The node guesses are plain numbers, because ngspice expands a parameter in .nodeset with spaces
    # that its own parser then refuses. The lower supply end is a good guess at every supply.
    return render_template(FOLDER, bench, cell=cells.cell_name(variant), vdd=f"{vdd:g}", bitline=bitline,
                           wordline=wordline, preamble=list(preamble), runs=planned, nodeset=f"{kit.vdd_low:g}",
                           settle_us=SETTLE_US, hold_ns=WRITE_HOLD_NS, settle_ns=WRITE_SETTLE_NS, steps=WRITE_STEPS,
                           startup_max_step_ns=STARTUP_MAX_STEP_NS, write_max_step_ns=WRITE_MAX_STEP_NS,
                           **context)


def deck(bench, kit, corner, conditions, netlist, variant="q10p", **levels):
    preamble = standalone(kit, corner, conditions[0].temp, netlist)
    return render(bench, kit, variant, preamble=preamble, conditions=conditions, **levels)


def cell_netlist(folder, kit, variant="q10p"):
    path = Path(folder) / f"{cells.cell_name(variant)}.spice"
    path.write_text(cells.netlist(kit, variant))
    return path

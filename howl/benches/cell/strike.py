"""Single-event strikes on the four storage nodes, and the critical charge that upsets them.

A strike is the ngspice source EXP(0 I0 td tr td tf) with I0 = Q / (tf - tr), whose integral is
exactly Q. A 1-to-0 strike draws its current out of a node that holds 1; a 0-to-1 strike pushes it
into a node that holds 0. Each case is one cell instance in one transient, so every strike of a
bench runs in one analysis.

Times (ns) of every case:
- hold: WL at VDD throughout, bitlines at VSS, strike at STRIKE_NS;
- read: WL falls to 0 V with its 50% point at WL_FALL_NS, the strike comes 1 ns after that, and WL
  starts to rise STRIKE_HOLD_NS after the strike, so it is still active at the strike bench's check.
"""
from dataclasses import dataclass
from pathlib import Path
import re

import numpy as np

from .. import measure
from ..runner import BenchError

NODES = ("a", "b", "c", "d")
# The stored states by their high nodes. State "one" holds A=D=1, state "zero" B=C=1.
HIGH = {"one": ("a", "d"), "zero": ("b", "c")}
EDGES = ("1to0", "0to1")
BIASES = ("hold", "read")

WL_FALL_NS = 1.0
WL_EDGE_NS = 0.02
STRIKE_NS = 2.0
CHECK_NS = 2.0  # the strike bench's check, after the strike
STRIKE_HOLD_NS = 2.0  # read bias: WL starts back to VDD this long after the strike
UPSET_NS = 5.0  # qcrit: the nodes must be back this long after the strike (read: after WL is back)
STOP_NS = 10.0
STEP_PS = 2
MAX_STEP_PS = 5
BAND = 0.1  # part of VDD within which a node counts as back at its value

QCRIT_MAX_FC = 500.0
QCRIT_STEPS = 10  # bisection steps after the trials at 0 and QCRIT_MAX_FC: 500 / 2**10 < 0.5 fC
# ngspice keeps the search's charges in shell variables with six digits, so a trial's charge may
# differ from the exact bisection by rounding; far less than the 0.49 fC of the last step.
TRIAL_ROUNDING_FC = 0.01
DEFAULT_STRIKE = {"strike_fc": 50, "strike_rise_ps": 10, "strike_fall_ps": 100}


@dataclass(frozen=True)
class Case:
    node: str
    edge: str
    bias: str

    def __post_init__(self):
        if self.node not in NODES or self.edge not in EDGES or self.bias not in BIASES:
            raise BenchError(f"no strike case {self.node} {self.edge} {self.bias}: the nodes are "
                             f"{', '.join(n.upper() for n in NODES)}, the edges {' and '.join(EDGES)}, "
                             f"the biases {' and '.join(BIASES)}")

    @property
    def name(self):
        return f"{self.bias}_{self.edge}_{self.node}"

    @property
    def state(self):
        """The stored state in which the struck node holds the edge's first value."""
        at_one = self.edge == "1to0"
        return next(state for state, high in HIGH.items() if (self.node in high) == at_one)

    @property
    def high(self):
        return HIGH[self.state]

    @property
    def low(self):
        return tuple(node for node in NODES if node not in self.high)

    @property
    def into(self):
        """True when the source pushes its current into the node."""
        return self.edge == "0to1"

    @property
    def recovered(self):
        """The strike bench's figure for this case."""
        if self.edge == "0to1":
            return "recovered_0to1"
        return "recovered" if self.bias == "hold" else "recovered_read"

    @property
    def qcrit(self):
        """The qcrit bench's figure for this case."""
        return f"qcrit_{'read_' if self.bias == 'read' else ''}{self.edge}_fc"

    def context(self):
        return {"name": self.name, "node": self.node, "edge": self.edge, "bias": self.bias, "state": self.state,
                "high": self.high, "low": self.low, "into": self.into, "recovered": self.recovered,
                "qcrit": self.qcrit, "settle": self.bias == "hold"}


CASES = tuple(Case(node, edge, bias) for bias in BIASES for edge in EDGES for node in NODES)
# The cases of each signoff deck. qcrit_ratio reads the 0-to-1 charges in hold alone, so its deck
# bisects those four, and `howl bench qcrit` and `howl strike` keep all sixteen for the datasheet.
# The configurations leave the qcrit deck out until the 6T peer that the row divides by is drawn.
SIGNOFF_CASES = {"strike": CASES, "qcrit": tuple(each for each in CASES if (each.bias, each.edge) == ("hold", "0to1"))}


def case(node, edge, bias):
    return Case(node.lower(), edge, bias)


def counts(cases, bench):
    """How many times a deck of these cases prints each figure."""
    figures = {}
    for each in cases:
        if bench == "strike":
            names = [each.recovered] + (["settle_ns"] if each.bias == "hold" else [])
        else:
            names = [each.qcrit]
        for name in names:
            figures[name] = figures.get(name, 0) + 1
    return figures


def times():
    wl_fall_start = WL_FALL_NS - WL_EDGE_NS / 2
    wl_rise_start = STRIKE_NS + STRIKE_HOLD_NS
    return {"wl_fall_start": wl_fall_start, "wl_fall_end": wl_fall_start + WL_EDGE_NS,
            "wl_rise_start": wl_rise_start, "wl_rise_end": wl_rise_start + WL_EDGE_NS,
            "before_wl": wl_fall_start - 0.01, "strike": STRIKE_NS, "check": STRIKE_NS + CHECK_NS,
            "upset_hold": STRIKE_NS + UPSET_NS, "upset_read": wl_rise_start + WL_EDGE_NS + UPSET_NS,
            "stop": STOP_NS, "step_ps": STEP_PS, "max_step_ps": MAX_STEP_PS, "band": BAND}


def context(cases=CASES, strike=None):
    values = dict(DEFAULT_STRIKE, **(strike or {}))
    return {"cases": [each.context() for each in cases], "t": times(), "strike": values,
            "qcrit_max": QCRIT_MAX_FC, "qcrit_steps": QCRIT_STEPS}


# TRIALS OF A QCRIT RUN

TRIAL = re.compile(r"^qcrit trial (\w+) (\d+) charge ([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?) upset ([01])\s*$")


def trials(output):
    """{case and run tag: [(trial, charge in fC, upset)]} from the echo lines of a qcrit run."""
    return measure.trial_lines(output, "qcrit trial", TRIAL, "qcrit")


def critical(history, top=QCRIT_MAX_FC):
    """The least charge that upset the cell in one case's trials, from the trials alone.

    0 when the cell was upset with no charge, top when even top did not upset it. The trials must
    follow the bench's bisection, so a log that does not is refused.
    """
    if not history or history[0][:2] != (0, 0.0):
        raise BenchError("a qcrit search starts with a trial at 0 fC")
    if history[0][2]:
        return 0.0
    low, high = 0.0, None
    for number, (trial, charge, upset) in enumerate(history[1:], 1):
        expected = top if number == 1 else (low + high) / 2
        if trial != number or abs(charge - expected) > TRIAL_ROUNDING_FC:
            raise BenchError(f"qcrit trial {trial} at {charge:g} fC, expected trial {number} at {expected:g} fC")
        if number == 1 and not upset:
            return top
        if upset:
            high = charge
        else:
            low = charge
    if high is None:
        raise BenchError("the qcrit search stopped before its trial at the top charge")
    return high


def check_figures(output, cases, tags, figures):
    """Each printed critical charge must be the one that the run's own trials give.

    tags names the runs of the deck in turn ("" for a signoff deck), figures holds their figures.
    """
    found = trials(output)
    if len(tags) != len(figures):
        raise BenchError(f"qcrit: {len(figures)} sets of figures for {len(tags)} runs")
    for tag, printed in zip(tags, figures):
        seen = {}
        for each in cases:
            key = f"{each.name}{tag}"
            index = seen.get(each.qcrit, 0)
            seen[each.qcrit] = index + 1
            if key not in found:
                raise BenchError(f"qcrit: no trial of {key} in the log")
            expected = critical(found[key])
            value = printed[each.qcrit][index]
            if abs(value - expected) > TRIAL_ROUNDING_FC:
                raise BenchError(f"qcrit: {key} printed {value:g} fC, its trials give {expected:g} fC")


def least(values, names):
    """The least value and the name it belongs to."""
    if not values or len(values) != len(names):
        raise BenchError(f"{len(values)} values for {len(names)} names")
    index = int(np.argmin(values))
    return values[index], names[index]


# WAVEFORMS OF ONE CASE

WAVE_COLUMNS = ("a", "b", "c", "d", "current")


def waveform(path):
    """Time and the four node voltages and the source current of a strike run."""
    return measure.table(Path(path), WAVE_COLUMNS)


def charge(time, current):
    """The charge (fC) that a current carries, by the trapezoid rule."""
    return float(np.trapezoid(current, time) if hasattr(np, "trapezoid") else np.trapz(current, time)) * 1e15

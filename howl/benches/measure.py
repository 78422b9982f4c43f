"""Figures from swept curves: the noise limit, butterfly squares and N-curve points."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .runner import BenchError

SAME_SWEEP_V = 1e-3  # largest difference between a curve swept up and swept down
CURRENT_FLOOR = 1e-6  # N-curve currents under this part of the largest count as zero
JUMP = 0.1  # an N-curve step larger than this part of the largest current is a jump between DC solutions


# DATA FILES

def table(path, columns):
    """Columns of an ngspice wrdata file, which repeats the scale before every vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != 2 * len(columns):
            raise BenchError(f"{path}:{number}: {len(values)} fields, expected {2 * len(columns)}")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: {len(rows)} rows, too few for a curve")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    scale = data[:, 0]
    if not np.array_equal(data[:, 0::2], np.repeat(scale[:, None], len(columns), axis=1)):
        raise BenchError(f"{path}: the vectors do not share one scale")
    return scale, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


# TRIAL LINES OF A SEARCH

def trial_lines(output, prefix, pattern, what):
    """{name: [(trial, level, flag)]} from the lines of a control-block search that start with prefix.

    pattern matches the whole line and captures the name, the trial's number, its level and a 0 or 1.
    """
    found = {}
    for line in output.splitlines():
        if not line.startswith(prefix):
            continue
        match = pattern.match(line)
        if not match:
            raise BenchError(f"unreadable {what} trial: {line.strip()!r}")
        name, number, level, flag = match.groups()
        found.setdefault(name, []).append((int(number), float(level), flag == "1"))
    if not found:
        raise BenchError(f"the {what} log holds no trial")
    return found


# SERIES-NOISE LIMIT

@dataclass(frozen=True)
class Limit:
    volts: float
    lost: bool  # False when the state held to the end of the sweep


def noise_limit(magnitude, held):
    """The largest swept magnitude up to which the stored state held at every point.

    A state that is already lost without noise (a read upset) gives 0, which fails any margin row.
    """
    magnitude = np.asarray(magnitude, dtype=float)
    held = np.asarray(held, dtype=bool)
    if magnitude.size < 2 or magnitude.shape != held.shape:
        raise BenchError("the noise sweep is empty or its vectors differ in length")
    if magnitude[0] != 0 or np.any(np.diff(magnitude) <= 0):
        raise BenchError("the noise sweep must rise from 0")
    lost = np.flatnonzero(~held)
    if lost.size and lost[0] == 0:
        return Limit(0.0, True)
    if lost.size == 0:
        return Limit(float(magnitude[-1]), False)
    return Limit(float(magnitude[lost[0] - 1]), True)


# BUTTERFLY

@dataclass(frozen=True)
class Lobes:
    first: float   # square where curve one lies above and right of curve two
    second: float  # square in the other lobe

    @property
    def smaller(self):
        return min(self.first, self.second)


def same_sweep(up, down, tolerance=SAME_SWEEP_V):
    """Raise when a curve swept up differs from the same curve swept down."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.shape != down.shape:
        raise BenchError("the up and down sweeps differ in length")
    difference = float(np.max(np.abs(up - down)))
    if difference > tolerance:
        raise BenchError(f"a curve differs by {difference * 1e3:.1f} mV between its up and down sweeps, "
                         "so the driven half still holds a loop")
    return difference


def _falling(values):
    if np.any(np.diff(values) >= 0):
        raise BenchError("a butterfly curve rises with slope 1 or more, so the square is not defined")


def squares(sweep, first, second, step=1e-4):
    """Largest squares in the two lobes of a butterfly.

    Curve one is first(sweep) plotted against sweep, and curve two is sweep plotted against
    second(sweep). Each line y = x + c meets each falling curve once, and the square whose diagonal
    lies on that line has the side x1 - x2 between the two meeting points.
    """
    sweep, first, second = (np.asarray(values, dtype=float) for values in (sweep, first, second))
    if not (sweep.shape == first.shape == second.shape) or sweep.size < 3:
        raise BenchError("the butterfly curves are empty or differ in length")
    if np.any(np.diff(sweep) <= 0):
        raise BenchError("the butterfly sweep must rise")

    # y - x falls along curve one and rises along curve two
    offset_one = first - sweep
    offset_two = sweep - second
    _falling(offset_one)
    _falling(-offset_two)
    low = max(offset_one.min(), offset_two.min())
    high = min(offset_one.max(), offset_two.max())
    if high <= low:
        raise BenchError("the butterfly curves share no diagonal")
    offsets = np.arange(low, high, step)
    one = np.interp(offsets, offset_one[::-1], sweep[::-1])
    two = np.interp(offsets, offset_two, second)
    side = one - two
    return Lobes(float(side.max()), float((-side).max()))


# N-CURVE

@dataclass(frozen=True)
class NCurve:
    crossings: tuple  # node voltages where the current changes sign, in sweep order
    jumps: int = 0
    svnm: float = -1.0
    sinm: float = -1.0
    wtv: float = -1.0
    wti: float = -1.0

    @property
    def trips(self):
        return len(self.crossings) >= 3 and self.jumps <= 1


def crossings(voltage, current, floor=CURRENT_FLOOR):
    """Points where the current changes sign, with currents under floor times the largest taken as zero.

    The floor keeps sign flicker at leakage level (1e-17 A against microamps) from counting. A run of
    zeros at either end of the sweep counts as one crossing where it starts.
    """
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    sign = np.sign(current) * (np.abs(current) > floor * np.max(np.abs(current)))
    signed = np.flatnonzero(sign)
    if signed.size == 0:
        raise BenchError("the N-curve carries no current above its floor")
    found = []
    if signed[0] > 0:
        found.append((0, float(voltage[0])))
    for before, after in zip(signed[:-1], signed[1:]):
        if sign[before] != sign[after]:
            fraction = current[before] / (current[before] - current[after])
            found.append((int(after), float(voltage[before] + fraction * (voltage[after] - voltage[before]))))
    if signed[-1] < len(voltage) - 1:
        found.append((int(signed[-1]) + 1, float(voltage[signed[-1] + 1])))
    return found


def ncurve(voltage, current):
    """SVNM, SINM, WTV and WTI from a node sweep that starts at a stored state.

    The sweep must start at the stable point (the first crossing). With fewer than three crossings
    the node alone cannot trip the cell, and every figure stays at -1. One jump is the rest of the
    cell flipping at once; more than one means the sweep hops between DC solutions of an inner loop,
    so the curve is not defined and the figures stay at -1 as well.
    """
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    if voltage.shape != current.shape or voltage.size < 3:
        raise BenchError("the N-curve is empty or its vectors differ in length")
    steps = np.diff(voltage)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise BenchError("the N-curve sweep must run one way")
    found = crossings(voltage, current)
    points = tuple(volts for _, volts in found)
    jumps = int(np.sum(np.abs(np.diff(current)) > JUMP * np.max(np.abs(current))))
    if len(found) < 3 or jumps > 1:
        return NCurve(points, jumps)
    (stable, v_stable), (meta, v_meta), (other, v_other) = found[:3]
    first = current[stable:meta + 1]
    second = current[meta:other + 1]
    return NCurve(points, jumps, svnm=abs(v_meta - v_stable), sinm=float(np.max(np.abs(first))),
                  wtv=abs(v_other - v_meta), wti=float(np.max(np.abs(second))))

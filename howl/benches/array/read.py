"""Split times of the read bench, taken in the direction of the stored value."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import measure
from ..runner import BenchError
from .decks import READ, stored

END_TOLERANCE_PS = 1.0  # a transient that stops earlier than this before its end has stopped early


@dataclass(frozen=True)
class Split:
    column: int
    stored: int
    split_ns: float  # from the WL's 50% point; the whole window when the pair never splits
    reached: bool  # False when the pair did not split within the run
    high_mv: float  # the side that the stored value raises, at the end of the run
    low_mv: float


def _at(time, values, moment):
    """values linearly interpolated at moment."""
    return float(np.interp(moment, time, values))


def _crossing(time, sense, threshold, start):
    """The interpolated first time after start where sense reaches threshold, or None.

    sense must be under threshold at start, which split checks first, so the point before the first
    hit is under it too and the crossing lies between the two.
    """
    after = np.nonzero((sense >= threshold) & (time >= start))[0]
    if not after.size:
        return None
    index = after[0]
    before = index - 1
    moment = time[before] + (threshold - sense[before]) * (time[index] - time[before]) / (sense[index] - sense[before])
    return max(start, float(moment))


def split(time, bl, blb, stored, wl_mid_ns, stop_ns, column=0, threshold_mv=READ["split_mv"]):
    """The split of one column read with the stored value (1 raises BL, 0 raises BLB).

    A pair already split at the WL's 50% point, or split the other way at any time after it, raises
    BenchError, since neither is a read of the stored value.
    """
    if stored not in (0, 1):
        raise BenchError(f"read column {column}: stored value {stored!r} is neither 0 nor 1")
    time, bl, blb = (np.asarray(values, dtype=float) for values in (time, bl, blb))
    if not (time.shape == bl.shape == blb.shape) or time.size < 2:
        raise BenchError(f"read column {column}: the bitline vectors do not share one time scale")
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"read column {column}: time does not increase at every point")
    wl_mid, stop, threshold = wl_mid_ns * 1e-9, stop_ns * 1e-9, threshold_mv * 1e-3
    if time[0] > wl_mid or time[-1] < stop - END_TOLERANCE_PS * 1e-12:
        raise BenchError(f"read column {column}: the run covers {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
                         f"not the WL's 50% point at {wl_mid_ns:g} ns to the end at {stop_ns:g} ns")

    high, low = (bl, blb) if stored else (blb, bl)
    names = ("BL", "BLB") if stored else ("BLB", "BL")
    sense = high - low
    before = _at(time, sense, wl_mid)
    if abs(before) >= threshold:
        raise BenchError(f"read column {column} stores {stored}: {names[0]} - {names[1]} is already "
                         f"{before * 1e3:.1f} mV at the WL's 50% point, {threshold_mv:g} mV or more")
    wrong = _crossing(time, -sense, threshold, wl_mid)
    if wrong is not None:
        raise BenchError(f"read column {column} stores {stored}: {names[1]} rises {threshold_mv:g} mV above "
                         f"{names[0]} at {wrong * 1e9:.4f} ns, against the stored value")

    right = _crossing(time, sense, threshold, wl_mid)
    reached = right is not None
    split_ns = (right - wl_mid) * 1e9 if reached else stop_ns - wl_mid_ns
    return Split(column, stored, split_ns, reached, high[-1] * 1e3, low[-1] * 1e3)


@dataclass(frozen=True)
class Precharge:
    column: int
    side: str  # the bitline that the read leaves low
    start_mv: float  # at the start of the run
    settle_ns: float  # from the precharge's 50% point to within SETTLED_MV of VSS; None if never
    at_wl_mv: float  # at the WL's 50% point


def settle(time, values, start_ns, threshold_mv):
    """The interpolated first time after start_ns (ns) where values fall to threshold_mv, or None."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise BenchError("the precharge vectors do not share one time scale")
    start, threshold = start_ns * 1e-9, threshold_mv * 1e-3
    after = np.nonzero((values <= threshold) & (time >= start))[0]
    if not after.size:
        return None
    index = after[0]
    if index == 0 or values[index - 1] <= threshold:
        return 0.0  # already within the threshold when the precharge turns on
    before = index - 1
    moment = time[before] + (values[before] - threshold) * (time[index] - time[before]) / (values[before] - values[index])
    return max(0.0, (moment - start) * 1e9)


def precharges(folder, reads, on_ns, wl_mid_ns, threshold_mv, tag=""):
    """How the low side of each read column came down during the precharge phase."""
    found = []
    for column, stored in reads:
        time, vectors = measure.table(Path(folder) / f"read{tag}_column{column}.dat", ["bl", "blb"])
        side = "blb" if stored else "bl"
        values = vectors[side]
        found.append(Precharge(column, side.upper() + str(column), values[0] * 1e3,
                               settle(time, values, on_ns, threshold_mv), _at(time, values, wl_mid_ns * 1e-9) * 1e3))
    return found


def precharge_notes(found, threshold_mv, precharge_ns):
    lines = []
    for each in found:
        when = (f"is within {threshold_mv:g} mV of VSS {each.settle_ns:.3f} ns after the precharge turns on"
                if each.settle_ns is not None else f"never comes within {threshold_mv:g} mV of VSS")
        lines.append(f"precharge column {each.column}: {each.side} starts at {each.start_mv:.1f} mV, {when} "
                     f"(phase {precharge_ns:g} ns), and is at {each.at_wl_mv:.2f} mV at the WL's 50% point")
    return lines


def reads(rows, cols):
    """(column, stored value) of the two columns read, row 0 of the first and the last."""
    return [(column, int(stored(rows, cols, 0, column))) for column in (0, cols - 1)]


def columns(folder, reads, wl_mid_ns, stop_ns, tag=""):
    """The split of each (column, stored) read, from the bitline vectors that the deck wrote."""
    found = []
    for column, stored in reads:
        path = Path(folder) / f"read{tag}_column{column}.dat"
        time, vectors = measure.table(path, ["bl", "blb"])
        found.append(split(time, vectors["bl"], vectors["blb"], stored, wl_mid_ns, stop_ns, column))
    return found


def slower(splits):
    """The column that splits last, the first of equal ones."""
    if not splits:
        raise BenchError("no column was read")
    return max(splits, key=lambda each: each.split_ns)


def notes(splits):
    lines = []
    for each in splits:
        side = "BL" if each.stored else "BLB"
        when = f"splits {each.split_ns:.4f} ns after the WL's 50% point" if each.reached else \
            f"has no {READ['split_mv']} mV split within the run, so the whole window of {each.split_ns:g} ns is printed"
        lines.append(f"read column {each.column} stores {each.stored}: {when}; at the end the {side} side is "
                     f"{each.high_mv:.1f} mV and the other {each.low_mv:.1f} mV")
    last = slower(splits)
    lines.append(f"read: column {last.column} is the slower, {last.split_ns:.4f} ns")
    return lines

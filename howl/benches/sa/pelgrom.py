"""Compare the sense amplifier's offset spread from a signoff run with Pelgrom hand figures.

    python -m howl.benches.sa.pelgrom build/signoff/sa_sky130/spec/values.csv [--netlist NETLIST] [--out DIR]
"""
import argparse
import csv
import io
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ... import kits
from ...cells import sa
from ..runner import BenchError, Condition, number
from . import offset
from .offset import against_hand, pelgrom_3sigma

ROW = "sa_offset"
WHERE = re.compile(r"^(?P<corner>\w+) vdd=(?P<vdd>[0-9.]+), 3sigma of (?P<samples>\d+) samples$")
NETLIST = "build/signoff/sa_sky130/netlists/howl_sa_latch.spice"

# PAIRS
# One side of each matched pair, found in the extracted netlist by its gate net and the nets of its
# drain and source, with the sizing role and the device kind that set its Pelgrom sigma.
PAIRS = (
    ("input", "p", "INP", frozenset({"p", "t"})),
    ("cross_p", "p", "y", frozenset({"x", "p"})),
    ("cross_n", "n", "y", frozenset({"x", "VSS"})),
    ("reset", "n", "clkb", frozenset({"p", "VSS"})),
    ("reset", "n", "clkb", frozenset({"x", "VSS"})),
)
SHIFT_MV = 10.0
# The gain runs search to 400 mV / 2**12 = 0.098 mV, a hundredth of the shift, so that the smaller
# gains (under 0.1) are not lost in the row's 1.56 mV search step.
GAIN_STEPS = 12
BAND = 1.4  # the measured 3 sigma must be within this factor of the figure with every pair


def measured_3sigma(text):
    """3 sigma of the sa_offset row at each supply (mV), by supply, from signoff's values.csv, which
    holds mean - 3 sigma and mean + 3 sigma for each."""
    try:
        rows = list(csv.DictReader(io.StringIO(text)))
    except csv.Error as error:
        raise BenchError(f"values.csv does not read: {error}") from None
    if not rows or not {"row", "where", "value", "unit"} <= set(rows[0]):
        raise BenchError("values.csv has no row, where, value and unit columns")
    ends = {}
    for row in rows:
        if row["row"] != ROW:
            continue
        match = WHERE.match(row["where"] or "")
        if not match or row["unit"] != "mV":
            raise BenchError(f"a {ROW} line does not read as a 3 sigma figure in mV: {row}")
        ends.setdefault(float(match["vdd"]), []).append(number(row["value"], f"{ROW} value"))
    if not ends:
        raise BenchError(f"values.csv holds no {ROW} figure")
    found = {}
    for vdd, values in sorted(ends.items()):
        if len(values) != 2:
            raise BenchError(f"{ROW} at {vdd:g} V has {len(values)} values, not mean - 3 sigma and mean + 3 sigma")
        low, high = sorted(values)
        found[vdd] = (high - low) / 2
    return found


# EVERY PAIR

def shifted(text, gate, terminals, millivolts):
    """The netlist with a source of millivolts in series with the gate of every device on gate whose
    drain and source are terminals."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if line[:1] in "Xx" and len(words) > 5 and words[2] == gate and frozenset((words[1], words[3])) == terminals:
            words[2] = "shifted_gate"
            line = " ".join(words)
            count += 1
        if line.lower().startswith(".ends"):
            lines.append(f"Vshift shifted_gate {gate} {millivolts / 1000:g}")
        lines.append(line)
    if not count:
        raise BenchError(f"no device with gate {gate} between {' and '.join(sorted(terminals))} in the netlist")
    return "\n".join(lines) + "\n"


def sensitivities(netlist, folder, supplies, kit):
    """How far the offset moves (mV) for each mV of threshold shift on one side of each pair, at tt
    without mismatch, by supply: {vdd: [gain of each entry of PAIRS]}."""
    netlist, folder = Path(netlist), Path(folder)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: {error}") from None
    decks = {"base": text} | {f"pair{index}": shifted(text, gate, terminals, SHIFT_MV)
                               for index, (_, _, gate, terminals) in enumerate(PAIRS)}

    def one(point):
        name, vdd = point
        run_folder = folder / f"{name}_{vdd:g}v".replace(".", "p")
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "netlist.spice").write_text(decks[name])
        result = offset.run(run_folder, kit, "tt", [Condition(vdd, 27.0)], run_folder / "netlist.spice", (0.0,),
                            full_steps=GAIN_STEPS)[0]
        if result.offsets[0].failed:
            raise BenchError(f"the offset could not be measured for {name} at {vdd:g} V ({run_folder})")
        return point, result.offsets[0].offset_mv

    points = [(name, vdd) for vdd in supplies for name in decks]
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        found = dict(pool.map(one, points))
    return {vdd: [(found[f"pair{index}", vdd] - found["base", vdd]) / SHIFT_MV for index in range(len(PAIRS))]
            for vdd in supplies}


def every_pair_3sigma(gains, kit, sizes=None):
    """3 sigma of the offset (mV) from each pair's Pelgrom sigma, weighted by its gain."""
    sizes = sizes or sa.load(kit)
    if len(gains) != len(PAIRS):
        raise BenchError(f"{len(gains)} gains for {len(PAIRS)} pairs")
    total = 0.0
    for gain, (role, kind, _, _) in zip(gains, PAIRS):
        if isinstance(gain, bool) or not isinstance(gain, (int, float)) or not math.isfinite(gain):
            raise BenchError(f"the gain of {role} is not a number: {gain!r}")
        part = sizes[role]
        sigma = math.sqrt(2) * offset.pelgrom_coefficient(kit, kind=kind) / math.sqrt(
            part.fingers * part.size.w * part.size.l)
        total += (gain * sigma) ** 2
    return 3 * math.sqrt(total)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m howl.benches.sa.pelgrom")
    parser.add_argument("values", help="signoff's spec/values.csv of sa_sky130")
    parser.add_argument("--netlist", default=NETLIST, help="the extracted netlist that signoff simulated")
    parser.add_argument("--out", default="build/work/pelgrom", help="run folder of the sensitivity runs")
    args = parser.parse_args(argv)
    path = Path(args.values)
    try:
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"{path}: {error}") from None
        measured = measured_3sigma(text)
        kit = kits.get("sky130")
        hand = pelgrom_3sigma(kit)
        gains = sensitivities(args.netlist, args.out, list(measured), kit)
        failures = []
        for vdd, three_sigma in measured.items():
            every = every_pair_3sigma(gains[vdd], kit)
            print(f"{ROW} at {vdd:g} V: measured 3 sigma {three_sigma:.4g} mV; input pair alone {hand:.4g} mV; "
                  f"every pair {every:.4g} mV (gains {', '.join(f'{gain:.3g}' for gain in gains[vdd])})")
            for figure, factor, what in ((hand, offset.FACTOR, "input pair"), (every, BAND, "every pair")):
                try:
                    ratio = against_hand(three_sigma, figure, factor)
                    print(f"  over the {what} figure: {ratio:.3g}, within a factor of {factor:g}")
                except BenchError as error:
                    failures.append(f"{vdd:g} V, {what}: {error}")
        if failures:
            raise BenchError("; ".join(failures))
    except BenchError as error:
        print(f"pelgrom: {path}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Compare the sense amplifier's offset spread from a signoff run with the Pelgrom hand figure.

    python -m howl.benches.pelgrom build/signoff/sa_sky130/spec/values.csv
"""
import csv
import io
import math
import re
import sys
from pathlib import Path

from . import BenchError
from .offset import against_hand, pelgrom_3sigma

ROW = "sa_offset"
WHERE = re.compile(r"^(?P<corner>\w+) vdd=(?P<vdd>[0-9.]+), 3sigma of (?P<samples>\d+) samples$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} {text!r} is not finite")
    return value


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
        ends.setdefault(float(match["vdd"]), []).append(_number(row["value"], f"{ROW} value"))
    if not ends:
        raise BenchError(f"values.csv holds no {ROW} figure")
    found = {}
    for vdd, values in sorted(ends.items()):
        if len(values) != 2:
            raise BenchError(f"{ROW} at {vdd:g} V has {len(values)} values, not mean - 3 sigma and mean + 3 sigma")
        low, high = sorted(values)
        found[vdd] = (high - low) / 2
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m howl.benches.pelgrom VALUES.csv", file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"{path}: {error}") from None
        hand = pelgrom_3sigma("sky130")
        failures = []
        for vdd, measured in measured_3sigma(text).items():
            try:
                ratio = against_hand(measured, hand)
                print(f"{ROW} at {vdd:g} V: measured 3 sigma {measured:.4g} mV, Pelgrom hand figure {hand:.4g} mV, "
                      f"ratio {ratio:.3g}")
            except BenchError as error:
                failures.append(f"{vdd:g} V: {error}")
        if failures:
            raise BenchError("; ".join(failures))
    except BenchError as error:
        print(f"pelgrom: {path}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

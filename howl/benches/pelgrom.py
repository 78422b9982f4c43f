"""Compare the sense amplifier's offset spread in a signoff report with the Pelgrom hand figure.

    python -m howl.benches.pelgrom build/signoff/sa_sky130/report.json
"""
import json
import math
import re
import sys
from pathlib import Path

from . import BenchError
from .offset import against_hand, pelgrom_3sigma

ROW = "sa_offset"
# The report keeps only the worst value and the least and greatest of mean - 3 sigma and mean + 3
# sigma over every supply, so half that spread is taken. It is at least the 3 sigma of either supply.
TEXT = re.compile(r"^(?P<worst>\S+) mV \([^)]*\) at (?P<where>.+?), 3sigma of (?P<samples>\d+) samples"
                  r"; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>\S+)(?:, \d+ outside)?$")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} {text!r} is not finite")
    return value


def measured_3sigma(report):
    """Half the spread of the sa_offset row's mean +- 3 sigma values (mV), and its item text."""
    try:
        items = report["checks"]["spec"]["items"]
        worst = report["figures"][f"spec.{ROW}"]
    except (KeyError, TypeError):
        raise BenchError(f"the report holds no spec figure {ROW}") from None
    rows = [item for item in items if isinstance(item, dict) and item.get("name") == ROW]
    if len(rows) != 1:
        raise BenchError(f"the report holds {len(rows)} spec items named {ROW}, not one")
    text = str(rows[0].get("text", ""))
    match = TEXT.match(text)
    if not match:
        raise BenchError(f"the {ROW} item does not read as a 3 sigma row: {text!r}")
    least = _number(match["least"], f"{ROW} least value")
    greatest = _number(match["greatest"], f"{ROW} greatest value")
    count = int(match["count"])
    if count < 2 or count % 2 or least > greatest:
        raise BenchError(f"the {ROW} item does not read as mean - 3 sigma and mean + 3 sigma pairs: {text!r}")
    if isinstance(worst, bool) or not isinstance(worst, (int, float)) or \
            not any(math.isclose(worst, value, rel_tol=1e-4, abs_tol=1e-3) for value in (least, greatest)):
        raise BenchError(f"the {ROW} figure {worst!r} is neither end of its item: {text!r}")
    return (greatest - least) / 2, text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m howl.benches.pelgrom REPORT.json", file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        try:
            report = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise BenchError(f"{path}: {error}") from None
        measured, text = measured_3sigma(report)
        hand = pelgrom_3sigma("sky130")
        ratio = against_hand(measured, hand)
    except BenchError as error:
        print(f"pelgrom: {path}: {error}", file=sys.stderr)
        return 1
    print(f"{ROW}: {text}")
    print(f"measured 3 sigma {measured:.4g} mV, Pelgrom hand figure {hand:.4g} mV, ratio {ratio:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import math
import re

from .runner import BenchError

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+?)(f|p)?\s*$", re.I)
UNITS = {"f": 1e-15, "p": 1e-12, None: 1.0}


def couplings(text):
    """Capacitance in fF between each pair of nets (names in lower case), summed over the C lines."""
    found = {}
    for line in text.splitlines():
        if line[:1] not in ("C", "c"):
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise BenchError(f"unreadable capacitor line: {line.strip()!r}")
        first, second, value, unit = match.groups()
        try:
            farads = float(value) * UNITS[unit and unit.lower()]
        except ValueError:
            raise BenchError(f"capacitor value {value!r} is not a number: {line.strip()!r}") from None

        # Refuse nan and inf, which float() takes and which would pass any limit check.
        if not math.isfinite(farads):
            raise BenchError(f"capacitor value {value!r} is not finite: {line.strip()!r}")

        key = frozenset((first.lower(), second.lower()))
        found[key] = found.get(key, 0.0) + farads * 1e15
    if not found:
        raise BenchError("the netlist holds no capacitor")
    return found

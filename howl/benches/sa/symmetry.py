"""Mirror check of the sense amplifier's extracted wiring: every coupling of one half must equal its
mirror's, with the halves' nets exchanged.

    python -m howl.benches.sa.symmetry build/signoff/sa_sky130/netlists/howl_sa_latch.spice
"""
import sys
from pathlib import Path

from ..capacitors import couplings
from ..runner import BenchError

PARTNERS = (("x", "y"), ("p", "q"), ("inp", "inn"), ("xb", "yb"), ("outn", "outp"))
TOLERANCE_FF = 0.05  # or TOLERANCE times the larger of the two, whichever is more
TOLERANCE = 0.05


def mirror(net):
    for first, second in PARTNERS:
        if net == first:
            return second
        if net == second:
            return first
    return net


def unmatched(found):
    """(pair, fF, mirror pair, fF) of every coupling that differs from its mirror's by more than the
    tolerance, each pair once."""
    listed, seen = [], set()
    for key, value in sorted(found.items(), key=lambda item: sorted(item[0])):
        other = frozenset(mirror(net) for net in key)
        if other == key or key in seen:
            continue
        seen |= {key, other}
        mate = found.get(other, 0.0)
        if abs(value - mate) > max(TOLERANCE_FF, TOLERANCE * max(value, mate)):
            listed.append((key, value, other, mate))
    return listed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m howl.benches.sa.symmetry NETLIST", file=sys.stderr)
        return 2
    path = Path(argv[0])
    try:
        try:
            text = path.read_text()
        except OSError as error:
            raise BenchError(f"{path}: {error}") from None
        found = couplings(text)
        nets = {net for key in found for net in key}
        missing = [net for pair in PARTNERS for net in pair if net not in nets]
        if missing:
            raise BenchError(f"no coupling of {', '.join(missing)} in the netlist")
        for first, second in PARTNERS:
            total = lambda net: sum(value for key, value in found.items() if net in key)
            print(f"{first} {total(first):.3f} fF, {second} {total(second):.3f} fF")
        bad = unmatched(found)
        for key, value, other, mate in bad:
            print(f"{'-'.join(sorted(key))} {value:.3f} fF against {'-'.join(sorted(other))} {mate:.3f} fF",
                  file=sys.stderr)
        if bad:
            raise BenchError(f"{len(bad)} couplings differ from their mirrors")
    except BenchError as error:
        print(f"symmetry: {path}: {error}", file=sys.stderr)
        return 1
    print(f"every coupling equals its mirror's within {TOLERANCE_FF:g} fF or {TOLERANCE:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

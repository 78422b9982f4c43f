"""An extracted array cut down to the cells that a bench needs, with every bitline it reads whole.

The extracted array is flat: a cell's own nets are x<instance>_<node> (xr3c7_a), and the ports are
BL<c>, BLB<c>, WL<r>, VDD and VSS. A device stays when every cell net and bitline it touches is kept.
A capacitor between a kept net and a dropped one is tied to ground on the dropped side, since the
dropped nets are precharged bitlines or cell nodes held at a rail, so the kept net keeps its load.
"""
import re

from ..runner import BenchError, logical

CELL_NET = re.compile(r"^xr(\d+)c(\d+)_\w+$", re.I)
BITLINE = re.compile(r"^BLB?(\d+)$", re.I)
WORDLINE = re.compile(r"^WL(\d+)$", re.I)
SUPPLIES = {"vdd", "vss", "0"}


def _kept(net, cells, bitlines):
    """True, False, or None for a supply or a wordline, which every kept device may use."""
    if net.lower() in SUPPLIES or WORDLINE.match(net):
        return None
    if match := CELL_NET.match(net):
        return (int(match.group(1)), int(match.group(2))) in cells
    if match := BITLINE.match(net):
        return int(match.group(1)) in bitlines
    raise BenchError(f"net {net!r} is neither a cell's, a bitline, a wordline nor a supply")


def trim(text, subckt, cells, bitlines):
    """The subcircuit of the netlist text with only the given cells (row, column) and bitlines (column)."""
    lines = logical(text.splitlines())
    start = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")
             and line.split()[1].lower() == subckt.lower()]
    if len(start) != 1:
        raise BenchError(f"the netlist holds {len(start)} subcircuits named {subckt}, expected 1")
    end = next((index for index in range(start[0] + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"subcircuit {subckt} has no .ends")

    body, devices, capacitors = [], 0, 0
    for line in lines[start[0] + 1:end]:
        words = line.split()
        kind = words[0][0].upper()
        if kind in "XM":
            nets = words[1:5]
            if all(_kept(net, cells, bitlines) is not False for net in nets):
                body.append(line)
                devices += 1
        elif kind == "C":
            ends = [_kept(net, cells, bitlines) for net in words[1:3]]
            if all(end is False for end in ends):
                continue
            for position, kept in zip((1, 2), ends):
                if kept is False:
                    words[position] = "0"
            if words[1] != words[2]:
                body.append(" ".join(words))
                capacitors += 1
        else:
            raise BenchError(f"unexpected element in {subckt}: {line!r}")
    if not devices:
        raise BenchError(f"no device of {subckt} is kept")
    # the netlist's other subcircuits (the cells of a schematic array) stay as they are
    return "\n".join([*lines[:start[0]], lines[start[0]], *body, lines[end], *lines[end + 1:]]) + "\n", devices, capacitors

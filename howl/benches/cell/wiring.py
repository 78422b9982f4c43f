import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..capacitors import couplings
from ..runner import BenchError

NODES = ("a", "b", "c", "d")
TARGET_FF = 0.95  # strike target of the SG13G2 schematic study, with each node's wiring lumped to ground
GROUND = ("vnb", "vsubs", "0")  # the substrate, as different extractions name it
DIGITS = 3


@dataclass
class Load:
    nets: dict = field(default_factory=dict)  # fF to each other net
    grounds: dict = field(default_factory=dict)  # fF to each substrate name found

    @property
    def ground(self):
        return sum(self.grounds.values())

    @property
    def total(self):
        return sum(self.nets.values()) + self.ground


def loads(found, nodes):
    """Load of each node, keyed by node, from the pair capacitances that couplings() returns."""
    missing = [node for node in nodes if not any(node in key for key in found)]
    if missing:
        raise BenchError(f"no capacitor touches {', '.join(missing)}")
    result = {}
    for node in nodes:
        load = Load()
        for key, value in found.items():
            if node not in key:
                continue
            if len(key) == 1:
                raise BenchError(f"a capacitor runs from {node} to itself")
            (other,) = key - {node}
            (load.grounds if other in GROUND else load.nets)[other] = value
        result[node] = load
    return result


def over(load, target_ff):
    # Judge the total as printed, so that a node shown at the target is never marked and float
    # noise from the unit conversion cannot mark one.
    return round(load.total, DIGITS) > target_ff


def table(result, target_ff):
    nodes = list(result)
    others = sorted({net for load in result.values() for net in load.nets} - set(nodes))
    columns = [net.upper() for net in nodes + others] + ["ground", "total"]
    cells = {}
    for node, load in result.items():
        values = [load.nets.get(net) for net in nodes + others]
        values += [load.ground if load.grounds else None, load.total]
        cells[node] = ["-" if value is None else f"{value:.{DIGITS}f}" for value in values]
    width = max(len(text) for text in columns + [text for row in cells.values() for text in row]) + 2
    label = max(len(node) for node in nodes + ["node"])

    lines = ["node".ljust(label) + "".join(name.rjust(width) for name in columns)]
    for node, row in cells.items():
        mark = "  over" if over(result[node], target_ff) else ""
        lines.append(node.upper().ljust(label) + "".join(text.rjust(width) for text in row) + mark)
    return "\n".join(lines)


# COMMAND LINE
def node_names(text):
    names = [name.strip().lower() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"empty node name in {text!r}")
    if len(set(names)) != len(names):
        raise argparse.ArgumentTypeError(f"a node is named twice in {text!r}")
    if set(names) & set(GROUND):
        raise argparse.ArgumentTypeError(f"{', '.join(sorted(set(names) & set(GROUND)))} is the substrate")
    return names


def target(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive capacitance")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m howl.benches.cell.wiring",
                                     description="Extracted wiring capacitance of the storage nodes.")
    parser.add_argument("netlist", type=Path, help="extracted netlist, as signoff writes it")
    parser.add_argument("--nodes", type=node_names, default=list(NODES),
                        help="storage nodes as the netlist names them (default a,b,c,d)")
    parser.add_argument("--target-ff", type=target, default=TARGET_FF,
                        help="total above which a node is marked (default %(default)s fF)")
    options = parser.parse_args(argv)

    try:
        try:
            text = options.netlist.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise BenchError(str(error)) from None
        result = loads(couplings(text), options.nodes)
    except BenchError as error:
        print(f"wiring: {options.netlist}: {error}", file=sys.stderr)
        return 1

    # REPORT
    grounds = sorted({name for load in result.values() for name in load.grounds})
    print(f"wiring capacitance (fF) of {options.netlist}, ground is {', '.join(grounds).upper() or 'not reached'}")
    print(table(result, options.target_ff))
    marked = [node.upper() for node, load in result.items() if over(load, options.target_ff)]
    if marked:
        print(f"{len(marked)} of {len(result)} nodes over {options.target_ff:g} fF: {', '.join(marked)} "
              "(strike_1to0 in signoff judges the cell)")
    else:
        print(f"every node within {options.target_ff:g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

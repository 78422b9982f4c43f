"""Cell netlists with the gates of the core devices brought out as ports."""
from dataclasses import dataclass

from ... import cells
from ..runner import BenchError, logical

STORAGE = ("A", "B", "C", "D")


@dataclass(frozen=True)
class State:
    name: str
    high: tuple
    low: tuple  # each paired with a high node: the state holds while every high node is above its partner


@dataclass(frozen=True)
class Core:
    """A storage cell as the split benches see it."""
    devices: tuple  # (device, drain, gate, source), as in cells.Q10P
    storage: tuple
    states: tuple
    halves: tuple  # (nodes whose gates one source drives, node read), one for each butterfly curve
    forced: str  # node that the N-curve drives
    read: dict  # levels of WL, BL and BLB, "0" or "vdd"
    hold: dict

    @property
    def gated(self):
        return tuple(row for row in self.devices if row[2] in self.storage)

    def port(self, device):
        return f"G_{device}"


Q10P = Core(
    devices=cells.Q10P,
    storage=STORAGE,
    states=(State("one", ("A", "D"), ("B", "C")), State("zero", ("B", "C"), ("A", "D"))),
    halves=((("B", "C"), "A"), (("A", "D"), "B")),
    forced="A",
    read={"wl": "0", "bl": "0", "blb": "0"},
    hold={"wl": "vdd", "bl": "0", "blb": "0"},
)


def split_name(cell):
    return f"{cell}_gates"


def split(text, cell, kit, core=Q10P):
    """The subcircuit `cell` of a netlist, renamed and with each gated device's gate on its own port.

    Devices are recognised by type, gate and channel nets, because an extracted netlist numbers
    them afresh and may swap drain and source. Every finger of a device goes to the same port.
    """
    models = {kit.nmos.model.lower(): "N", kit.pmos.model.lower(): "P"}
    roles = {(device[1], gate, frozenset((drain, source))): device
             for device, drain, gate, source in core.gated}

    lines = logical(text.splitlines())
    header = [index for index, line in enumerate(lines)
              if line.lower().startswith(".subckt ") and line.split()[1].lower() == cell.lower()]
    if len(header) != 1:
        raise BenchError(f"the netlist holds {len(header)} subcircuits named {cell}, expected 1")
    start = header[0]
    ends = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if ends is None:
        raise BenchError(f"subcircuit {cell} has no .ends")

    ports = lines[start].split()[2:]
    upper = {port.upper() for port in ports}
    clash = [node for node in core.storage if node in upper]
    if clash:
        raise BenchError(f"subcircuit {cell} already has ports {clash}")

    body, found = [], {}
    for line in lines[start + 1:ends]:
        tokens = line.split()
        kind = models.get(tokens[5].lower()) if tokens[0][0] in "XxMm" and len(tokens) > 5 else None
        if kind is None:
            if tokens[0][0] in "XxMm" and any(token.upper() in core.storage for token in tokens[1:5]):
                raise BenchError(f"a device on a storage node has a model that is not the kit's: {line!r}")
            body.append(line)
            continue
        drain, gate, source = (token.upper() for token in tokens[1:4])
        if gate not in core.storage:
            body.append(line)
            continue
        device = roles.get((kind, gate, frozenset((drain, source))))
        if device is None:
            raise BenchError(f"no device of the cell's table matches {line!r}")
        found[device] = found.get(device, 0) + 1
        tokens[2] = core.port(device)
        body.append(" ".join(tokens))

    absent = [device for device, *_ in core.gated if device not in found]
    if absent:
        raise BenchError(f"the netlist of {cell} has no device for {', '.join(absent)}")

    gates = [core.port(device) for device, *_ in core.gated]
    subckt = [f".subckt {split_name(cell)} {' '.join(ports + list(core.storage) + gates)}", *body,
              f".ends {split_name(cell)}"]
    rest = lines[:start] + lines[ends + 1:]
    return "\n".join(rest + subckt) + "\n", found

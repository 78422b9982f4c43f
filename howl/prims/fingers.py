"""Rows of MOS fingers on one diffusion strip: the device description that layout and schematic share."""
from dataclasses import dataclass, field, replace


class FingerError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    w: float  # of each finger
    l: float
    fingers: int = 2


@dataclass(frozen=True)
class Gate:
    device: str
    net: str
    w: float
    l: float
    dummy: bool = False


@dataclass(frozen=True)
class Island:
    """One diffusion: columns[i] and columns[i + 1] are the terminals of gates[i]."""
    columns: tuple
    gates: tuple

    def __post_init__(self):
        if len(self.columns) != len(self.gates) + 1 or not self.gates:
            raise FingerError(f"an island needs one column more than its gates, not {len(self.columns)} and {len(self.gates)}")


@dataclass(frozen=True)
class Finger:
    instance: str
    device: str
    drain: str
    gate: str
    source: str
    w: float
    l: float
    dummy: bool


@dataclass
class Row:
    name: str
    kind: str  # "n" or "p"
    islands: list = field(default_factory=list)

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise FingerError(f"row {self.name}: kind must be n or p, not {self.kind!r}")

    @property
    def gates(self):
        return [gate for island in self.islands for gate in island.gates]

    def fingers(self, drains=None):
        """Every finger left to right, each its own instance. drains maps a device to its drain net, so
        that a finger's terminals are named the device's way round; a dummy's terminals are equal."""
        drains = drains or {}
        counts, found = {}, []
        for island in self.islands:
            for index, gate in enumerate(island.gates):
                left, right = island.columns[index], island.columns[index + 1]
                drain = drains.get(gate.device, left)
                if drain not in (left, right):
                    raise FingerError(f"row {self.name}: a finger of {gate.device} lies between {left} and {right}, "
                                      f"neither of which is its drain {drain}")
                source = right if drain == left else left
                counts[gate.device] = counts.get(gate.device, 0) + 1
                found.append([gate.device, counts[gate.device], drain, gate.net, source, gate.w, gate.l, gate.dummy])
        return [Finger(device if counts[device] == 1 else f"{device}_{number}", device, drain, net, source, w, l, dummy)
                for device, number, drain, net, source, w, l, dummy in found]


def strip(device, fingers=None, reverse=False):
    """One device as an island of fingers that alternate source and drain, a source at the left end
    (at the right end where reversed)."""
    fingers = fingers or device.fingers
    columns = [device.source if index % 2 == 0 else device.drain for index in range(fingers + 1)]
    if reverse:
        columns.reverse()
    gates = [Gate(device.name, device.gate, device.w, device.l)] * fingers
    return Island(tuple(columns), tuple(gates))


def join(islands):
    """Islands side by side, merged where the touching columns are one net."""
    joined = [islands[0]]
    for island in islands[1:]:
        last = joined[-1]
        if last.columns[-1] == island.columns[0]:
            joined[-1] = Island(last.columns + island.columns[1:], last.gates + island.gates)
        else:
            joined.append(island)
    return joined


def dummies(islands, net, name, apart=False):
    """A dummy finger at each end of the row, its outer column on the net of the column it shares.
    With apart, each dummy stands on a diffusion of its own with both sides on net, so that the end
    columns keep only the pair's own devices."""
    first, last = islands[0], islands[-1]
    left = Gate(name, net, first.gates[0].w, first.gates[0].l, dummy=True)
    right = Gate(name, net, last.gates[-1].w, last.gates[-1].l, dummy=True)
    if apart:
        return [Island((net, net), (left,))] + list(islands) + [Island((net, net), (right,))]
    islands = list(islands)
    islands[0] = Island((first.columns[0],) + first.columns, (left,) + first.gates)
    last = islands[-1]
    islands[-1] = Island(last.columns + (last.columns[-1],), last.gates + (right,))
    return islands


def pair(kind, a, b, pattern="ABBA", dummy_net=None, name="pair", apart=False):
    """A matched pair: groups of two fingers (source, drain, source) in the order of pattern, so that
    each device has as many fingers pointing left as right, and a dummy at both ends (on its own
    diffusion with apart)."""
    if set(pattern) != {"A", "B"}:
        raise FingerError(f"pair {name}: the pattern must hold both A and B, not {pattern!r}")
    for letter, device in (("A", a), ("B", b)):
        groups = pattern.count(letter)
        if device.fingers != 2 * groups:
            raise FingerError(f"pair {name}: {device.name} has {device.fingers} fingers, and the pattern {pattern} "
                              f"gives it {groups} groups of two")
    islands = join([strip({"A": a, "B": b}[letter], 2) for letter in pattern])
    dummy_net = dummy_net or ("VDD" if kind == "p" else "VSS")
    return Row(name, kind, dummies(islands, dummy_net, f"{name.upper()}_DUMMY", apart))


def cross_quad(kind, a, b, dummy_net=None, name="quad", apart=False):
    """A common-centroid pair in two rows, A beside B over B beside A, each device with half its
    fingers in each row. Each row is the mirror of itself with A and B exchanged."""
    for device in (a, b):
        if device.fingers % 4:
            raise FingerError(f"cross quad {name}: {device.name} needs a multiple of 4 fingers, not {device.fingers}")
    groups = a.fingers // 4
    half_a, half_b = replace(a, fingers=a.fingers // 2), replace(b, fingers=b.fingers // 2)
    return [pair(kind, half_a, half_b, "A" * groups + "B" * groups, dummy_net, f"{name}_a", apart),
            pair(kind, half_a, half_b, "B" * groups + "A" * groups, dummy_net, f"{name}_b", apart)]


def mirror(kind, reference, output, dummy_net=None, name="mirror"):
    """A current mirror: the diode-connected reference in the middle and the output's groups of two
    fingers split evenly on both sides, on one source, with a dummy at both ends."""
    if reference.drain != reference.gate:
        raise FingerError(f"mirror {name}: the reference {reference.name} is not diode-connected")
    if output.gate != reference.gate or output.source != reference.source:
        raise FingerError(f"mirror {name}: the output must share the reference's gate and source")
    for device in (reference, output):
        if device.fingers % 2:
            raise FingerError(f"mirror {name}: {device.name} needs an even number of fingers, not {device.fingers}")
    groups = output.fingers // 2
    pattern = "B" * (groups // 2) + "A" * (reference.fingers // 2) + "B" * (groups - groups // 2)
    islands = join([strip({"A": reference, "B": output}[letter], 2) for letter in pattern])
    dummy_net = dummy_net or ("VDD" if kind == "p" else "VSS")
    return Row(name, kind, dummies(islands, dummy_net, f"{name.upper()}_DUMMY"))

"""The latch sense amplifier: a StrongARM latch with a PMOS input pair, described as rows of fingers."""
from dataclasses import dataclass
from pathlib import Path

from ..prims.fingers import Device, Row, cross_quad, dummies, join, pair, strip
from ..sizing import SizingError, Size, _sized, kit_table

NAME = "howl_sa_latch"
PORTS = ("INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS")
SIZES = Path(__file__).parent.parent / "sizes" / "sa_latch.toml"
ABSOLUTE = ("input", "first_n", "first_p", "output_n", "output_p", "clock_n", "clock_p")
RELATIVE = ("tail", "cross_p", "cross_n", "reset")
KINDS = {"input": "p", "tail": "p", "cross_p": "p", "cross_n": "n", "reset": "n", "first_n": "n", "first_p": "p",
         "output_n": "n", "output_p": "p", "clock_n": "n", "clock_p": "p"}


@dataclass(frozen=True)
class Part:
    size: Size  # of one finger
    fingers: int

    @property
    def ratio(self):
        return self.fingers * self.size.ratio


@dataclass(frozen=True)
class SaSizing:
    kit: str
    parts: dict

    def __getitem__(self, role):
        return self.parts[role]

    def ratios(self):
        whole = self["input"].ratio
        return {role: self[role].ratio / whole for role in RELATIVE}

    def table(self):
        lines = [f"# {NAME} sizing for {self.kit}, written by howl.cells.sa", "",
                 "| role | fingers | W of each (um) | L (um) | W/L of all fingers | over one input device |",
                 "|---|---|---|---|---|---|"]
        whole = self["input"].ratio
        for role, part in self.parts.items():
            lines.append(f"| {role} | {part.fingers} | {part.size.w:.3f} | {part.size.l:.3f} | {part.ratio:.3f} | "
                         f"{part.ratio / whole:.3f} |")
        return "\n".join(lines) + "\n"


def _whole(value, key):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"sense amplifier: {key} fingers must be a whole number of at least 1, not {value!r}")
    return value


def _positive(table, key, role):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise SizingError(f"sense amplifier: {role}.{key} must be a positive number, not {value!r}")
    return float(value)


def from_table(kit, data):
    missing, unknown = set(KINDS) - set(data), set(data) - set(KINDS)
    if missing or unknown:
        raise SizingError(f"sense amplifier sizing for {kit.name}: missing {sorted(missing)}, unknown {sorted(unknown)}")
    parts = {}
    for role in ABSOLUTE:
        table = data[role]
        if not isinstance(table, dict) or set(table) != {"w", "l", "fingers"}:
            raise SizingError(f"sense amplifier: {role} takes w, l and fingers")
        size = _sized(kit, KINDS[role], _positive(table, "w", role), _positive(table, "l", role), role)
        parts[role] = Part(size, _whole(table["fingers"], role))
    whole = parts["input"].ratio
    for role in RELATIVE:
        table = data[role]
        if not isinstance(table, dict) or set(table) != {"ratio", "l", "fingers"}:
            raise SizingError(f"sense amplifier: {role} takes ratio, l and fingers")
        fingers, l = _whole(table["fingers"], role), _positive(table, "l", role)
        w = _positive(table, "ratio", role) * whole * l / fingers
        parts[role] = Part(_sized(kit, KINDS[role], w, l, role), fingers)
    return SaSizing(kit.name, {role: parts[role] for role in KINDS})


def load(kit, path=None):
    return from_table(kit, kit_table(path or SIZES, kit, "sense-amplifier sizing"))


def _device(sizes, role, name, drain, gate, source):
    part = sizes[role]
    return Device(name, drain, gate, source, part.size.w, part.size.l, part.fingers)


def devices(sizes):
    """Every device of the latch by name. The INP side is the left half: its input device charges P,
    which feeds X, and OUTN follows X. OUTP rises when INP is above INN."""
    d = lambda *args, **kwargs: _device(sizes, *args, **kwargs)
    found = [
        d("tail", "MPT", "T", "CLKB", "VDD"),
        d("input", "MPI1", "P", "INP", "T"), d("input", "MPI2", "Q", "INN", "T"),
        d("cross_p", "MPC1", "X", "Y", "P"), d("cross_p", "MPC2", "Y", "X", "Q"),
        d("cross_n", "MNC1", "X", "Y", "VSS"), d("cross_n", "MNC2", "Y", "X", "VSS"),
        d("reset", "MNR1", "P", "CLKB", "VSS"), d("reset", "MNR2", "X", "CLKB", "VSS"),
        d("reset", "MNR3", "Y", "CLKB", "VSS"), d("reset", "MNR4", "Q", "CLKB", "VSS"),
        d("first_p", "MPB1", "XB", "X", "VDD"), d("first_n", "MNB1", "XB", "X", "VSS"),
        d("first_p", "MPB2", "YB", "Y", "VDD"), d("first_n", "MNB2", "YB", "Y", "VSS"),
        d("output_p", "MPB3", "OUTN", "XB", "VDD"), d("output_n", "MNB3", "OUTN", "XB", "VSS"),
        d("output_p", "MPB4", "OUTP", "YB", "VDD"), d("output_n", "MNB4", "OUTP", "YB", "VSS"),
        d("clock_p", "MPK", "CLKB", "CLK", "VDD"), d("clock_n", "MNK", "CLKB", "CLK", "VSS"),
    ]
    return {device.name: device for device in found}


def rows(sizes):
    """The rows top to bottom: the PMOS block in the n-well, then the NMOS block."""
    dev = devices(sizes)

    def line(name, kind, names, dummy):
        # A name ending in "<" is drawn mirrored, so that the right half mirrors the left.
        islands = [strip(dev[device.rstrip("<")], reverse=device.endswith("<")) for device in names]
        return Row(name, kind, dummies(join(islands), dummy, f"{name.upper()}_DUMMY"))

    # The input pair is a cross quad (common centroid over two rows). Every other pair is AABB, so
    # that each row mirrors itself with the two halves exchanged and X and Y are wired alike. The
    # dummies of the input and cross-coupled PMOS rows stand on diffusions of their own: Magic
    # gives a dummy that shares an end column with its neighbour that column's area on one side of
    # the block only, and 0.2 um2 more junction on P than on Q moved the offset by 5 mV.
    input_a, input_b = cross_quad("p", dev["MPI1"], dev["MPI2"], "VDD", "input", apart=True)
    return [
        line("tail", "p", ("MPT",), "VDD"),
        input_a,
        input_b,
        pair("p", dev["MPC1"], dev["MPC2"], "AABB", "VDD", "cross_p", apart=True),
        line("buffer_p", "p", ("MPB3", "MPB1", "MPK", "MPB2<", "MPB4<"), "VDD"),
        line("reset", "n", ("MNR1", "MNR2", "MNR3", "MNR4"), "VSS"),
        pair("n", dev["MNC1"], dev["MNC2"], "AABB", "VSS", "cross_n"),
        line("buffer_n", "n", ("MNB3", "MNB1", "MNK", "MNB2<", "MNB4<"), "VSS"),
    ]


def netlist(kit, sizes=None):
    sizes = sizes or load(kit)
    drains = {name: device.drain for name, device in devices(sizes).items()}
    unit = kit.size_unit
    lines = [f"* {NAME}: StrongARM latch with a PMOS input pair, {kit.name}", "* Generated by howl.cells.sa", "",
             f".subckt {NAME} {' '.join(PORTS)}"]
    # A device that spans rows is numbered on through them.
    counts = {}
    for row in rows(sizes):
        model, body = (kit.pmos.model, "VDD") if row.kind == "p" else (kit.nmos.model, "VSS")
        for finger in row.fingers(drains):
            counts[finger.device] = counts.get(finger.device, 0) + 1
            total = sum(gate.device == finger.device for each in rows(sizes) for gate in each.gates)
            name = finger.device if total == 1 else f"{finger.device}_{counts[finger.device]}"
            lines.append(f"X{name} {finger.drain} {finger.gate} {finger.source} {body} {model} "
                         f"W={finger.w:.3f}{unit} L={finger.l:.3f}{unit}")
    lines += [f".ends {NAME}", ""]
    return "\n".join(lines)

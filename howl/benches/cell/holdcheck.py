from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ... import cells
from ..runner import LEVELS, BenchError, parse, simulate, spiceinit
from .decks import cell_netlist
from .runs import run

TOLERANCE = 0.15
STATES = (("one", ("A", "D"), ("B", "C")), ("zero", ("B", "C"), ("A", "D")))
PARTS = ("id", "igidl", "igisl", "ibd", "ibs")
SOURCES = ("vdd", "wl", "bl", "blb")
INTERNAL = tuple(sorted({node for _, drain, _, source in cells.Q10P for node in (drain, source)} - set(cells.PORTS)))


@dataclass(frozen=True)
class Leak:
    device: str
    drive: float  # gate overdrive toward on, in V
    nw: float


@dataclass(frozen=True)
class Comparison:
    state: str
    bench_nw: float
    hand_nw: float
    leaks: tuple
    delivered: dict  # current out of each source in the hand-sum run, in A

    @property
    def ratio(self):
        return self.bench_nw / self.hand_nw

    @property
    def agrees(self):
        return agrees(self.bench_nw, self.hand_nw)


def agrees(figure, reference, tolerance=TOLERANCE):
    return abs(figure - reference) <= tolerance * abs(reference)


def _nets(state):
    ports = {"BL": f"{state}_bl", "BLB": f"{state}_blb", "WL": f"{state}_wl", "VDD": f"{state}_vdd",
             "VSS": "0", "VPB": f"{state}_vdd", "VNB": "0"}
    return {node: f"x{state}.{node.lower()}" for node in INTERNAL} | ports


def _model(kit, device):
    return (kit.nmos if device.startswith("MN") else kit.pmos).model


def _probe(kit, state, device, part):
    # The path follows the sky130 wrapper, a subcircuit around one M device named after its model.
    return f"@m.x{state}.x{device.lower()}.m{_model(kit, device)}[{part}]"


def _deck(kit, corner, vdd, temp, netlist, cell, bitline, wordline, devices):
    levels = {"0": "0", "vdd": "{vdd}"}
    lines = [f"hand sum of off-device leakage in {cell}",
             kit.models(corner),
             f".include {Path(netlist).resolve()}",
             f".temp {temp:g}",
             f".param vdd={vdd:g}",
             ".options num_threads=1 gmin=1e-18 seed=1"]
    for state, high, low in STATES:
        lines += ["",
                  f"V{state}_vdd {state}_vdd 0 {{vdd}}",
                  f"V{state}_wl {state}_wl 0 {levels[wordline]}",
                  f"V{state}_bl {state}_bl 0 {levels[bitline]}",
                  f"V{state}_blb {state}_blb 0 {levels[bitline]}",
                  f"X{state} {state}_bl {state}_blb {state}_wl {state}_vdd 0 {state}_vdd 0 {cell}",
                  ".nodeset " + " ".join([f"v(x{state}.{node.lower()})={{vdd}}" for node in high] +
                                         [f"v(x{state}.{node.lower()})=0" for node in low])]
    lines += ["", ".control", "op"]
    names = []
    for state, _, _ in STATES:
        for node, net in _nets(state).items():
            if net != "0":
                names.append(f"{state}_v_{node.lower()}")
                lines.append(f"let {names[-1]} = v({net})")
        for source in SOURCES:
            names.append(f"{state}_i_{source}")
            lines.append(f"let {names[-1]} = -i(v{state}_{source})")
        for device, *_ in devices:
            for part in PARTS:
                names.append(f"{state}_{device.lower()}_{part}")
                lines.append(f"let {names[-1]} = {_probe(kit, state, device, part)}")
    lines += [f"print {name}" for name in names]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines), names


def _leak(device, terminals, parts, vdd):
    drain, gate, source, body = terminals
    if device.startswith("MN"):
        drive = gate - min(drain, source)
    else:
        drive = max(drain, source) - gate
    if drive > 0.9 * vdd:
        return None
    power = abs(parts["id"] * (drain - source))
    power += (abs(parts["igidl"]) + abs(parts["ibd"])) * abs(drain - body)
    power += (abs(parts["igisl"]) + abs(parts["ibs"])) * abs(source - body)
    return Leak(device, drive, power * 1e9)


def hand_sum(folder, kit, corner="tt", vdd=None, temp=27, netlist=None, variant="q10p",
             bitline="0", wordline="vdd"):
    """Off-device leakage power by state, from device probes in a separate operating point."""
    if bitline not in LEVELS or wordline not in LEVELS:
        raise BenchError(f"bitline and wordline levels must be one of {', '.join(LEVELS)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = netlist or cell_netlist(folder, kit, variant)
    vdd = vdd or kit.vdd_nominal
    devices = [(instance, drain, gate, source) for instance, _, drain, gate, source in cells.instances(kit, variant)]
    spiceinit(folder, kit)
    text, names = _deck(kit, corner, vdd, temp, netlist, cells.cell_name(variant), bitline, wordline, devices)
    path = folder / f"holdcheck_{corner}.sp"
    path.write_text(text)
    values = {name: numbers[0] for name, numbers in parse(simulate(path, folder), dict.fromkeys(names, 1)).items()}

    sums = {}
    for state, _, _ in STATES:
        voltage = {node: 0.0 if net == "0" else values[f"{state}_v_{node.lower()}"]
                   for node, net in _nets(state).items()}
        leaks = []
        for device, drain, gate, source in devices:
            body = "VNB" if device.startswith("MN") else "VPB"
            parts = {part: values[f"{state}_{device.lower()}_{part}"] for part in PARTS}
            leak = _leak(device, [voltage[node] for node in (drain, gate, source, body)], parts, vdd)
            if leak:
                leaks.append(leak)
        delivered = {source: values[f"{state}_i_{source}"] for source in SOURCES}
        sums[state] = {"nw": sum(leak.nw for leak in leaks), "leaks": tuple(leaks), "delivered": delivered}
    return sums


def check(folder, kit, corner="tt", vdd=None, temp=27, netlist=None, variant="q10p",
          bitline="0", wordline="vdd"):
    """Compare the hold bench with the hand sum, state by state."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = netlist or cell_netlist(folder, kit, variant)
    levels = {"bitline": bitline, "wordline": wordline}
    with ThreadPoolExecutor(2) as pool:
        bench = pool.submit(run, "hold", folder, kit, (corner,), vdd, temp, variant, netlist, **levels)
        hand = pool.submit(hand_sum, folder, kit, corner, vdd, temp, netlist, variant, **levels)
        figures, sums = bench.result()[corner], hand.result()
    return [Comparison(state, bench_nw, sums[state]["nw"], sums[state]["leaks"], sums[state]["delivered"])
            for (state, _, _), bench_nw in zip(STATES, figures["hold_nw"])]

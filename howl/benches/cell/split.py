"""Benches that drive the gates of the core devices apart from their nodes."""
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import measure
from ..runner import BenchError, Condition, render as render_template, simulate, spiceinit, standalone
from . import gates, plots
from .decks import FIGURES, FOLDER

STEP_V = 1e-3  # the series-noise figure's resolution
# The series-noise sweep first runs from 0 to VDD in steps of COARSE_V, then at STEP_V across the
# bracket where each state was lost: from the last coarse point that held to the coarse point after
# the first that lost. A state held at a coarse point held at every point below it, because the DC
# sweep follows the stored branch until that branch ends, so the bracketed sweep finds the same
# first loss as one sweep at STEP_V from 0. Where the bracket does not confirm the coarse sweep
# (its first point lost, or no loss inside it), the whole sweep runs at STEP_V.
COARSE_V = 1e-2
LEVEL = {"0": "0", "vdd": "{vdd}"}


@dataclass
class Instance:
    name: str
    levels: dict  # wl, bl, blb
    nets: list  # in the port order of the split subcircuit
    sources: list = field(default_factory=list)  # (element, positive net, negative net, gain)
    nodeset: list = field(default_factory=list)  # (net, "vdd" or "0")
    probe: str = ""  # node that a butterfly half reads

    def net(self, node):
        return f"{self.name}_{node.lower()}"


def _instance(core, name, bias, drive=None):
    """A split cell whose gates follow their nodes, or a net of `drive` where it names one."""
    drive = drive or {}
    instance = Instance(name, {key: LEVEL[value] for key, value in bias.items()}, [])
    ports = [f"{name}_bl", f"{name}_blb", f"{name}_wl", f"{name}_vdd", "0", f"{name}_vdd", "0"]
    nodes = [instance.net(node) for node in core.storage]
    gate_nets = [drive.get(device, instance.net(gate)) for device, _, gate, _ in core.gated]
    instance.nets = ports + nodes + gate_nets
    return instance


def _stored(instance, state):
    instance.nodeset = [(instance.net(node), "vdd") for node in state.high] + \
                       [(instance.net(node), "0") for node in state.low]


# DECKS

def rsnm_instances(core, removed=(), bias="read"):
    """One instance for each state, every gate fed through a source of its state's magnitude.

    A source lowers a gate whose node is high and raises one whose node is low, which pushes every
    core device toward the other state.
    """
    instances = []
    for state in core.states:
        drive = {device: f"{state.name}_g_{device.lower()}" for device, *_ in core.gated}
        instance = _instance(core, state.name, getattr(core, bias), drive)
        for device, _, gate, _ in core.gated:
            gain = 0 if device in removed else (-1 if gate in state.high else 1)
            instance.sources.append((f"E{state.name}_{device.lower()}", drive[device], instance.net(gate), gain))
        _stored(instance, state)
        instances.append(instance)
    return instances


def butterfly_instances(core):
    """Both halves of the pair-tied butterfly, in hold and in read."""
    instances = []
    for bias_name in ("hold", "read"):
        for index, (driven, probe) in enumerate(core.halves):
            drive = {device: "sweep" for device, _, gate, _ in core.gated if gate in driven}
            instance = _instance(core, f"{bias_name}{index + 1}", getattr(core, bias_name), drive)
            instance.probe = probe
            instances.append(instance)
    return instances


def ncurve_instances(core):
    """The forced node swept up from the state where it is low and down from the one where it is high."""
    instances = []
    for direction, high in (("rise", False), ("fall", True)):
        state = next(state for state in core.states if (core.forced in state.high) == high)
        instance = _instance(core, direction, core.read)
        _stored(instance, state)
        instance.nodeset = [(net, level) for net, level in instance.nodeset if net != instance.net(core.forced)]
        instances.append(instance)
    return instances


@dataclass(frozen=True)
class Sweep:
    """One DC sweep of a state's series-noise magnitude, which writes that state's nodes."""
    start: float
    stop: float
    step: float
    prefix: str
    state: str

    def view(self):
        return {"start": f"{self.start:.6g}", "stop": f"{self.stop:.6g}", "step": f"{self.step:g}",
                "prefix": self.prefix, "state": self.state}


def whole_sweeps(runs, core, step=STEP_V, prefix="rsnm"):
    """For each run, one sweep from 0 to VDD for each state."""
    return {run["tag"]: [Sweep(0.0, float(run["vdd"]), step, prefix, state.name) for state in core.states]
            for run in runs}


def render(bench, runs, preamble, split_cell, core=gates.Q10P, removed=(), bias="read", sweeps=None):
    """The deck; the series-noise deck runs `sweeps` ({run tag: [Sweep]}), by default one sweep at
    STEP_V from 0 to VDD for each run."""
    if bench == "rsnm":
        instances = rsnm_instances(core, removed, bias)
    elif bench == "butterfly":
        instances = butterfly_instances(core)
    else:
        instances = ncurve_instances(core)
    vdd = runs[0]["vdd"]
    views = {tag: [each.view() for each in listed] for tag, listed in (sweeps or whole_sweeps(runs, core)).items()}
    return render_template(FOLDER, bench, cell=split_cell, vdd=vdd, preamble=list(preamble), instances=instances,
                           runs=runs, core=core, step=f"{STEP_V:g}", nodeset={"vdd": vdd, "0": "0"}, sweeps=views)


# THE SERIES-NOISE SWEEP IN TWO STAGES

def held_points(path, core, state):
    """The swept magnitudes of a series-noise data file, the node columns, and where the state held."""
    magnitude, nodes = measure.table(path, core.storage)
    held = np.ones(magnitude.shape, dtype=bool)
    for high, low in zip(state.high, state.low):
        held &= nodes[high] > nodes[low]
    return magnitude, nodes, held


def bracket(magnitude, held, vdd):
    """The fine sweep's (start, stop) from a coarse sweep, or None where the state was lost without
    noise, so that the coarse sweep's 0 is the figure."""
    lost = np.flatnonzero(~held)
    if lost.size and lost[0] == 0:
        return None
    if not lost.size:
        return float(magnitude[-2]), vdd
    first = lost[0]
    stop = float(magnitude[first + 1]) if first + 1 < magnitude.size else vdd
    return float(magnitude[first - 1]), min(stop, vdd)


def merge(coarse, fine, start):
    """Coarse rows below the fine sweep's start, then the fine rows, as (magnitude, {node: values})."""
    (c_scale, c_nodes), (f_scale, f_nodes) = coarse, fine
    keep = c_scale < start - STEP_V / 2
    scale = np.concatenate([c_scale[keep], f_scale])
    return scale, {node: np.concatenate([c_nodes[node][keep], f_nodes[node]]) for node in c_nodes}


def write_table(path, scale, nodes, columns):
    """A data file in ngspice's wrdata layout, the scale before every vector."""
    rows = []
    for index, value in enumerate(scale):
        fields = []
        for column in columns:
            fields += [f"{value:.12e}", f"{nodes[column][index]:.12e}"]
        rows.append(" ".join(fields))
    Path(path).write_text("\n".join(rows) + "\n")


def confirms(fine_held, coarse_lost):
    """Whether a bracketed sweep confirms its coarse sweep: it starts where the state holds, and it
    loses the state inside the bracket exactly where the coarse sweep lost it (held to the end where
    the coarse sweep held to VDD)."""
    if not fine_held[0]:
        return False
    lost_inside = not fine_held.all()
    return lost_inside if coarse_lost else not lost_inside


def rsnm_stages(folder, runs, preamble, split_cell, core, removed, bias):
    """Run the coarse sweep and the bracketed fine sweeps, and write each run's rsnm{tag}_{state}.dat
    as one sweep at STEP_V would. Returns the notes of a run that fell back to the whole sweep."""
    folder = Path(folder)
    coarse_deck = folder / "rsnm_coarse.sp"
    coarse_deck.write_text(render("rsnm", runs, preamble, split_cell, core, removed, bias,
                                  whole_sweeps(runs, core, COARSE_V, "rsnm_coarse")))
    simulate(coarse_deck, folder)
    plans, fine = {}, {}
    for run in runs:
        tag, vdd = run["tag"], float(run["vdd"])
        fine[tag] = []
        for state in core.states:
            magnitude, nodes, held = held_points(folder / f"rsnm_coarse{tag}_{state.name}.dat", core, state)
            span = bracket(magnitude, held, vdd)
            plans[tag, state.name] = ((magnitude, nodes), bool((~held).any()), span)
            if span:
                fine[tag].append(Sweep(span[0], span[1], STEP_V, "rsnm_fine", state.name))
    if any(fine.values()):
        fine_deck = folder / "rsnm_fine.sp"
        fine_deck.write_text(render("rsnm", runs, preamble, split_cell, core, removed, bias, fine))
        simulate(fine_deck, folder)
    merged, unconfirmed = {}, []
    for run in runs:
        tag, vdd = run["tag"], float(run["vdd"])
        for state in core.states:
            coarse, coarse_lost, span = plans[tag, state.name]
            if span is None:
                merged[tag, state.name] = coarse
                continue
            f_scale, f_nodes, f_held = held_points(folder / f"rsnm_fine{tag}_{state.name}.dat", core, state)
            if abs(f_scale[0] - span[0]) > STEP_V / 2 or not confirms(f_held, coarse_lost):
                unconfirmed.append(f"{state.name}{tag}")
                continue
            merged[tag, state.name] = merge(coarse, (f_scale, f_nodes), span[0])
    if unconfirmed:
        whole = folder / "rsnm.sp"
        whole.write_text(render("rsnm", runs, preamble, split_cell, core, removed, bias))
        simulate(whole, folder)
        return [f"rsnm: the bracketed sweep did not confirm the coarse sweep for {', '.join(unconfirmed)}, so the "
                f"whole sweep ran at {STEP_V * 1e3:g} mV"]
    for (tag, name), (scale, nodes) in merged.items():
        write_table(folder / f"rsnm{tag}_{name}.dat", scale, nodes, core.storage)
    return []


# FIGURES

def rsnm_figures(folder, core=gates.Q10P, tag=""):
    figures, limits = {"rsnm_mv": []}, {}
    for state in core.states:
        magnitude, _, held = held_points(Path(folder) / f"rsnm{tag}_{state.name}.dat", core, state)
        limits[state.name] = limit = measure.noise_limit(magnitude, held)
        figures["rsnm_mv"].append(round(limit.volts * 1e3, 3))
    return figures, limits


def butterfly_figures(folder, core=gates.Q10P, tag=""):
    figures, lobes = {}, {}
    for bias_name, figure in (("hold", "hsnm_mv"), ("read", "rsnm_pairs_mv")):
        curves = []
        for index, (_, node) in enumerate(core.halves):
            name = f"{bias_name}{index + 1}"
            sweep, up = measure.table(Path(folder) / f"butterfly{tag}_{name}_up.dat", [node])
            down_sweep, down = measure.table(Path(folder) / f"butterfly{tag}_{name}_down.dat", [node])
            if not np.allclose(sweep, down_sweep[::-1], atol=1e-9):
                raise BenchError(f"butterfly {name}: the down sweep does not retrace the up sweep's points")
            measure.same_sweep(up[node], down[node][::-1])
            curves.append(up[node])
        lobes[bias_name] = measure.squares(sweep, curves[0], curves[1])
        figures[figure] = [round(lobes[bias_name].smaller * 1e3, 3)]
    return figures, lobes


def ncurve_figures(folder, core=gates.Q10P, tag=""):
    figures = {name: [] for name in FIGURES["ncurve"]}
    curves = {}
    for direction in ("rise", "fall"):
        voltage, data = measure.table(Path(folder) / f"ncurve{tag}_{direction}.dat", ["current"])
        curves[direction] = curve = measure.ncurve(voltage, data["current"])
        for name, value, scale in (("svnm_mv", curve.svnm, 1e3), ("sinm_ua", curve.sinm, 1e6),
                                   ("wtv_mv", curve.wtv, 1e3), ("wti_ua", curve.wti, 1e6)):
            figures[name].append(round(value * scale, 4) if curve.trips else -1.0)
    return figures, curves


POST = {"rsnm": rsnm_figures, "butterfly": butterfly_figures, "ncurve": ncurve_figures}


def notes(bench, details, core=gates.Q10P):
    """Log lines that a figure alone would hide."""
    lines = []
    if bench == "rsnm":
        for state, limit in details.items():
            if not limit.lost:
                lines.append(f"rsnm: stored {state} held to the end of the sweep, {limit.volts:g} V")
            elif limit.volts == 0:
                lines.append(f"rsnm: stored {state} is lost in read bias without noise")
    if bench == "ncurve":
        for direction, curve in details.items():
            if curve.jumps > 1:
                lines.append(f"ncurve: node {core.forced} swept {direction} jumps {curve.jumps} times between "
                             "DC solutions of the other nodes, so the curve is not defined; its figures print -1")
            elif not curve.trips:
                lines.append(f"ncurve: node {core.forced} swept {direction} crosses zero current "
                             f"{len(curve.crossings)} times, so it does not trip the cell from that node; "
                             "its figures print -1")
    return lines


# RUNS

def execute(bench, folder, kit, runs, preamble, netlist_text, cell, core=gates.Q10P, removed=(), bias="read",
            plot=False):
    """Split the netlist, run the deck in folder and return the figures and log notes of each run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = gates.split(netlist_text, cell, kit, core)
    split_cell = gates.split_name(cell)
    split_path = folder / f"{split_cell}.spice"
    split_path.write_text(text)
    for stale in folder.glob(f"{bench}*.dat"):
        stale.unlink()
    preamble = list(preamble) + [f".include {split_path.resolve()}"]
    staged = []
    if bench == "rsnm":
        staged = rsnm_stages(folder, runs, preamble, split_cell, core, removed, bias)
    else:
        deck = folder / f"{bench}.sp"
        deck.write_text(render(bench, runs, preamble, split_cell, core, removed, bias))
        simulate(deck, folder)
    results = []
    for run in runs:
        figures, details = POST[bench](folder, core, run["tag"])
        if plot:
            plots.write(bench, folder, core, details, run["tag"])
        results.append((figures, staged + notes(bench, details, core)))
    return results


def sweep(bench, folder, kit, corner, conditions, netlist, cell, core=gates.Q10P, removed=(), bias="read",
          plot=False):
    """Figures at each condition, from one model load."""
    preamble = standalone(kit, corner, conditions[0].temp)
    Path(folder).mkdir(parents=True, exist_ok=True)
    spiceinit(folder, kit)
    results = execute(bench, folder, kit, [condition.run() for condition in conditions], preamble,
                      Path(netlist).read_text(), cell, core, removed, bias, plot)
    for condition, (_, lines) in zip(conditions, results):
        for line in lines:
            print(f"{line} ({condition.vdd:g} V, {condition.temp:g} C)" if len(conditions) > 1 else line)
    return [figures for figures, _ in results]


def run(bench, folder, kit, corner, vdd, temp, netlist, cell, core=gates.Q10P, removed=(), bias="read",
        plot=False):
    return sweep(bench, folder, kit, corner, [Condition(vdd, temp)], netlist, cell, core, removed, bias,
                 plot)[0]

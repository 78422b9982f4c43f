"""PNG plots of the curves behind the bench figures."""
from pathlib import Path
import re

from .. import measure
from ..plotting import plt, save
from .strike import NODES, waveform

TRIAL = re.compile(r"^wtrip trial (\w+) (\d+) level ([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?) written ([01])\s*$")


def rsnm(folder, core, limits, tag=""):
    figure, axes = plt.subplots(1, len(core.states), figsize=(5 * len(core.states), 4), squeeze=False)
    for axis, state in zip(axes[0], core.states):
        magnitude, nodes = measure.table(Path(folder) / f"rsnm{tag}_{state.name}.dat", core.storage)
        for node in core.storage:
            axis.plot(magnitude * 1e3, nodes[node], label=node)
        axis.axvline(limits[state.name].volts * 1e3, color="k", linestyle=":")
        axis.set(title=f"stored {state.name}: {limits[state.name].volts * 1e3:.0f} mV",
                 xlabel="series noise (mV)", ylabel="node (V)")
        axis.legend()
    return save(figure, Path(folder) / f"rsnm{tag}.png")


def butterfly(folder, core, lobes, tag=""):
    figure, axes = plt.subplots(1, 2, figsize=(10, 5))
    for axis, bias_name in zip(axes, ("hold", "read")):
        (_, first_node), (_, second_node) = core.halves
        sweep, first = measure.table(Path(folder) / f"butterfly{tag}_{bias_name}1_up.dat", [first_node])
        _, second = measure.table(Path(folder) / f"butterfly{tag}_{bias_name}2_up.dat", [second_node])
        axis.plot(sweep, first[first_node], label=f"{first_node} against the source on its half")
        axis.plot(second[second_node], sweep, label=f"{second_node} against the source on its half")
        axis.set_aspect("equal")
        axis.set(title=f"{bias_name}: smaller lobe {lobes[bias_name].smaller * 1e3:.0f} mV",
                 xlabel="V (V)", ylabel="V (V)")
        axis.legend(fontsize="small")
    return save(figure, Path(folder) / f"butterfly{tag}.png")


def ncurve(folder, core, curves, tag=""):
    figure, axis = plt.subplots(figsize=(6, 4))
    for direction in ("rise", "fall"):
        voltage, data = measure.table(Path(folder) / f"ncurve{tag}_{direction}.dat", ["current"])
        trips = "trips" if curves[direction].trips else "no trip"
        axis.plot(voltage, data["current"] * 1e6, label=f"{core.forced} swept {direction} ({trips})")
    axis.axhline(0, color="k", linewidth=0.5)
    axis.set(xlabel=f"V({core.forced}) (V)", ylabel="current into the node (uA)")
    axis.legend()
    return save(figure, Path(folder) / f"ncurve{tag}.png")


def write(bench, folder, core, details, tag=""):
    return {"rsnm": rsnm, "butterfly": butterfly, "ncurve": ncurve}[bench](folder, core, details, tag)


def trials(log):
    """The write-trip trials that a deck echoed, by stored state."""
    return measure.trial_lines(log, "wtrip trial", TRIAL, "write-trip")


def write_trials(log, path):
    figure, axis = plt.subplots(figsize=(6, 4))
    for state, rows in trials(log).items():
        numbers = [number for number, _, _ in rows]
        levels = [level * 1e3 for _, level, _ in rows]
        axis.plot(numbers, levels, label=f"stored {state}")
        axis.scatter([n for n, _, w in rows if w], [l * 1e3 for _, l, w in rows if w], marker="o")
        axis.scatter([n for n, _, w in rows if not w], [l * 1e3 for _, l, w in rows if not w], marker="x")
    axis.set(xlabel="trial", ylabel="WL level (mV), o written, x not written")
    axis.legend()
    return save(figure, Path(path))


def strike(waves, case, path):
    """The four node voltages and the source current of one strike."""
    time, data = waveform(waves)
    figure, (nodes, current) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for node in NODES:
        nodes.plot(time * 1e9, data[node], label=node.upper())
    nodes.set(ylabel="node (V)", title=f"{case.edge} strike on {case.node.upper()} in {case.bias}, "
                                         f"stored {case.state}")
    nodes.legend()
    current.plot(time * 1e9, data["current"] * 1e6)
    current.set(xlabel="time (ns)", ylabel="source current (uA)")
    return save(figure, path)

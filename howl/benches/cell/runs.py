from dataclasses import dataclass
from pathlib import Path

from ... import cells
from ..runner import BenchError, Condition, simulate, spiceinit, split_by_condition, sweep as sweep_corners
from . import plots, split, strike
from .decks import FIGURES, SPLIT, STRIKE, cell_netlist, deck, known


def sweep(bench, folder, kit, corners=("tt",), supplies=(None,), temps=(27,), variant="q10p",
          netlist=None, plot=False, **levels):
    """Run the standalone deck at each corner, and every supply and temperature within it.

    Returns the figures by (corner, supply, temperature).
    """
    known(bench)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = netlist or cell_netlist(folder, kit, variant)
    spiceinit(folder, kit)
    conditions = [Condition(vdd or kit.vdd_nominal, temp) for vdd in supplies for temp in temps]
    if levels and bench in SPLIT + STRIKE + ("hold_column",):
        raise BenchError(f"{bench} sets its own bias and takes no {', '.join(sorted(levels))}")

    # One ngspice run per corner, because ngspice reads a .lib only while it parses a circuit.
    def one(corner):
        if bench in SPLIT:
            return split.sweep(bench, folder / corner, kit, corner, conditions, netlist,
                               cells.cell_name(variant), plot=plot)
        path = folder / f"{bench}_{corner}.sp"
        path.write_text(deck(bench, kit, corner, conditions, netlist, variant, **levels))
        output = simulate(path, folder)
        figures = split_by_condition(output, FIGURES[bench], conditions)
        if bench == "qcrit":
            strike.check_figures(output, strike.CASES, [condition.tag for condition in conditions], figures)
        if plot and bench == "wtrip":
            plots.write_trials(output, folder / f"wtrip_{corner}.png")
        return figures

    return sweep_corners(corners, conditions, one)


def run(bench, folder, kit, corners=("tt",), vdd=None, temp=27, variant="q10p", netlist=None,
        plot=False, **levels):
    """Figures by corner at one supply and temperature."""
    results = sweep(bench, folder, kit, corners, (vdd,), (temp,), variant, netlist, plot, **levels)
    return {corner: figures for (corner, _, _), figures in results.items()}


# ONE STRIKE CASE, AS `howl strike` RUNS IT

@dataclass
class Single:
    case: strike.Case
    qcrit_fc: float
    notes: list
    recovered: float
    settle_ns: float | None
    waves: Path
    plot: Path | None = None


def single(folder, kit, corner, condition, netlist, each, variant="q10p", plot=True):
    """The critical charge of one case, and the strike bench's flag and waveforms for it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder, kit)
    found = {}
    for bench in ("qcrit", "strike"):
        path = folder / f"{bench}_{each.name}.sp"
        extra = {"waves": f"wave_{each.name}"} if bench == "strike" else {}
        stale = folder / f"wave_{each.name}{condition.tag}.dat"
        if bench == "strike" and stale.exists():
            stale.unlink()
        path.write_text(deck(bench, kit, corner, [condition], netlist, variant, cases=[each], **extra))
        output = simulate(path, folder)
        [figures] = split_by_condition(output, strike.counts([each], bench), [condition])
        if bench == "qcrit":
            strike.check_figures(output, [each], [condition.tag], [figures])
            notes = [line.strip() for line in output.splitlines() if line.startswith("qcrit: ")]
        found.update(figures)
    waves = folder / f"wave_{each.name}{condition.tag}.dat"
    result = Single(each, found[each.qcrit][0], notes, found[each.recovered][0],
                    found["settle_ns"][0] if "settle_ns" in found else None, waves)
    strike.waveform(waves)  # a missing or garbled table fails here, before any figure is reported
    if plot:
        result.plot = plots.strike(waves, each, folder / f"strike_{each.name}{condition.tag}.png")
    return result

from pathlib import Path

from ..plotting import plt, save


def offset_trials(trials, path):
    """The input difference of every offset trial, by trial number."""
    figure, axis = plt.subplots(figsize=(7, 4))
    for previous, marker in ((0, "v"), (1, "^")):
        color = f"C{previous}"
        for decision in (0, 1):
            chosen = [(number, vdiff) for _, number, _, each, vdiff, decided, _ in trials
                      if each == previous and decided == decision]
            if chosen:
                axis.scatter(*zip(*chosen), marker=marker, facecolors=color if decision else "none", edgecolors=color,
                             label=f"from decision {previous}, decides {decision}")
    axis.set_yscale("symlog", linthresh=1.0)
    axis.set(xlabel="trial", ylabel="INP - INN (mV)")
    axis.legend(fontsize="small")
    return save(figure, Path(path))


def offset_histogram(spreads, path):
    """Offsets of the mismatch samples, one panel for each supply and common mode."""
    figure, axes = plt.subplots(1, len(spreads), figsize=(4 * len(spreads), 3.5), squeeze=False, sharey=True)
    for axis, spread in zip(axes[0], spreads):
        axis.hist(spread.values, bins=max(5, len(spread.values) // 4))
        for value, style in ((spread.mean, "-"), (spread.low, ":"), (spread.high, ":")):
            axis.axvline(value, color="k", linestyle=style)
        where = "row figure" if spread.vcm is None else f"vcm {spread.vcm * 1000:g} mV"
        axis.set(title=f"{spread.vdd:g} V, {where}: 3 sigma {3 * spread.sigma:.3g} mV",
                 xlabel="offset (mV)")
    axes[0][0].set_ylabel("samples")
    return save(figure, Path(path))

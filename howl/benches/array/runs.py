from pathlib import Path
import re

from ..runner import BenchError, parse, simulate
from . import pattern, read, trim
from .decks import FIGURES, HOLD_NS, READ, SETTLED_MV, precharge, read_window, render


def read_cells(rows, cols):
    """Row 0 whole, for the load on its wordline, and columns 0 and cols - 1 whole, the bitlines read."""
    return {(0, column) for column in range(cols)} | {(row, column) for row in range(rows) for column in (0, cols - 1)}


def pattern_cells(rows, cols):
    """The corner rows and the corner columns whole."""
    return ({(row, column) for row in (0, rows - 1) for column in range(cols)} |
            {(row, column) for row in range(rows) for column in (0, cols - 1)})


def array_bench(bench, folder, kit, vdd, preamble, netlist_text, array):
    """An array bench on the extracted array cut down to the cells it reads."""
    match = re.fullmatch(r"howl_(\w+)_(\d+)x(\d+)", array)
    if not match:
        raise BenchError(f"{array} is not named as an array, howl_<variant>_<rows>x<cols>")
    variant, rows, cols = match.group(1), int(match.group(2)), int(match.group(3))
    cells = read_cells(rows, cols) if bench == "read" else pattern_cells(rows, cols)
    text, devices, capacitors = trim.trim(netlist_text, array, cells, set(range(cols)))
    folder = Path(folder)
    netlist = folder / f"{array}_read.spice"
    netlist.write_text(text)
    deck = folder / f"{bench}.sp"
    # An extracted array is flat (xr0c0_a); a schematic keeps the cell instances (xr0c0.a).
    separator = "_" if re.search(r"(?i)(?<![\w.])xr0c0_a(?!\w)", text) else "."
    deck.write_text(render(bench, kit, variant, vdd=vdd, preamble=[*preamble, f".include {netlist.resolve()}"],
                           rows=rows, cols=cols, kept=cells, separator=separator))
    for stale in folder.glob(f"{bench}*.dat"):
        stale.unlink()
    output = simulate(deck, folder)
    notes = [f"{bench}: {array} cut to {len(cells)} cells, {devices} devices and {capacitors} capacitors"]
    if bench == "read":
        wl_mid, stop = read_window(kit.name)
        splits = read.columns(folder, read.reads(rows, cols), wl_mid, stop)
        notes += read.notes(splits)
        scheme = precharge(kit.name)
        if scheme["floating"]:
            on = HOLD_NS + READ["pch_edge_ps"] / 2000
            found = read.precharges(folder, read.reads(rows, cols), on, wl_mid, SETTLED_MV)
            notes += read.precharge_notes(found, SETTLED_MV, scheme["precharge_ns"])
        return {"split_ns": [each.split_ns for each in splits]}, notes
    notes += [line.strip() for line in output.splitlines() if line.startswith("pattern read")]
    figures = parse(output, FIGURES[bench])
    pattern.check(output, rows, cols, int(figures["failed_bits"][0]))
    return figures, notes

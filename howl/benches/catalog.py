from pathlib import Path

from .array import decks as array_decks
from .cell import decks as cell_decks
from .runner import BenchError
from .sa import offset

# figure names and how many times a run prints each, for every bench of every block
FIGURES = cell_decks.FIGURES | array_decks.FIGURES | offset.FIGURES


def known(bench):
    if bench not in FIGURES:
        raise BenchError(f"unknown bench '{bench}'; known benches: {', '.join(sorted(FIGURES))}")


def render(bench, kit, variant="q10p", **options):
    """A deck of any bench. With no preamble it is the signoff deck, which signoff completes."""
    known(bench)
    if bench in array_decks.FIGURES:
        return array_decks.render(bench, kit, variant, **options)
    if bench in offset.FIGURES:
        return offset.render(kit, **options)
    return cell_decks.render(bench, kit, variant, **options)


def write(bench, path, kit, variant="q10p", **options):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(bench, kit, variant, **options))
    return path


def signoff_decks(kit):
    """The benches that signoff runs as a deck on a kit; the split and array benches run as commands."""
    return [bench for bench in FIGURES if bench not in cell_decks.SPLIT and bench not in array_decks.FIGURES
            and cell_decks.drawn(bench, kit)]


def standalone(bench):
    """Refuse a bench that runs on something other than the schematic cell."""
    known(bench)
    if bench in array_decks.FIGURES:
        raise BenchError(f"{bench} runs on the extracted array under signoff (python -m howl.benches.command {bench})")
    if bench in offset.FIGURES:
        raise BenchError(f"{bench} runs on the sense amplifier (howl sa latch)")

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .layers import LAYERS


class RuleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Violation:
    rule: str
    text: str
    box: tuple  # left, bottom, right, top in um

    def __str__(self):
        left, bottom, right, top = self.box
        return f"{self.rule}: {self.text} at ({left:g}, {bottom:g}) to ({right:g}, {top:g}) um"


class Drawing:
    """The flattened shapes of one cell, by the layer names of LAYERS."""

    def __init__(self, path, top=None):
        self.path = Path(path)
        if not self.path.exists():
            raise RuleError(f"{self.path} does not exist")
        if not self.path.is_file():
            raise RuleError(f"{self.path} is not a file")

        self.layout = db.Layout()
        try:
            self.layout.read(str(self.path))
        except (RuntimeError, OSError) as error:
            raise RuleError(f"{self.path} cannot be read ({error})") from None

        if top is None:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = ", ".join(cell.name for cell in tops) or "none"
                raise RuleError(f"{self.path} must hold exactly one top cell, or --top must name one (top cells: {names})")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(top)
            if self.cell is None:
                raise RuleError(f"{self.path} holds no cell {top}")

    def region(self, name):
        layer, datatype = LAYERS[name]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def units(self, microns):
        return round(microns / self.layout.dbu)

    def violation(self, rule, text, polygon):
        box = polygon.bbox().to_dtype(self.layout.dbu)
        return Violation(rule, text, tuple(round(value, 6) for value in (box.left, box.bottom, box.right, box.top)))

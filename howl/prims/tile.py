import math
from dataclasses import dataclass

from .geometry import Instance, snap


class TileError(ValueError):
    pass


@dataclass(frozen=True)
class Columns:
    groups: tuple  # cells in each group, left to right
    cell_width: float
    tap_width: float

    @property
    def taps(self):
        return len(self.groups) + 1

    def cell_x(self):
        """x of each cell column, with a tap column before every group and after the last."""
        found, x = [], self.tap_width
        for size in self.groups:
            for _ in range(size):
                found.append(snap(x))
                x += self.cell_width
            x += self.tap_width
        return found

    def tap_x(self):
        found, x = [0.0], self.tap_width
        for size in self.groups:
            x += size * self.cell_width
            found.append(snap(x))
            x += self.tap_width
        return found

    @property
    def width(self):
        return snap(sum(self.groups) * self.cell_width + self.taps * self.tap_width)


def tap_groups(columns, cell_width, tap_width, reach, tap_inset):
    """The fewest groups of cell columns, sized as evenly as they divide, between tap columns.

    The farthest diffusion of a group of k cells lies at its middle, k * cell_width / 2 from the
    group's edge, plus tap_inset to the tie's diffusion in the tap column; it must be within reach.
    """
    if columns < 1 or cell_width <= 0 or tap_width <= 0:
        raise TileError(f"no tiling of {columns} columns of {cell_width} um with {tap_width} um taps")
    widest = math.floor((reach - tap_inset) * 2 / cell_width + 1e-9)
    if widest < 1:
        raise TileError(f"a {cell_width} um cell is too wide for a tap reach of {reach} um")
    count = math.ceil(columns / widest)
    base, extra = divmod(columns, count)
    return Columns(tuple(base + 1 if index < extra else base for index in range(count)), cell_width, tap_width)


def tile(cell, tap, rows, layout_columns, height):
    """Instances of the cell and of the tap in a grid; odd rows are upside down, so that neighbouring
    rows share a rail or a well edge. Cells are named r<row>c<column> and taps r<row>t<index>."""
    if rows < 1:
        raise TileError(f"no tiling of {rows} rows")
    placed = []
    for row in range(rows):
        y = snap(row * height)
        flipped = row % 2 == 1
        for column, x in enumerate(layout_columns.cell_x()):
            placed.append(Instance(cell, f"r{row}c{column}", x, y, flipped))
        for index, x in enumerate(layout_columns.tap_x()):
            placed.append(Instance(tap, f"r{row}t{index}", x, y, flipped))
    return placed

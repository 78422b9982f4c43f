from bisect import bisect_right
from collections import Counter, deque
from dataclasses import dataclass

import numpy as np

TOLERANCE = 1e-6  # um, well under the manufacturing grid


class JunctionError(ValueError):
    pass


@dataclass(frozen=True)
class Junction:
    ad: float  # um2
    as_: float
    pd: float  # um
    ps: float


def _components(mask):
    """Labels of the 4-connected parts of a boolean grid, 1 upwards, 0 outside the mask."""
    labels = np.zeros(mask.shape, dtype=int)
    count = 0
    for start in zip(*np.nonzero(mask)):
        if labels[start]:
            continue
        count += 1
        labels[start] = count
        queue = deque([start])
        while queue:
            i, j = queue.popleft()
            for step in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)):
                if 0 <= step[0] < mask.shape[0] and 0 <= step[1] < mask.shape[1] and mask[step] and not labels[step]:
                    labels[step] = count
                    queue.append(step)
    return labels, count


class _Grid:
    """The diffusion and poly shapes cut into cells along every edge that any of them has."""

    def __init__(self, layout, rules):
        kinds = {rules["ndiff"]: 1, rules["ndc"]: 1, rules["pdiff"]: 2, rules["pdc"]: 2}
        poly = {rules["poly"], rules["pc"]}
        shapes = [(layer, rect) for layer, rect in layout.shapes if layer in kinds or layer in poly]
        self.xs = sorted({value for _, rect in shapes for value in (rect.x1, rect.x2)})
        self.ys = sorted({value for _, rect in shapes for value in (rect.y1, rect.y2)})
        size = (max(len(self.xs) - 1, 0), max(len(self.ys) - 1, 0))
        self.kind = np.zeros(size, dtype=int)
        self.poly = np.zeros(size, dtype=bool)
        column, row = {x: i for i, x in enumerate(self.xs)}, {y: j for j, y in enumerate(self.ys)}
        for layer, rect in shapes:
            cells = (slice(column[rect.x1], column[rect.x2]), slice(row[rect.y1], row[rect.y2]))
            if layer in poly:
                self.poly[cells] = True
                continue
            if np.any((self.kind[cells] != 0) & (self.kind[cells] != kinds[layer])):
                raise JunctionError(f"{layout.name}: n and p diffusion overlap at {rect}")
            self.kind[cells] = kinds[layer]
        self.dx, self.dy = np.diff(self.xs), np.diff(self.ys)
        self.regions, count = _components((self.kind > 0) & ~self.poly)
        self.channels, _ = _components((self.kind > 0) & self.poly)

        # AREAS AND PERIMETERS
        # The perimeter runs along the gate edges too, as Magic gives it and as the kits' models
        # (perimeter mode 1) take it.
        cell_area = np.outer(self.dx, self.dy)
        self.area = np.bincount(self.regions.ravel(), cell_area.ravel(), count + 1)
        padded = np.pad(self.regions, 1)
        inner = padded[1:-1, 1:-1]
        edges = np.zeros(inner.shape)
        for neighbour, length in ((padded[:-2, 1:-1], self.dy[None, :]), (padded[2:, 1:-1], self.dy[None, :]),
                                  (padded[1:-1, :-2], self.dx[:, None]), (padded[1:-1, 2:], self.dx[:, None])):
            edges += (neighbour != inner) * length
        self.perimeter = np.bincount(self.regions.ravel(), edges.ravel(), count + 1)

    def cell(self, point):
        i, j = bisect_right(self.xs, point[0]) - 1, bisect_right(self.ys, point[1]) - 1
        if 0 <= i < len(self.dx) and 0 <= j < len(self.dy):
            return i, j
        return None

    def bounds(self, label):
        i, j = np.nonzero(self.channels == label)
        return self.xs[i.min()], self.ys[j.min()], self.xs[i.max() + 1], self.ys[j.max() + 1]

    def beside(self, label):
        """The regions that share an edge with one channel."""
        mask = np.pad(self.channels == label, 1)
        near = mask[:-2, 1:-1] | mask[2:, 1:-1] | mask[1:-1, :-2] | mask[1:-1, 2:]
        return {int(region) for region in np.unique(self.regions[near])} - {0}


def junctions(layout, rules):
    """{instance: Junction} of every transistor that the layout records.

    A diffusion region shared by several terminals is split evenly between them, as Magic's
    extraction does. Every drawn channel must belong to exactly one recorded transistor, whose drain
    and source points lie in the two regions beside it.
    """
    grid = _Grid(layout, rules)
    names = [each.name for each in layout.transistors]
    if not names:
        raise JunctionError(f"{layout.name}: the layout records no transistor")
    repeated = sorted(name for name, count in Counter(names).items() if count > 1)
    if repeated:
        raise JunctionError(f"{layout.name}: transistors recorded twice: {', '.join(repeated)}")

    terminals, claimed = {}, {}
    for each in layout.transistors:
        centre = grid.cell((each.gate.cx, each.gate.cy))
        channel = grid.channels[centre] if centre else 0
        if not channel:
            raise JunctionError(f"{layout.name}: {each.name} has no channel drawn at {each.gate}")
        if channel in claimed:
            raise JunctionError(f"{layout.name}: {each.name} and {claimed[channel]} record one channel")
        claimed[channel] = each.name
        drawn = grid.bounds(channel)
        recorded = (each.gate.x1, each.gate.y1, each.gate.x2, each.gate.y2)
        if max(abs(a - b) for a, b in zip(drawn, recorded)) > TOLERANCE:
            raise JunctionError(f"{layout.name}: {each.name} is drawn as {drawn}, recorded as {recorded}")
        sides = []
        for role, point in (("drain", each.drain), ("source", each.source)):
            cell = grid.cell(point)
            region = grid.regions[cell] if cell else 0
            if not region:
                raise JunctionError(f"{layout.name}: the {role} point {point} of {each.name} is off the diffusion")
            sides.append(region)
        if sides[0] == sides[1] or set(sides) != grid.beside(channel):
            raise JunctionError(f"{layout.name}: the drain and source of {each.name} are not the two regions beside its gate")
        terminals[each.name] = sides

    unclaimed = set(range(1, int(grid.channels.max(initial=0)) + 1)) - set(claimed)
    if unclaimed:
        where = ", ".join(str(grid.bounds(label)) for label in sorted(unclaimed))
        raise JunctionError(f"{layout.name}: drawn channels that no transistor records: {where}")

    shares = Counter(region for sides in terminals.values() for region in sides)
    found = {}
    for name, (drain, source) in terminals.items():
        found[name] = Junction(*(float(values[region] / shares[region]) for values in (grid.area, grid.perimeter)
                                 for region in (drain, source)))
    return found

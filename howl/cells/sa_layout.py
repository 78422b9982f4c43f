"""Block layout of the latch sense amplifier from finger rows, guard rings and side channels."""
from ..kits import rules as kit_rules
from ..prims import rows as row_prims
from ..prims.draw import Drawer
from ..prims.geometry import Layout, Rect, snap
from . import sa

# Nets of the INP half run in the left channel and their partners in the right one; shared nets
# run in both, so that the two halves see the same wiring.
LEFT = ("INP", "P", "X", "XB", "OUTN")
RIGHT = ("INN", "Q", "Y", "YB", "OUTP")
SHARED = ("VDD", "VSS", "T", "CLKB", "CLK")
ORDER = SHARED + tuple(net for pair in zip(LEFT, RIGHT) for net in pair)
PORT_USE = {"VDD": ("POWER", "inout"), "VSS": ("GROUND", "inout"), "INP": ("SIGNAL", "input"),
            "INN": ("SIGNAL", "input"), "CLK": ("SIGNAL", "input"), "OUTP": ("SIGNAL", "output"),
            "OUTN": ("SIGNAL", "output")}
PROBED = ("X", "Y")  # labelled, so that benches reach them on the extracted netlist
CHANNEL_PITCH = 0.42


def _ordered(nets):
    return [net for net in ORDER if net in nets]


def _banded(nets):
    """Track order in a band: the halves mirror each other with X and Y in the middle, and the
    shared nets split between the two ends, so that partners have like neighbours."""
    inner = ("X", "P", "INP", "XB", "OUTN")
    left = [net for net in inner if net in nets][::-1]
    right = [RIGHT[LEFT.index(net)] for net in inner if RIGHT[LEFT.index(net)] in nets]
    shared = [net for net in SHARED if net in nets]
    if len(shared) == 1:
        return shared + left + right + shared
    middle = len(shared) // 2
    return shared[:middle] + left + right + shared[middle:]


def _sides(net):
    if net in LEFT:
        return ("left",)
    if net in RIGHT:
        return ("right",)
    return ("left", "right")


def draw(sizes, kit_name):
    r = kit_rules.get(kit_name)
    layout = Layout(sa.NAME)
    d = Drawer(layout, r)
    rows = sa.rows(sizes)
    core = max(row_prims.width(row, r) for row in rows)
    ring = snap(r["cut"] + 2 * r.get("tie_inset", 0.12))
    gap = r["diff_space"]

    # ROWS
    # The NMOS block is drawn from the bottom up, then the PMOS block above it, each in its ring.
    n_rows = [row for row in rows if row.kind == "n"][::-1]
    p_rows = [row for row in rows if row.kind == "p"][::-1]
    x_core = 0.0
    drawn = []

    def stack(block, y):
        for row in block:
            gate_nets = _banded({gate.net for gate in row.gates})
            column_nets = _banded({net for island in row.islands for net in island.columns})
            x = snap(x_core + (core - row_prims.width(row, r)) / 2)
            geometry = row_prims.draw(layout, row, r, x, y, gate_nets, column_nets)
            drawn.append(geometry)
            y = geometry.box.y2
        return y

    n_bottom = 0.0
    n_top = stack(n_rows, n_bottom)
    n_ring, n_sides = row_prims.guard_ring(layout, r, "p", Rect(x_core, n_bottom, x_core + core, n_top), gap)
    # The n-well keeps its spacing from the substrate ring, and the PMOS ring sits inside it.
    well_bottom = snap(n_ring.y2 + r["ptap_to_nwell"])
    p_bottom = snap(well_bottom + r["nwell_over_ntap"] + ring + gap)
    p_top = stack(p_rows, p_bottom)
    p_ring, p_sides = row_prims.guard_ring(layout, r, "n", Rect(x_core, p_bottom, x_core + core, p_top), gap)
    well = p_ring.grown(r["nwell_over_ntap"])
    d.paint("nwell", well)
    d.paint("pwell", Rect(n_ring.x1, n_ring.y1, n_ring.x2, well.y1))

    # RING TIES
    # Every supply track that crosses a ring's side is tied to the ring there.
    for ring_box, sides, supply in ((n_ring, n_sides, "VSS"), (p_ring, p_sides, "VDD")):
        for geometry in drawn:
            for track in geometry.tracks:
                if track.net != supply or not ring_box.y1 < track.y < ring_box.y2:
                    continue
                for side in sides[2:]:
                    d.mcon(side.cx, track.y, wide_x=False)
                    row_prims.via(d, r, side.cx, track.y)

    # CHANNELS
    left_nets = _ordered(set(LEFT) | set(SHARED))
    right_nets = _ordered(set(RIGHT) | set(SHARED))
    outer_left = min(n_ring.x1, well.x1)
    outer_right = max(n_ring.x2, well.x2)
    margin = r["m1_space"] + 0.2
    column_x = {}
    for index, net in enumerate(left_nets):
        column_x["left", net] = snap(outer_left - margin - index * CHANNEL_PITCH)
    # The right channel mirrors the left one about the block's axis.
    axis = (outer_left + outer_right) / 2
    for net in right_nets:
        partner = LEFT[RIGHT.index(net)] if net in RIGHT else net
        column_x["right", net] = snap(2 * axis - column_x["left", partner])
    spans = {}
    for geometry in drawn:
        for track in geometry.tracks:
            for side in _sides(track.net):
                x = column_x[side, track.net]
                # A track of one half runs on across the whole row, so that its partner, which
                # lands elsewhere in a common-centroid row, is as long.
                far = geometry.box.x2 if side == "left" else geometry.box.x1
                if len(_sides(track.net)) == 2:
                    far = track.x2 if side == "left" else track.x1
                d.hwire("m2", min(x, far), max(x, far), track.y, row_prims.TRACK_WIDTH)
                row_prims.via(d, r, x, track.y)
                low, high = spans.get((side, track.net), (track.y, track.y))
                spans[side, track.net] = (min(low, track.y), max(high, track.y))
    width = row_prims.TRACK_WIDTH
    for (side, net), (low, high) in spans.items():
        x = column_x[side, net]
        d.vwire("m1", x, low, high, width)

    # PORTS
    for net, (use, direction) in PORT_USE.items():
        side = "right" if net in RIGHT else "left"
        low, high = spans[side, net]
        x = column_x[side, net]
        y = snap((low + high) / 2)
        layout.label(net, r["m1"], Rect(x - width / 2, y - 0.07, x + width / 2, y + 0.07), use=use, direction=direction)
    for net in PROBED:
        side = "right" if net in RIGHT else "left"
        low, high = spans[side, net]
        x = column_x[side, net]
        layout.label(net, r["m1"], Rect(x - width / 2, low - 0.07, x + width / 2, low + 0.07), port=False)

    edge = r["m1_space"]
    x1 = min(column_x.values()) - width / 2 - edge
    x2 = max(column_x.values()) + width / 2 + edge
    layout.boundary = Rect(snap(x1), snap(n_ring.y1 - edge), snap(x2), snap(max(well.y2, p_ring.y2) + edge))
    layout.move(-layout.boundary.x1, -layout.boundary.y1)
    return layout

"""Block layout of the latch sense amplifier: mirrored finger rows in two guard rings, joined by
metal-3 trunks."""
from ..prims import rows as row_prims
from ..prims.draw import Drawer
from ..prims.geometry import Layout, Rect, snap
from . import sa

# STACK
# Top to bottom, rows by name and bridge bands. A net that lands on both halves of the block has a
# trunk on each side, and a bridge joins the two; the bridges of P, Q, INP and INN sit between the
# two input rows, those of X and Y under the cross-coupled PMOS. Each band is ordered so that
# partners have like neighbours, with a supply track at both ends.
P_STACK = ("tail", "input_a", ("VDD", "INN", "Q", "P", "INP", "VDD"), "input_b", "cross_p", ("VDD", "Y", "X", "VDD"),
           "buffer_p")
N_STACK = ("reset", "cross_n", "buffer_n")

LEFT = ("X", "P", "INP", "XB", "OUTN")
RIGHT = ("Y", "Q", "INN", "YB", "OUTP")
SUPPLIES = ("VDD", "VSS")
TOP_PORTS = {"INP": "L", "INN": "R"}  # the bitlines come from above
BOTTOM_PORTS = {"OUTN": "L", "OUTP": "R", "CLK": "C"}
PORT_USE = {"VDD": ("POWER", "inout"), "VSS": ("GROUND", "inout"), "INP": ("SIGNAL", "input"),
            "INN": ("SIGNAL", "input"), "CLK": ("SIGNAL", "input"), "OUTP": ("SIGNAL", "output"),
            "OUTN": ("SIGNAL", "output")}
PROBED = ("X", "Y")  # labelled, so that benches reach them on the extracted netlist
MIRROR = {"L": "R", "R": "L", "C": "C"}
CENTRE_TOLERANCE = 0.01  # um


class LayoutError(ValueError):
    pass


def partner(net):
    if net in LEFT:
        return RIGHT[LEFT.index(net)]
    if net in RIGHT:
        return LEFT[RIGHT.index(net)]
    return net


def via2(d, rules, x, y):
    """A via from a horizontal metal-2 track to a vertical metal-3 trunk."""
    size = rules["via2_size"]
    square = Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    d.paint("via2", square)
    d.paint("m2", square.grown(rules["via2_m2_end"], 0))
    d.paint("m3", square.grown(rules["via2_m3"], rules["via2_m3"] + rules.get("via2_m3_end", 0)))


def sides(row, rules, x_row, axis):
    """Side of the block (L, R or C for both) on which each net of each band of the row lands."""
    found = {}
    for (band, net), xs in row_prims.connections(row, rules).items():
        xs = [x_row + x for x in xs]
        # A row whose width and the block's differ by an odd grid step sits half a step off the axis.
        if max(xs) < axis - CENTRE_TOLERANCE:
            found[band, net] = "L"
        elif min(xs) > axis + CENTRE_TOLERANCE:
            found[band, net] = "R"
        else:
            found[band, net] = "C"
    return found


def levels(found, band):
    """Tracks of a band, nearest the diffusion first: the nets on both halves each on a level of
    their own, then every net of one half beside its partner on the other half, on one level."""
    nets = {net: side for (each, net), side in found.items() if each == band}
    shared = sorted((net for net, side in nets.items() if side == "C"), key=lambda net: (net not in SUPPLIES, net))
    split = []
    for net, side in sorted(nets.items()):
        if side != "L":
            continue
        mate = partner(net) if partner(net) != net else None
        if mate is None or nets.get(mate) != "R":
            raise LayoutError(f"{net} lands on the left half of a row without its partner on the right")
        split.append((net, mate))
    lone = [net for net, side in nets.items() if side == "R" and nets.get(partner(net)) != "L"]
    if lone:
        raise LayoutError(f"{', '.join(lone)} land on the right half of a row without their partners on the left")
    return shared + split


class NoSlot(LayoutError):
    pass


class Trunks:
    """Slots for vertical metal-3 trunks, mirrored about the block's axis."""

    def __init__(self, axis, pitch, count):
        self.axis, self.pitch, self.count = axis, pitch, count
        self.taken = {}  # slot -> [(low, high)]

    def x(self, slot):
        return snap(self.axis + slot * self.pitch)

    def free(self, slot, low, high):
        return all(high + self.pitch < a or b + self.pitch < low for a, b in self.taken.get(slot, []))

    def place(self, low, high, centre):
        """The axis (slot 0) for a centred trunk where it is free, else the nearest pair of free slots
        (-k for the left one, +k for its mirror)."""
        for k in range(0 if centre else 1, self.count + 1):
            slots = (-k, k) if k else (0,)
            if all(self.free(slot, low, high) for slot in slots):
                for slot in slots:
                    self.taken.setdefault(slot, []).append((low, high))
                return slots
        raise NoSlot(f"no free metal-3 slot for a trunk from {low:g} to {high:g} um")


def draw(sizes, kit):
    """The block, widened a trunk pitch on each side at a time until every trunk finds a slot."""
    r = kit.rules
    pitch = snap(r["via2_size"] + 2 * r["via2_m3"] + r["m3_space"])
    for spare in range(8):
        try:
            return _draw(sizes, r, spare * pitch)
        except NoSlot:
            continue
    raise LayoutError("the trunks find no slots in a block eight pitches wider than its rows")


def _draw(sizes, r, spare):
    layout = Layout(sa.NAME)
    d = Drawer(layout, r)
    by_name = {row.name: row for row in sa.rows(sizes)}
    core = snap(max(row_prims.width(row, r) for row in by_name.values()) + 2 * spare)
    axis = snap(core / 2)
    ring = row_prims.ring_width(r)
    gap = r["diff_space"]
    track_pitch = row_prims.track_pitch(r)
    margin = max(row_prims.track_width(r) / 2 + r["m2_space"] / 2,
                 r["via2_size"] / 2 + r["m2_space"] / 2)
    tracks = []  # (net, side, y, xs)
    bridges = []  # (net, y)

    # ROWS AND BRIDGE BANDS
    def stack(entries, y):
        for entry in reversed(entries):
            if isinstance(entry, tuple):
                for index, net in enumerate(entry):
                    level = snap(y + margin + index * track_pitch)
                    if net in SUPPLIES:
                        tracks.append((net, "C", level, []))
                    else:
                        bridges.append((net, level))
                y = snap(y + 2 * margin + (len(entry) - 1) * track_pitch)
                continue
            row = by_name[entry]
            x = snap((core - row_prims.width(row, r)) / 2)
            found = sides(row, r, x, axis)
            geometry = row_prims.draw(layout, row, r, x, y, levels(found, "gate"), levels(found, "column"))
            for track in geometry.tracks:
                band_side = found.get(("gate", track.net)) if track.y < geometry.diffusion.y1 else found.get(("column", track.net))
                tracks.append((track.net, band_side, track.y, list(track.xs)))
            y = geometry.box.y2
        return y

    n_top = stack(N_STACK, 0.0)
    n_ring, n_sides = row_prims.guard_ring(layout, r, "p", Rect(0, 0, core, n_top), gap)
    well_bottom = snap(n_ring.y2 + r["ptap_to_nwell"])
    p_bottom = snap(well_bottom + r["nwell_over_ntap"] + ring + gap)
    p_top = stack(P_STACK, p_bottom)
    p_ring, p_sides = row_prims.guard_ring(layout, r, "n", Rect(0, p_bottom, core, p_top), gap)
    well = p_ring.grown(r["nwell_over_ntap"])
    d.paint("nwell", well)
    d.paint("pwell", Rect(n_ring.x1, n_ring.y1, n_ring.x2, well.y1))
    edge_low, edge_high = n_ring.y1, well.y2

    # SUPPLY RINGS
    # Metal 1 runs over every side of both rings, contacted all along, so that the supply does not
    # flow through the rings' interconnect. The supply tracks of the rows run out to it.
    strap = r.get("mcon_cut", r["cut"]) + 2 * r["m1_enclose"]
    end = r["m1_enclose_end"]
    if "mcon_li_enclose_end" in r:
        end = max(end, row_prims.ring_li_inset(r) + r["mcon_li_enclose_end"])
    for ring_sides in (n_sides, p_sides):
        for side in ring_sides:
            along_x = side.width > side.height
            inner = side.grown(0, -(side.height - strap) / 2) if along_x else side.grown(-(side.width - strap) / 2, 0)
            d.paint("m1", inner)
            d.paint("mcon", inner.grown(-end, -r["m1_enclose"]) if along_x else inner.grown(-r["m1_enclose"], -end))
    for ring_box, ring_sides, supply in ((n_ring, n_sides, "VSS"), (p_ring, p_sides, "VDD")):
        for net, _, y, _ in tracks:
            if net == supply and ring_box.y1 < y < ring_box.y2:
                row_prims.paint_track(d, r, ring_sides[2].cx, ring_sides[3].cx, y)
                for side in ring_sides[2:]:
                    row_prims.via(d, r, side.cx, y)

    # TRUNK SPANS
    spans = {}
    for net, side, y, _ in tracks:
        if net in SUPPLIES:
            continue
        low, high = spans.get((net, side), (y, y))
        spans[net, side] = (min(low, y), max(high, y))
    for net, y in bridges:
        for side in ("L", "R"):
            if (net, side) not in spans:
                raise LayoutError(f"the bridge of {net} has no trunk on side {side}")
            low, high = spans[net, side]
            spans[net, side] = (min(low, y), max(high, y))
    for key, (low, high) in list(spans.items()):
        if (key[0], "L") in spans and (key[0], "R") in spans and key[0] not in dict(bridges):
            raise LayoutError(f"{key[0]} lands on both halves and has no bridge")
    width = r["via2_size"] + 2 * r["via2_m3"]
    for net, side in TOP_PORTS.items():
        spans[net, side] = (spans[net, side][0], edge_high - width / 2)
    for net, side in BOTTOM_PORTS.items():
        spans[net, side] = (edge_low + width / 2, spans[net, side][1])

    # TRUNK SLOTS
    # A left trunk and its mirror take one pair of slots over the span of both.
    pitch = snap(width + r["m3_space"])
    trunks = Trunks(axis, pitch, int(core / 2 / pitch))
    column = {}
    for net, side in sorted(spans, key=lambda key: (key[1] != "C", key)):
        if (net, side) in column or side == "R":
            continue
        mirror = (partner(net), MIRROR[side])
        low = min(spans[net, side][0], spans.get(mirror, spans[net, side])[0])
        high = max(spans[net, side][1], spans.get(mirror, spans[net, side])[1])
        slots = trunks.place(low, high, centre=side == "C")
        if side == "C":
            column[net, side] = [trunks.x(slot) for slot in slots]
        else:
            column[net, side] = [trunks.x(slots[0])]
            column[mirror] = [trunks.x(slots[1])]
    # Each trunk runs as far as its mirror does, so that the two halves have one length of each.
    for key, (low, high) in spans.items():
        if key not in column:
            raise LayoutError(f"{key[0]} has a trunk on side {key[1]} without its mirror")
        mirror = spans.get((partner(key[0]), MIRROR[key[1]]), (low, high))
        for x in column[key]:
            d.vwire("m3", x, min(low, mirror[0]), max(high, mirror[1]), width)

    # TRACKS TO TRUNKS
    for net, side, y, xs in tracks:
        if net in SUPPLIES:
            continue
        reach = xs + column[net, side]
        row_prims.paint_track(d, r, min(reach), max(reach), y)
        for x in column[net, side]:
            via2(d, r, x, y)
    for net, y in bridges:
        ends = column[net, "L"] + column[net, "R"]
        row_prims.paint_track(d, r, min(ends), max(ends), y)
        for x in ends:
            via2(d, r, x, y)

    # PORTS
    for net, (use, direction) in PORT_USE.items():
        if net in SUPPLIES:
            side = p_sides[2] if net == "VDD" else n_sides[2]
            layout.label(net, r["m1"], Rect(side.cx - 0.07, side.cy - 0.07, side.cx + 0.07, side.cy + 0.07),
                         use=use, direction=direction)
            continue
        side = TOP_PORTS.get(net) or BOTTOM_PORTS[net]
        x = column[net, side][0]
        y = edge_high - width / 2 if net in TOP_PORTS else edge_low + width / 2
        layout.label(net, r["m3"], Rect(x - width / 2, y - width / 2, x + width / 2, y + width / 2),
                     use=use, direction=direction)
    for net in PROBED:
        key = (net, "L") if (net, "L") in spans else (net, "R")
        x = column[key][0]
        y = snap(sum(spans[key]) / 2)
        layout.label(net, r["m3"], Rect(x - 0.07, y - 0.07, x + 0.07, y + 0.07), port=False)

    layout.boundary = Rect(snap(min(n_ring.x1, well.x1)), snap(edge_low), snap(max(n_ring.x2, well.x2)), snap(edge_high))
    layout.move(-layout.boundary.x1, -layout.boundary.y1)
    return layout

"""Geometry of finger rows, guard rings and the metal tracks that join them."""
from dataclasses import dataclass, field

from .draw import Drawer, least_area
from .fingers import FingerError
from .geometry import Rect, snap


@dataclass
class Track:
    net: str
    y: float
    xs: list = field(default_factory=list)  # where a via lands on it

    @property
    def x1(self):
        return min(self.xs)

    @property
    def x2(self):
        return max(self.xs)


@dataclass
class RowGeometry:
    name: str
    kind: str
    box: Rect  # everything the row draws, tracks included
    diffusion: Rect
    tracks: list  # gate tracks below the diffusion, then source and drain tracks over it
    gates: list  # (x1, x2, net) of every gate, left to right
    columns: list  # (x, net) of every contact column


def track_width(rules):
    """Metal-2 tracks are as high as a via pad, so that no pad leaves a notch beside the track."""
    return snap(rules["via"] + 2 * rules["via_enclose_end"])


def track_pitch(rules):
    return snap(track_width(rules) + rules["m2_space"])


def _gap(rules, left, right):
    """Gate to gate distance across a shared contact column; a jog in the diffusion needs more."""
    shared = rules["cut"] + 2 * rules["gate_to_contact"]
    if abs(left.w - right.w) < 1e-9:
        return shared
    return max(shared, rules["diff_past_gate"] + rules["poly_to_diff"])


def level(index, count):
    """Contact level (0 or 1) of gate index of count: alternate from both ends, so that a gate and
    its mirror image sit at one level."""
    return min(index, count - 1 - index) % 2


def place(row, rules):
    """x of every gate and column, from the row's left diffusion edge at 0."""
    half, to_gate = rules["cut"] / 2, rules["gate_to_contact"]
    end = half + rules["diff_enclose"]
    count = len(row.gates)
    # The two gates at the middle of an even row share a contact level, so their poly pads need
    # their spacing across the column between them.
    pad = rules["cut"] + 2 * rules["pc_poly_enclose"]
    islands, x, number = [], 0.0, 0
    for island in row.islands:
        start = x
        columns = [x + end]
        gates = []
        for index, gate in enumerate(island.gates):
            if index == 0:
                x1 = columns[0] + half + to_gate
            else:
                gap = _gap(rules, island.gates[index - 1], gate)
                if level(number - 1, count) == level(number, count):
                    previous = island.gates[index - 1]
                    gap = max(gap, pad - (previous.l + gate.l) / 2 + rules["poly_space"])
                x1 = gates[-1][1] + gap
                columns.append(gates[-1][1] + (x1 - gates[-1][1]) / 2)
            number += 1
            gates.append((snap(x1), snap(x1 + gate.l)))
        columns.append(gates[-1][1] + to_gate + half)
        x = columns[-1] + end
        islands.append((start, x, [snap(c) for c in columns], gates))
        x += rules["diff_space"]
    return islands, snap(x - rules["diff_space"])


def width(row, rules):
    return place(row, rules)[1]


def connections(row, rules):
    """x of every gate and contact column of each net, from the row's left diffusion edge, as
    {("gate" or "column", net): [x, ...]}."""
    islands, _ = place(row, rules)
    found = {}
    for (_, _, columns, gates), island in zip(islands, row.islands):
        for x, net in zip(columns, island.columns):
            found.setdefault(("column", net), []).append(x)
        for (g1, g2), gate in zip(gates, island.gates):
            found.setdefault(("gate", gate.net), []).append((g1 + g2) / 2)
    return found


def draw(layout, row, rules, x0, y0, gate_levels, column_levels):
    """Draw the row with its left diffusion edge at x0 and the bottom of its lowest gate track band
    at y0. gate_levels and column_levels give the tracks below and over the diffusion, nearest
    first: each level is a net, or a tuple of nets that share the level side by side."""
    d = Drawer(layout, rules)
    half, cut = rules["cut"] / 2, rules["cut"]
    mcon_half = rules.get("mcon_cut", cut) / 2
    pitch = track_pitch(rules)
    islands, total = place(row, rules)
    layer = "ndiff" if row.kind == "n" else "pdiff"
    pc_to_diff = rules["pc_to_ndiff"] if row.kind == "n" else rules["pc_to_pdiff"]

    # LEVELS
    # Gate contacts alternate between two levels under the diffusion, so that the poly pads of
    # neighbouring gates at the least pitch keep their spacing.
    pad_half_y = half + rules["pc_poly_enclose_end"]
    li_low = rules["li_enclose_end"] - rules["diff_enclose_end"]  # column interconnect below the diffusion
    m1_low = rules["m1_enclose_end"] - rules["diff_enclose_end"]  # column strap below the diffusion
    li_half = max(half + rules["li_enclose_end"], d.poly_contact_li(0, 0, mcon=True, mcon_wide_x=False).height / 2)
    m1_pad = mcon_half + rules["m1_enclose_end"]
    level_a = max(pc_to_diff + half, li_low + rules["li_space"] + li_half, m1_low + rules["m1_space"] + m1_pad)
    level_b = level_a + 2 * pad_half_y + rules["poly_space"]
    first_gate_track = level_b + m1_pad + pitch
    # Rows abut at the edge of their track bands, where the via pads of both rows must keep apart.
    margin = max(track_width(rules) / 2 + rules["m2_space"] / 2,
                 rules["via"] / 2 + rules["via_enclose_end"] + rules["m1_space"] / 2)
    gate_band = first_gate_track + (len(gate_levels) - 1) * pitch + margin
    y_diff = snap(y0 + gate_band)
    # A net may be listed twice in a band, as a shield on both sides of a differential pair; its
    # terminals land on every track of the net.
    w_max = max(gate.w for gate in row.gates)
    nets_of = lambda entry: (entry,) if isinstance(entry, str) else tuple(entry)
    gate_tracks = [Track(net, snap(y_diff - first_gate_track - index * pitch))
                   for index, entry in enumerate(gate_levels) for net in nets_of(entry)]
    column_tracks = [Track(net, snap(y_diff + 0.2 + index * pitch))
                     for index, entry in enumerate(column_levels) for net in nets_of(entry)]
    top = max([y_diff + w_max + rules["poly_endcap"]] + [track.y + margin for track in column_tracks])
    tracks = {}
    for band, listed in (("gate", gate_tracks), ("column", column_tracks)):
        for track in listed:
            tracks.setdefault((band, track.net), []).append(track)
    gates_out, columns_out = [], []
    count = 0
    for (start, stop, columns, gates), island in zip(islands, row.islands):
        # DIFFUSION
        for index, ((g1, g2), gate) in enumerate(zip(gates, island.gates)):
            left = x0 + (start if index == 0 else columns[index])
            right = x0 + (stop if index == len(gates) - 1 else columns[index + 1])
            if index > 0 and abs(island.gates[index - 1].w - gate.w) > 1e-9 and gate.w > island.gates[index - 1].w:
                left = x0 + g1 - rules["diff_past_gate"]
            if index < len(gates) - 1 and abs(island.gates[index + 1].w - gate.w) > 1e-9 and gate.w > island.gates[index + 1].w:
                right = x0 + g2 + rules["diff_past_gate"]
            d.paint(layer, Rect(left, y_diff, right, y_diff + gate.w))

        # CONTACT COLUMNS
        for index, (x, net) in enumerate(zip(columns, island.columns)):
            x += x0
            near = [island.gates[i].w for i in (index - 1, index) if 0 <= i < len(island.gates)]
            y1, y2 = y_diff + rules["diff_enclose_end"], y_diff + min(near) - rules["diff_enclose_end"]
            if y2 - y1 < 2 * mcon_half - 1e-9:
                raise FingerError(f"row {row.name}: a {min(near):g} um finger is too narrow for a "
                                  f"{2 * mcon_half:g} um mcon over its contacts")
            span = Rect(x - half, y1, x + half, y2)
            contact = Rect(x - mcon_half, y1, x + mcon_half, y2)
            li = span.grown(0, rules["li_enclose_end"])
            if "mcon_li_enclose" in rules:
                li = li.union(contact.grown(rules["mcon_li_enclose"], rules["mcon_li_enclose_end"]))
            # The metal of a short column is widened to its least area, to stay clear of the gate pads below.
            d.paint("ndc" if row.kind == "n" else "pdc", span)
            d.paint("li", least_area(li, rules.get("li_min_area"), True))
            d.paint("mcon", contact)
            landing = tracks[("column", net)]
            strap = mcon_half + rules["m1_enclose"]
            column_strap = Rect(x - strap, y1 - rules["m1_enclose_end"], x + strap,
                                max([y2 + rules["m1_enclose_end"]] + [track.y + m1_pad for track in landing]))
            d.paint("m1", least_area(column_strap, rules.get("m1_min_area"), True))
            for track in landing:
                via(d, rules, x, track.y)
                track.xs.append(x)
            columns_out.append((x, net))

        # GATES
        for (g1, g2), gate in zip(gates, island.gates):
            x = (g1 + g2) / 2 + x0
            height = level_a if level(count, len(row.gates)) == 0 else level_b
            count += 1
            pad_y = y_diff - height
            d.paint("poly", Rect(x0 + g1, pad_y, x0 + g2, y_diff + gate.w + rules["poly_endcap"]))
            d.poly_contact(x, pad_y, wide_x=False, mcon=True, mcon_wide_x=False)
            landing = tracks[("gate", gate.net)]
            strap = mcon_half + rules["m1_enclose"]
            d.paint("m1", Rect(x - strap, min(track.y for track in landing) - m1_pad, x + strap, pad_y + m1_pad))
            for track in landing:
                via(d, rules, x, track.y)
                track.xs.append(x)
            gates_out.append((x0 + g1, x0 + g2, gate.net))

    # TRACKS
    listed = [track for track in gate_tracks + column_tracks if track.xs]
    for track in listed:
        paint_track(d, rules, track.x1, track.x2, track.y)
    box = Rect(x0, y0, x0 + total, snap(top))
    diffusion = Rect(x0, y_diff, x0 + total, y_diff + w_max)
    return RowGeometry(row.name, row.kind, box, diffusion, listed, gates_out, columns_out)


def paint_track(d, rules, x1, x2, y):
    """A metal-2 track from the via at x1 to the via at x2, ending with their pads, so that the two
    halves of a split level keep their spacing. A short track is lengthened about its middle to the
    least metal area."""
    end = rules["via"] / 2 + rules["via_enclose"]
    half = track_width(rules) / 2
    d.paint("m2", least_area(Rect(x1 - end, y - half, x2 + end, y + half), rules.get("m2_min_area"), True))


def via(d, rules, x, y):
    """A via from a vertical metal 1 strap to a horizontal metal 2 track."""
    cut = rules["via"]
    side, end = rules["via_enclose"], rules["via_enclose_end"]
    square = Rect(x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
    # Magic's via type carries its least metal enclosure, and the cut is generated inside it.
    d.paint("via1", square.grown(side))
    # Both pads stand upright, so that vias of neighbouring fingers on one level keep apart.
    d.paint("m1", square.grown(side, end))
    d.paint("m2", square.grown(side, end))


def ring_width(rules):
    return snap(rules["cut"] + 2 * rules.get("tie_inset", 0.12))


def ring_li_inset(rules):
    """From a guard ring's edge to its interconnect. Where the mcon is wider than the contact, the
    interconnect is widened about the contacts to enclose an mcon along the ring."""
    inset = rules.get("tie_inset", 0.12)
    if "mcon_li_enclose" not in rules:
        return inset
    return min(inset, snap((ring_width(rules) - rules["mcon_cut"]) / 2 - rules["mcon_li_enclose"]))


def guard_ring(layout, rules, kind, inner, gap=None):
    """A closed ring of substrate (kind "p") or n-well (kind "n") ties around inner, contacted along
    all four sides. Returns the ring's outer box and its four sides."""
    d = Drawer(layout, rules)
    inset = rules.get("tie_inset", 0.12)
    li_inset = ring_li_inset(rules)
    ring = ring_width(rules)
    gap = rules["diff_space"] if gap is None else gap
    x1, y1, x2, y2 = inner.x1 - gap - ring, inner.y1 - gap - ring, inner.x2 + gap + ring, inner.y2 + gap + ring
    sides = [Rect(x1, y1, x2, y1 + ring), Rect(x1, y2 - ring, x2, y2),
             Rect(x1, y1, x1 + ring, y2), Rect(x2 - ring, y1, x2, y2)]
    tap, contact = ("ptap", "ptapc") if kind == "p" else ("ntap", "ntapc")
    for side in sides:
        d.paint(tap, side)
    # Each side's contacts stop short of the corners, where the sides meet.
    for index, side in enumerate(sides):
        if index < 2:
            run = Rect(side.x1 + ring + inset, side.y1 + inset, side.x2 - ring - inset, side.y2 - inset)
        else:
            run = Rect(side.x1 + inset, side.y1 + ring + inset, side.x2 - inset, side.y2 - ring - inset)
        d.paint(contact, run)
        d.paint("li", side.grown(-li_inset))
    return Rect(x1, y1, x2, y2), sides

"""Row-cell layout of the q10p bitcell, parametric in the sizing."""
import math

from ..sizing import SizingError
from ..prims.draw import Drawer
from ..prims.geometry import GRID, Layout, Rect, snap
from . import q10p_compact
from .frame import Frame


JUMPER_SLACK = 0.06  # extra room between the C and D jumpers on metal 1


def _up(value):
    """Round up to the manufacturing grid."""
    return snap(math.ceil(value / GRID - 1e-6) * GRID)


def _gate_gap(left, right, need_equal, need_unequal):
    """Space needed between two gate slots for a shared contact, given the two devices' (W, inset)."""
    (w_left, inset_left), (w_right, inset_right) = left, right
    need = need_equal if abs(w_left - w_right) < 1e-9 else need_unequal
    return need - inset_left - inset_right


def draw(sizes, kit, name):
    if sizes.floorplan == "compact":
        return q10p_compact.draw(sizes, kit, name)
    r = kit.rules
    layout = Layout(name)
    d = Drawer(layout, r)
    cut, half = r["cut"], r["cut"] / 2
    to_gate = r["gate_to_contact"]

    pd, dr, pu, pu_cd = sizes.pulldown, sizes.drive, sizes.device("MP1"), sizes.device("MP2")
    # The two access devices share the WL lines, so they share their length.
    acc_bl, acc_blb = sizes.device("MP5"), sizes.device("MP6")
    if abs(acc_bl.l - acc_blb.l) > 1e-9:
        raise SizingError(f"the access devices share WL lines and need one length, not {acc_bl.l} and {acc_blb.l}")
    acc_l = acc_bl.l

    # COLUMNS
    # Left half from the edge: [A] MN1/MP1 [VSS/VDD] MN4/MP4 [D]. The right half mirrors it with
    # [C] MN2/MP2 [VSS/VDD] MN3/MP3 [B], so the columns are shared by both device rows.
    # Every shape stays inside the outline, so the n-well edge sets the margin of the PMOS rows.
    edge = max(r["diff_space"] / 2, r["nwell_over_pdiff"])
    x_a = edge + r["diff_enclose"] + half
    # A dog-boned contact column must also keep the gate's end cap clear of its wider diffusion.
    contact_w = cut + 2 * r["diff_enclose_end"]  # least diffusion width under a contact
    core_to_gate = to_gate
    if min(pd.w, dr.w, pu.w, pu_cd.w) < contact_w:
        core_to_gate = max(to_gate, r["diff_enclose"] + r["poly_to_diff"])
    slot1 = (x_a + half + core_to_gate, max(pd.l, pu.l))
    slot2_l = max(dr.l, pu_cd.l)
    inset = lambda length, slot: (slot - length) / 2
    contact_region = cut + 2 * core_to_gate
    jog_region = r["diff_past_gate"] + r["poly_to_diff"]
    middle = max(contact_region,
                 _gate_gap((pd.w, inset(pd.l, slot1[1])), (dr.w, inset(dr.l, slot2_l)), contact_region, jog_region),
                 _gate_gap((pu.w, inset(pu.l, slot1[1])), (pu_cd.w, inset(pu_cd.l, slot2_l)), contact_region, jog_region))
    middle = _up(middle / 2) * 2  # keeps the supply column on the grid
    slot1_x = (slot1[0], slot1[0] + slot1[1])
    slot2_x = (slot1_x[1] + middle, slot1_x[1] + middle + slot2_l)
    x_s = (slot1_x[1] + slot2_x[0]) / 2
    x_d = slot2_x[1] + core_to_gate + half
    half_width = x_d + half + r["diff_enclose"] + r["diff_space"] / 2
    spans = (edge + acc_bl.w, edge + acc_blb.w)  # from each side's edge to the inner end of its access device
    wl_contact_room = 2 * r["pc_to_pdiff"] + cut
    width = _up(max(2 * half_width, 2 * max(spans) + wl_contact_room) / 2 / GRID) * 2 * GRID
    mirror = lambda x: width - x

    # ROWS
    rail = r["rail"] / 2
    vss_y = rail
    # Rows of an array are mirrored about the VSS edge, so every shape keeps half its spacing from it;
    # the NMOS gates' end caps reach furthest down.
    n_top = _up(max(r["diff_space"] / 2, r["poly_space"] / 2 + r["poly_endcap"]) + max(pd.w, dr.w, contact_w))
    line1 = (n_top + r["poly_to_diff"], n_top + r["poly_to_diff"] + r["poly_width"])
    # The gate A contact also keeps its interconnect pad clear of the NMOS contacts below it.
    pc_li_half = d.poly_contact_li(0, 0, mcon=True).height / 2
    pc1_y = _up(max(n_top + r["pc_to_ndiff"] + half, n_top - r["diff_enclose_end"] + r["li_space"] + pc_li_half
                         + (GRID if "li_min_area" in r else 0)))  # a grown pad may round up one grid step
    pad1_top = pc1_y + half + r["pc_poly_enclose"]
    line2 = (pad1_top + r["poly_space"], pad1_top + r["poly_space"] + r["poly_width"])
    # The D jumper runs on metal 1 under the C and D contacts and must clear the A jumper below it.
    m1_pad_y = r.get("mcon_cut", cut) / 2 + r["m1_enclose"]
    m1_half = max(m1_pad_y, r["m1_width"] / 2)
    # The VSS contacts sit high enough in the rail that mirrored rows keep their spacing; the A
    # jumper above clears both the rail and their pads.
    mcon_size = r.get("mcon_cut", cut)
    mcon_vss_y = max(vss_y, r["mcon_space"] / 2 + mcon_size / 2, r["li_space"] / 2 + mcon_size / 2)
    y_a = max(vss_y + r["rail"] / 2, mcon_vss_y + m1_pad_y) + r["m1_space"] + m1_half
    a_jumper_top = max(y_a, pc1_y) + m1_half
    pc3_low = a_jumper_top + 2 * r["m1_space"] + r["m1_width"] + m1_half + JUMPER_SLACK
    line3_low = max(line2[1] + r["poly_space"], pc3_low - half - r["pc_poly_enclose"])
    line3 = (_up(line3_low), _up(line3_low) + r["poly_width"])
    pc3_y = line3[0] + r["pc_poly_enclose"] + half
    # The VDD rail runs over the middle of the pull-up row and must clear the C and D jumpers.
    m1_clear = m1_half + r["m1_space"]
    p_row = max(pu.w, contact_w)
    p_bottom = _up(max(pc3_y + half + r["pc_to_pdiff"], pc3_y + m1_clear + r["rail"] / 2 - p_row / 2))
    p_top = p_bottom + p_row
    vdd_y = snap((p_bottom + p_top) / 2)
    a_bottom = _up(max(p_top + r["diff_space"], p_top + r["poly_endcap"] + r["poly_to_diff"]))
    # Each access device is `fingers` gates stacked along the height between contact rows. The rows
    # alternate, the storage node first: A, BL, A, ... on the left and B, BLB, B, ... on the right.
    fingers = sizes.fingers
    rows, gate_lines = [a_bottom + r["diff_enclose_end"] + half], []
    for _ in range(fingers):
        y1 = rows[-1] + half + to_gate
        gate_lines.append((y1, y1 + acc_l))
        rows.append(y1 + acc_l + to_gate + half)
    a_top = rows[-1] + half + r["diff_enclose_end"]
    height = _up(a_top + r["nwell_over_pdiff"])
    nwell_y = _up(n_top + r["nwell_to_ndiff"] + 0.1)

    # DEVICE ROWS
    # The NMOS row is top-aligned and the PMOS row bottom-aligned, so a narrower device leaves its
    # jog on the rail side, away from the gate lines.
    def device_row(kind, top_aligned, base, left_dev, right_dev, slots, mirror_side, names):
        (w1, l1), (w2, l2) = left_dev, right_dev
        start1 = slots[0][0] + inset(l1, slots[0][1] - slots[0][0])
        start2 = slots[1][0] + inset(l2, slots[1][1] - slots[1][0])
        g1, g2 = (start1, start1 + l1), (start2, start2 + l2)
        narrow = min(w1, w2)
        left_end = x_a - half - r["diff_enclose"]
        right_end = x_d + half + r["diff_enclose"]
        span = lambda w: (base - w, base) if top_aligned else (base, base + w)
        layer = "ndiff" if kind == "n" else "pdiff"
        if abs(w1 - w2) < 1e-9:
            rects = [Rect(left_end, span(w1)[0], right_end, span(w1)[1])]
        elif w1 > w2:
            step = g1[1] + r["diff_past_gate"]
            rects = [Rect(left_end, span(w1)[0], step, span(w1)[1]), Rect(step, span(w2)[0], right_end, span(w2)[1])]
        else:
            step = g2[0] - r["diff_past_gate"]
            rects = [Rect(left_end, span(w1)[0], step, span(w1)[1]), Rect(step, span(w2)[0], right_end, span(w2)[1])]
        for rect in rects:
            d.paint(layer, mirror_side(rect))
        # A device narrower than a contact gets a wider diffusion at each contact column (a dog bone),
        # grown away from the gate lines.
        for x, w in ((x_a, w1), (x_s, narrow), (x_d, w2)):
            y1, y2 = span(max(w, contact_w))
            if w < contact_w:
                d.paint(layer, mirror_side(Rect(x - half - r["diff_enclose"], y1, x + half + r["diff_enclose"], y2)))
            d.diff_contact(kind, mirror_side(Rect(x - half, 0, x + half, 1)).cx, y1 + r["diff_enclose_end"], y2 - r["diff_enclose_end"])
        gates = []
        for g, w, name, x_drain in ((g1, w1, names[0], x_a), (g2, w2, names[1], x_d)):
            y1, y2 = span(w)
            gate = mirror_side(Rect(g[0], y1 - r["poly_endcap"], g[1], y2 + r["poly_endcap"]))
            gates.append(gate)
            channel = mirror_side(Rect(g[0], y1, g[1], y2))
            drain, source = (mirror_side(Rect(x - half, y1, x + half, y2)).cx for x in (x_drain, x_s))
            layout.transistor(name, channel, (drain, channel.cy), (source, channel.cy))
        return gates

    left = lambda rect: rect
    right = lambda rect: rect.mirrored(width / 2)
    slots = ((slot1_x[0], slot1_x[1]), (slot2_x[0], slot2_x[1]))

    n_left = device_row("n", True, n_top, (pd.w, pd.l), (dr.w, dr.l), slots, left, ("MN1", "MN4"))
    n_right = device_row("n", True, n_top, (pd.w, pd.l), (dr.w, dr.l), slots, right, ("MN3", "MN2"))
    p_left = device_row("p", False, p_bottom, (pu.w, pu.l), (pu_cd.w, pu_cd.l), slots, left, ("MP1", "MP4"))
    p_right = device_row("p", False, p_bottom, (pu.w, pu.l), (pu_cd.w, pu_cd.l), slots, right, ("MP3", "MP2"))

    # GATE LINES
    # Track 1 joins MN2 and MN3 (gate A), track 2 joins MN1 and MN4 (gate B) and runs under the
    # straps to the B column, track 3 joins the pull-up pairs (gates C and D).
    for gate in n_right:
        d.paint("poly", Rect(gate.x1, n_top, gate.x2, line1[1]))
    d.paint("poly", Rect(n_right[1].x1, line1[0], n_right[0].x2, line1[1]))
    for gate in n_left:
        d.paint("poly", Rect(gate.x1, n_top, gate.x2, line2[1]))
    x_b = mirror(x_a)
    d.paint("poly", Rect(n_left[0].x1, line2[0], x_b, line2[1]))
    for gate in p_left + p_right:
        d.paint("poly", Rect(gate.x1, line3[0], gate.x2, p_bottom))
        d.paint("poly", gate)
    for gate in n_left + n_right:
        d.paint("poly", gate)
    d.paint("poly", Rect(p_left[0].x1, line3[0], p_left[1].x2, line3[1]))
    d.paint("poly", Rect(p_right[1].x1, line3[0], p_right[0].x2, line3[1]))

    # STRAPS
    # The storage nodes are labelled, so that benches can probe them on the extracted netlist.
    li_half = half + r["li_enclose_end"]
    x_c = mirror(x_d)
    strap_y = (n_top + p_bottom) / 2
    for node, x in (("A", x_a), ("D", x_d), ("C", x_c), ("B", mirror(x_a))):
        layout.label(node, r["li"], Rect(x - half, strap_y - half, x + half, strap_y + half), port=False)
    m1 = r["m1_width"]
    mcon_half = r.get("mcon_cut", cut) / 2
    mcon_li_x = mcon_half + r["mcon_li_enclose_end"] if "mcon_li_enclose" in r else 0
    m1_pad_x = mcon_half + r["m1_enclose_end"]
    end = r["diff_enclose_end"]
    for x, y1, y2 in ((x_a, min(n_top - pd.w + end, y_a - half), a_bottom + 0.2), (x_d, n_top - dr.w + end, p_top - end),
                      (x_c, n_top - dr.w + end, p_top - end), (x_b, n_top - pd.w + end, a_bottom + 0.2)):
        d.paint("li", Rect(x - li_half, y1, x + li_half, y2))

    # GATE CONTACTS
    x_s_right = mirror(x_s)
    d.poly_contact(x_s_right, pc1_y, mcon=True)                       # gate A
    pc2_y = line2[1] - r["pc_poly_enclose"] - half
    d.poly_contact(x_b, pc2_y)                                        # gate B, into the B strap
    x_c_pad = x_d - max(max(li_half, mcon_li_x) + r["li_space"] + max(half, mcon_li_x) + 0.01,
                        m1_pad_x + r["m1_space"] + max(m1_pad_x, m1 / 2))
    x_d_pad = mirror(x_c_pad)
    pad_c = d.poly_contact(x_c_pad, pc3_y, mcon=True)                # gate C
    pad_d = d.poly_contact(x_d_pad, pc3_y, mcon=True)                # gate D
    # With short pull-ups the pad can stand closer to the outer pull-up gate of its own net than
    # the poly spacing; the gap is filled.
    for pad, gate in ((pad_c, p_left[0]), (pad_d, p_right[0])):
        x1, x2 = (gate.x2, pad.x1) if pad.x1 > gate.x2 else (pad.x2, gate.x1)
        if 0 < x2 - x1 < r["poly_space"]:
            d.paint("poly", Rect(x1, pad.y1, x2, pad.y2))

    # CROSSINGS ON METAL 1
    d.vwire("m1", x_s_right, y_a, pc1_y)
    d.hwire("m1", x_a, x_s_right, y_a)
    # A gap narrower than the spacing between the A jumper and the pad of gate A is filled.
    gap = (pc1_y - m1_pad_y) - (y_a + m1 / 2)
    if 0 < gap < r["m1_space"]:
        d.paint("m1", Rect(x_s_right - m1_pad_x, y_a - m1 / 2, x_s_right + m1_pad_x, pc1_y + m1_pad_y))
    d.mcon(x_a, y_a)
    d.hwire("m1", x_c_pad, x_c, pc3_y)
    d.mcon(x_c, pc3_y)
    y_down = pc3_y - m1_half - r["m1_space"] - m1 / 2 - JUMPER_SLACK
    d.vwire("m1", x_d_pad, y_down, pc3_y)
    d.hwire("m1", x_d, x_d_pad, y_down)
    d.mcon(x_d, y_down)

    # SUPPLY CONTACTS
    # Where the kit puts an interconnect pad under the mcon, the column is as wide as the contact's
    # pad, so that no notch opens between them.
    column = half + (r["li_enclose_end"] if "mcon_li_enclose" in r else 0)
    for x in (x_s, x_s_right):
        d.paint("li", Rect(x - column, mcon_vss_y - mcon_size / 2, x + column, n_top - min(pd.w, dr.w) + 0.06))
        d.mcon(x, mcon_vss_y, grow=True)
        d.mcon(x, vdd_y, grow=True)
    d.paint("m1", Rect(0, vss_y - rail, width, vss_y + rail))
    d.paint("m1", Rect(0, vdd_y - rail, width, vdd_y + rail))

    # ACCESS DEVICES
    # Every bitline row has a via to the bitline on metal 2. Where a device has more than one finger,
    # its node rows are joined by a bar of local interconnect over the end of the diffusion, and the
    # bitline rows leave room for it. The WL gates are poly lines across the cell, joined in the
    # middle, where no strap runs, by a poly bar that carries the WL contact.
    li_bar = r["li_width"] / 2
    for side, x1, x2 in (("BL", edge, spans[0]), ("BLB", mirror(spans[1]), mirror(edge))):
        d.paint("pdiff", Rect(x1, a_bottom, x2, a_top))
        # Each finger lies between two contact rows, of which the even one is the node row.
        device = "MP5" if side == "BL" else "MP6"
        for index, (name, (y1, y2)) in enumerate(zip(sizes.instance_names(device), gate_lines)):
            node, line = (rows[index], rows[index + 1]) if index % 2 == 0 else (rows[index + 1], rows[index])
            layout.transistor(name, Rect(x1, y1, x2, y2), ((x1 + x2) / 2, node), ((x1 + x2) / 2, line))
        inner = (x1 + r["diff_enclose_end"], x2 - r["diff_enclose_end"])
        x_node = x_a if side == "BL" else x_b
        # A bitline row stops short of the node bar where a node row lies above it, and its via
        # sits in the middle of the part that every bitline row has.
        room = li_bar + r["li_space"] + r["li_enclose_end"]
        short = (x_node + room, inner[1]) if side == "BL" else (inner[0], x_node - room)
        x_via = snap((short[0] + short[1]) / 2) if fingers > 1 else (x1 + x2) / 2
        if fingers > 1 and short[1] - short[0] < cut:
            raise SizingError(f"access width {x2 - x1:g} um leaves no room for the {side} contacts beside the node bar")
        for index, y in enumerate(rows):
            if index % 2 == 0:
                d.diff_row("p", *inner, y)
                continue
            d.diff_row("p", *(short if index + 1 < len(rows) else inner), y)
            d.mcon(x_via, y, grow=True)
            d.via1(x_via, y, grow=True)
        if fingers > 1:
            d.paint("li", Rect(x_node - li_bar, rows[0], x_node + li_bar, rows[-1 if fingers % 2 == 0 else -2]))
        d.vwire("m2", x_via, 0 + r["m2_width"] / 2, height - r["m2_width"] / 2)
        d.layout.label(side, r["m2"], Rect(x_via - 0.07, height / 2 - 0.07, x_via + 0.07, height / 2 + 0.07),
                       use="SIGNAL", direction="bidirectional")
    for y1, y2 in gate_lines:
        d.paint("poly", Rect(0, y1, width, y2))
    if fingers > 1:
        wl_pc = rows[1]
        pad_half = half + r["pc_poly_enclose"]
        d.paint("poly", Rect(width / 2 - pad_half, gate_lines[0][0], width / 2 + pad_half, gate_lines[-1][1]))
    else:
        wl_pc = sum(gate_lines[0]) / 2
    d.poly_contact(width / 2, wl_pc, wide_x=False)
    pad = d.mcon(width / 2, wl_pc)
    y_wl = rows[0]
    d.paint("m1", Rect(pad.x1, y_wl, pad.x2, pad.y2))
    d.paint("m1", Rect(0, y_wl - m1 / 2, width, y_wl + m1 / 2))

    # WELLS
    d.paint("nwell", Rect(0, nwell_y, width, height))
    d.paint("pwell", Rect(0, 0, width, nwell_y))

    # PORTS
    d.layout.label("WL", r["m1"], Rect(width / 2 - 0.3, y_wl - 0.07, width / 2 + 0.3, y_wl + 0.07), use="SIGNAL", direction="input")
    d.layout.label("VDD", r["m1"], Rect(0, vdd_y - rail, width, vdd_y + rail), use="POWER", direction="inout")
    d.layout.label("VSS", r["m1"], Rect(0, vss_y - rail, width, vss_y + rail), use="GROUND", direction="inout")
    d.layout.label("VPB", r["nwell"], Rect(0.2, height - 0.3, 0.5, height - 0.1), use="POWER", direction="inout")
    d.layout.label("VNB", r["pwell"], Rect(0.2, 0.3, 0.5, 0.5), use="GROUND", direction="inout")
    layout.boundary = Rect(0, 0, width, height)
    return layout, Frame(width, height, vss_y, vdd_y, nwell_y)

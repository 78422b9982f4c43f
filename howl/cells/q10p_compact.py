"""Compact row-cell layout of the q10p bitcell for kits without local interconnect (SG13G2)."""
import math

from ..sizing import SizingError
from ..prims.draw import Drawer
from ..prims.geometry import GRID, Layout, Rect, snap
from .frame import Frame


def _up(value):
    return snap(math.ceil(value / GRID - 1e-6) * GRID)


def draw(sizes, kit, name):
    """Two PMOS rows over one NMOS row, each row in the netlist's order.

    PMOS row one is BL, MP5, A, MP1, VDD, MP4, D and row two BLB, MP6, B, MP3, VDD, MP2, C, column
    for column, with MP5 and MP6 on one WL gate. The NMOS row is B, MN3, VSS, MN2, C and A, MN1,
    VSS, MN4, D. Storage nodes run on Metal1 straps, the jumpers and rails on Metal2 and the
    bitlines on Metal3.
    """
    r = kit.rules
    layout = Layout(name)
    d = Drawer(layout, r)
    cut, half = r["cut"], r["cut"] / 2
    enclose, to_gate = r["diff_enclose"], r["gate_to_contact"]
    contact_w = cut + 2 * r["diff_enclose_end"]
    dog_gap = max(to_gate, enclose + r["poly_to_diff"])  # contact to gate beside a dog-bone pad
    endcap, poly_space, poly_w = r["poly_endcap"], r["poly_space"], r["poly_width"]
    strap = r["li_width"] / 2
    m1_space = r["li_space"]
    via = r["mcon_cut"] / 2
    via_end = via + r["mcon_li_enclose_end"]  # Metal1 pad of a Via1, along its long side
    via_side = via + r["mcon_li_enclose"]
    pc_half = half + r["pc_poly_enclose"]

    access, access_b = sizes.device("MP5"), sizes.device("MP6")
    mp1, mp4 = sizes.device("MP1"), sizes.device("MP4")
    mn1, mn2, mn3, mn4 = (sizes.device(device) for device in ("MN1", "MN2", "MN3", "MN4"))
    if sizes.fingers != 1:
        raise SizingError("the compact floorplan draws each access device as one finger")
    if abs(mp1.w - mp4.w) > 1e-9 or len({round(device.w, 6) for device in (mn1, mn2, mn3, mn4)}) != 1:
        raise SizingError("the compact floorplan needs one width for the pull-ups and one for the pull-downs")
    if abs(access.l - access_b.l) > 1e-9:
        raise SizingError(f"the access devices share the WL gate and need one length, not {access.l:g} and {access_b.l:g}")
    if mp1.w >= min(access.w, access_b.w):
        raise SizingError(f"pull-ups of {mp1.w:g} um are not narrower than the access devices")
    wp, wn, wa = mp1.w, mn1.w, max(access.w, access_b.w)
    p_gap = dog_gap if wp < contact_w else to_gate
    n_gap = dog_gap if wn < contact_w else to_gate
    p_pad, n_pad = max(wp, contact_w), max(wn, contact_w)

    # Metal1 on a contact or a via runs along the strap it joins, so its end enclosure is given
    # along x or along y per contact.
    def contact(kind, x, y1, y2, along_x=False):
        cut_rect = Rect(x - half, y1, x + half, y2)
        d.paint("ndc" if kind == "n" else "pdc", cut_rect)
        end = r["li_enclose_end"]
        d.paint("li", cut_rect.grown(end, 0) if along_x else cut_rect.grown(0, end))

    def gate_contact(x, y, along_x=True):
        cut_rect = Rect(x - half, y - half, x + half, y + half)
        d.paint("poly", cut_rect.grown(r["pc_poly_enclose"]))
        d.paint("pc", cut_rect)
        end = r["li_enclose_end"]
        d.paint("li", cut_rect.grown(end, 0) if along_x else cut_rect.grown(0, end))

    def via1(x, y, li_along_x=True, m2_along_x=True):
        cut_rect = Rect(x - via, y - via, x + via, y + via)
        d.paint("mcon", cut_rect)
        end, side = r["mcon_li_enclose_end"], r["mcon_li_enclose"]
        d.paint("li", cut_rect.grown(end, side) if li_along_x else cut_rect.grown(side, end))
        end, side = r["m1_enclose_end"], r["m1_enclose"]
        d.paint("m1", cut_rect.grown(end, side) if m2_along_x else cut_rect.grown(side, end))

    # PMOS COLUMNS
    edge = r["diff_space"] / 2
    x_bl = edge + enclose + half
    gate_access = (x_bl + half + to_gate, x_bl + half + to_gate + access.l)
    x_a = gate_access[1] + to_gate + half
    step = x_a + half + enclose  # the access diffusion narrows to the pull-up width here
    gate_1 = (max(x_a + half + p_gap, step + r["poly_to_diff"]), 0)
    gate_1 = (gate_1[0], gate_1[0] + mp1.l)
    x_vdd = gate_1[1] + p_gap + half
    gate_4 = (x_vdd + half + p_gap, x_vdd + half + p_gap + mp4.l)
    x_d = gate_4[1] + p_gap + half
    p_end = x_d + half + enclose
    width = _up(p_end + edge)

    # STRAPS AND NMOS COLUMNS
    # Metal1 straps keep a full pitch from the contact columns they pass. D runs over MP4 and MP2,
    # and A left of the B column over the access gate. The NMOS row is [B MN3 VSS MN2 C] from the
    # left edge and [A MN1 VSS MN4 D] as far right as the gate-B contact beside the D strap allows;
    # C runs over MP1 and MP3 as far from the B column as the A jumper's via allows, to keep the
    # coupling between the storage nodes low.
    pitch = 2 * strap + m1_space
    n_pitch = lambda length: cut + 2 * n_gap + length
    x_strap_a = snap(x_a - pitch - 0.10)
    x_strap_d = snap(x_d - pitch - 0.03)
    n_x = {"B": x_bl}
    n_x["VSS1"] = n_x["B"] + n_pitch(mn3.l)
    n_x["C"] = n_x["VSS1"] + n_pitch(mn2.l)
    beside = via_side + m1_space + strap  # a strap beside a via's narrow pad
    vss2_limit = snap(x_strap_d - strap - m1_space - via_end - GRID)
    n_x["A"] = max(vss2_limit - n_pitch(mn1.l), x_a + 2 * beside, n_x["C"] + cut + 2 * enclose + r["diff_space"])
    n_x["VSS2"] = n_x["A"] + n_pitch(mn1.l)
    n_x["D"] = n_x["VSS2"] + n_pitch(mn4.l)
    x_strap_c = snap(n_x["A"] - beside)
    if x_strap_a - strap < x_bl + via_end + m1_space - 1e-9:
        raise SizingError("the access device is too short for the A strap beside the bitline contacts")
    if (x_strap_c - strap < x_a + via_side + m1_space - 1e-9 or x_strap_c + strap > gate_1[1] + 1e-9
            or x_strap_d - strap < x_vdd + via_end + m1_space - 1e-9):
        raise SizingError("the pull-ups are too short for the C and D straps")
    if n_x["A"] - n_x["C"] < cut + 2 * enclose + r["diff_space"] - 1e-9 or n_x["D"] + half + enclose > width - edge + 1e-9:
        raise SizingError("the NMOS row does not fit under the PMOS rows")
    n_gates = {}
    for device, left, length in (("MN3", "B", mn3.l), ("MN2", "VSS1", mn2.l), ("MN1", "A", mn1.l), ("MN4", "VSS2", mn4.l)):
        x1 = n_x[left] + half + n_gap
        n_gates[device] = (x1, x1 + length)

    # ROWS
    rail = r["rail"] / 2
    vss_y = rail
    n_top = _up(poly_space / 2 + endcap + wn)
    n_contact = n_top - n_pad / 2
    bar_n = (n_top + r["poly_to_diff"], n_top + r["poly_to_diff"] + poly_w)
    pc_n = n_top + r["pc_to_ndiff"] + half
    nwell_y = _up(n_top + r["nwell_to_ndiff"] + 0.02)
    # Row two's gates end above the NMOS gate contacts, and its gate-D contact clears their bars.
    p2_bottom = _up(max(nwell_y + r["nwell_over_pdiff"], pc_n + pc_half + poly_space + endcap,
                        bar_n[1] + poly_space + r["pc_to_pdiff"] + cut + r["pc_poly_enclose"]))
    p2_top = p2_bottom + wa
    p1_bottom = p2_top + r["diff_space"]
    p1_top = p1_bottom + wa
    pc_top = p1_top + r["pc_to_pdiff"] + half
    # The top edge clears half a poly space above the WL contact's poly and half a Metal1 space
    # above its Metal1 pad, because rows 2k and 2k + 1 meet at their top edges in the array.
    wl_pad = d.poly_contact_li(0, pc_top, mcon=True)
    height = _up(max(pc_top + pc_half + poly_space / 2, wl_pad.y2 + m1_space / 2))
    pc_d = p2_bottom - r["pc_to_pdiff"] - half

    # METAL2 TRACKS
    # From the bottom: the B jumper, whose vias clear the NMOS contacts' Metal1, the A jumper, the C
    # jumper beside the BLB landing, the BL landing between the rows, the VDD rail and WL. The C
    # jumper is the longest run on a storage node, so nothing runs beside it over its length.
    m2_space = r["m1_space"]
    jumper_gap = 0.3  # A to B jumper, wider than the spacing rule for less coupling
    track_b = _up(max(vss_y + rail + m2_space + via, n_contact + half + m1_space + via_end))
    track_a = _up(track_b + 2 * via + jumper_gap)
    track_c = _up(track_a + 2 * via + m2_space)
    blb_top = track_c + half                                   # last BLB contact in row two
    bl_y = _up(blb_top + r["li_enclose_end"] + m1_space + via_side)
    wl_y = pc_top
    vdd_y = snap((bl_y + via + wl_y - via) / 2)
    if (track_c - via < p2_bottom + enclose - 1e-9 or bl_y - via_side < p2_top - 1e-9
            or vdd_y - rail - m2_space < bl_y + via - 1e-9 or vdd_y + rail + m2_space > wl_y - via + 1e-9):
        raise SizingError("no room for the Metal2 tracks in the rows")

    # PMOS DIFFUSION
    # The access devices are full width; the pull-ups are narrow, at the outer edge of each row,
    # with dog-bone pads at their contacts.
    for bottom, top, outer, names in ((p1_bottom, p1_top, "top", ("MP5", "MP1", "MP4")),
                                      (p2_bottom, p2_top, "bottom", ("MP6", "MP3", "MP2"))):
        if outer == "top":
            bottom = top - access.w
        else:
            top = bottom + access_b.w
        d.paint("pdiff", Rect(edge, bottom, step, top))
        narrow = (top - wp, top) if outer == "top" else (bottom, bottom + wp)
        d.paint("pdiff", Rect(step - GRID, narrow[0], p_end, narrow[1]))
        pad = (top - p_pad, top) if outer == "top" else (bottom, bottom + p_pad)
        for x in (x_vdd, x_d):
            d.paint("pdiff", Rect(x - half - enclose, pad[0], x + half + enclose, pad[1]))
            contact("p", x, pad[0] + r["diff_enclose_end"], pad[1] - r["diff_enclose_end"])
        contact("p", x_a, bottom + r["diff_enclose_end"], top - r["diff_enclose_end"])
        contact("p", x_bl, bottom + r["diff_enclose_end"], top - r["diff_enclose_end"] if outer == "top" else min(blb_top, top - r["diff_enclose_end"]))
        access_channel = Rect(gate_access[0], bottom, gate_access[1], top)
        layout.transistor(names[0], access_channel, (x_a, access_channel.cy), (x_bl, access_channel.cy))
        for name, gate, x_drain in ((names[1], gate_1, x_a), (names[2], gate_4, x_d)):
            channel = Rect(gate[0], narrow[0], gate[1], narrow[1])
            layout.transistor(name, channel, (x_drain, channel.cy), (x_vdd, channel.cy))
    d.paint("li", Rect(x_bl - strap, p2_bottom + r["diff_enclose_end"], x_bl + strap, track_c))

    # NMOS DIFFUSION
    for first, last in (("B", "C"), ("A", "D")):
        d.paint("ndiff", Rect(n_x[first] - half - enclose, n_top - wn, n_x[last] + half + enclose, n_top))
    for net, x in n_x.items():
        d.paint("ndiff", Rect(x - half - enclose, n_top - n_pad, x + half + enclose, n_top))
        contact("n", x, n_contact - half, n_contact + half, along_x=net in ("C", "VSS1", "VSS2"))
    for device, drain, source in (("MN3", "B", "VSS1"), ("MN2", "C", "VSS1"), ("MN1", "A", "VSS2"), ("MN4", "D", "VSS2")):
        x1, x2 = n_gates[device]
        layout.transistor(device, Rect(x1, n_top - wn, x2, n_top), (n_x[drain], n_top - wn / 2), (n_x[source], n_top - wn / 2))

    # GATES
    # WL runs through both rows; C joins MP1 and MP4 above row one, D joins MP3 and MP2 under
    # row two, and each pair of NMOS gates is joined over the diffusion.
    d.paint("poly", Rect(gate_access[0], p2_bottom - endcap, gate_access[1], pc_top + pc_half))
    d.paint("poly", Rect(gate_1[0], p1_top - wp - endcap, gate_1[1], p1_top + r["poly_to_diff"] + poly_w))
    d.paint("poly", Rect(gate_4[0], p1_top - wp - endcap, gate_4[1], p1_top + r["poly_to_diff"] + poly_w))
    d.paint("poly", Rect(gate_1[1], p1_top + r["poly_to_diff"], gate_4[0], p1_top + r["poly_to_diff"] + poly_w))
    d.paint("poly", Rect(gate_1[0], p2_bottom - r["poly_to_diff"] - poly_w, gate_1[1], p2_bottom + wp + endcap))
    d.paint("poly", Rect(gate_4[0], p2_bottom - r["poly_to_diff"] - poly_w, gate_4[1], p2_bottom + wp + endcap))
    d.paint("poly", Rect(gate_1[1], p2_bottom - r["poly_to_diff"] - poly_w, gate_4[0], p2_bottom - r["poly_to_diff"]))
    for device, (x1, x2) in n_gates.items():
        d.paint("poly", Rect(x1, n_top - wn - endcap, x2, bar_n[1]))
    d.paint("poly", Rect(n_gates["MN3"][0], bar_n[0], n_gates["MN2"][1], bar_n[1]))
    d.paint("poly", Rect(n_gates["MN1"][0], bar_n[0], n_gates["MN4"][1], bar_n[1]))

    # GATE CONTACTS
    x_wl = (gate_access[0] + gate_access[1]) / 2
    d.poly_contact(x_wl, pc_top, mcon=True)                    # WL
    gate_contact(x_strap_c, pc_top, along_x=False)             # gate C
    gate_contact(x_strap_d, pc_d, along_x=False)               # gate D
    x_pc_a = x_strap_a
    x_pc_b = min(n_x["VSS2"], x_strap_d - 2 * pc_half - poly_space)  # clear of the gate-D contact
    gate_contact(x_pc_a, pc_n)                                 # gate A
    gate_contact(x_pc_b, pc_n)                                 # gate B

    # STRAPS
    end = r["diff_enclose_end"]
    wire = lambda x, y1, y2: d.paint("li", Rect(x - strap, min(y1, y2) - strap, x + strap, max(y1, y2) + strap))
    jog = lambda x1, x2, y: d.paint("li", Rect(min(x1, x2) - strap, y - strap, max(x1, x2) + strap, y + strap))
    y_a_jog = p1_bottom + end + strap
    jog(x_strap_a, x_a, y_a_jog)
    wire(x_strap_a, y_a_jog, pc_n)
    wire(x_strap_c, pc_top, n_contact)
    jog(x_strap_c, n_x["C"], n_contact)
    y_d = p1_top - p_pad / 2
    jog(x_strap_d, x_d, y_d)
    # D meets its NMOS contact at the contact's level unless the VSS contact beside it is in the way.
    vss2_edge = n_x["VSS2"] + via_end + GRID
    y_d_jog = n_contact if x_strap_d - strap - vss2_edge >= m1_space - 1e-9 else n_contact + half + m1_space + strap
    wire(x_strap_d, y_d, y_d_jog)
    jog(x_strap_d, n_x["D"], y_d_jog)
    if y_d_jog > n_contact:
        wire(n_x["D"], n_contact, y_d_jog)
    wire(x_vdd, p2_bottom + p_pad / 2, y_d)
    y_b = p2_bottom + end + strap
    wire(x_a, y_b, track_b)                                    # B strap
    wire(n_x["B"], n_contact, track_b)
    wire(n_x["A"], n_contact, track_a)
    wire(x_pc_b, pc_n, track_b)
    wire(x_d, p2_bottom + p_pad / 2, track_c)                  # C contact of row two
    for x in (n_x["VSS1"], n_x["VSS2"]):
        d.paint("li", Rect(x - half - r["li_enclose_end"], n_contact - half, x + half + r["li_enclose_end"], n_contact + half))

    # VIAS AND JUMPERS
    mcon_vss_y = max(vss_y, r["mcon_space"] / 2 + via, m1_space / 2 + via)
    for x in (n_x["VSS1"], n_x["VSS2"]):
        via1(x, mcon_vss_y)
        # grown to the least Metal1 area
        d.paint("li", Rect(x - via_end - GRID, mcon_vss_y - via_side, x + via_end + GRID, n_contact + half))
    m1 = r["m1_width"] / 2
    # Each via's Metal1 pad turns away from its nearest neighbour on Metal1.
    jumpers = ((track_a, ((x_strap_a, True), (n_x["A"], False))),
               (track_b, ((n_x["B"], False), (x_a, False), (x_pc_b, True))),
               (track_c, ((x_strap_c, False), (x_d, False))))
    for y, ends in jumpers:
        for x, li_along_x in ends:
            via1(x, y, li_along_x)
        d.paint("m1", Rect(ends[0][0] - via, y - m1, ends[-1][0] + via, y + m1))
    via1(x_vdd, vdd_y)
    # The gate-B contact and its via stand alone on Metal1, so their pad is grown to the least area.
    d.paint("li", Rect(x_pc_b - via_end - GRID, pc_n - half, x_pc_b + via_end + GRID,
                       pc_n - half + r["li_min_area"] / (2 * via_end) + GRID))
    d.paint("m1", Rect(0, vss_y - rail, width, vss_y + rail))
    d.paint("m1", Rect(0, vdd_y - rail, width, vdd_y + rail))
    d.paint("m1", Rect(0, wl_y - m1, width, wl_y + m1))

    # BITLINES
    m3 = r["m2_width"] / 2
    x_blb = snap(x_bl + 2 * m3 + r["m2_space"])
    via1(x_bl, bl_y)
    d.paint("li", Rect(x_bl - strap, bl_y, x_bl + strap, p1_bottom + r["diff_enclose_end"]))
    d.via1(x_bl, bl_y)
    # The BL landing pad is grown along the row to the least Metal2 area.
    d.paint("m1", Rect(x_bl - via - r["m1_enclose_end"], bl_y - m1, _up(x_bl - via - r["m1_enclose_end"] + r["m1_min_area"] / (2 * m1)) + GRID, bl_y + m1))
    via1(x_bl, track_c)
    # The landing pad between the two vias is grown to the least Metal2 area.
    landing = max(x_blb + via + r["via_enclose_end"], x_bl - via - r["m1_enclose_end"] + r["m1_min_area"] / (2 * m1))
    d.paint("m1", Rect(x_bl - via - r["m1_enclose_end"], track_c - m1, _up(landing), track_c + m1))
    d.via1(x_blb, track_c)
    for side, x in (("BL", x_bl), ("BLB", x_blb)):
        d.vwire("m2", x, m3, height - m3)
        layout.label(side, r["m2"], Rect(x - 0.07, height / 2 - 0.07, x + 0.07, height / 2 + 0.07),
                     use="SIGNAL", direction="bidirectional")

    # WELLS
    d.paint("nwell", Rect(0, nwell_y, width, height))
    d.paint("pwell", Rect(0, 0, width, nwell_y))

    # LABELS
    for node, x, y in (("A", x_strap_a, (y_a_jog + pc_n) / 2), ("B", x_a, (y_b + track_b) / 2),
                       ("C", x_strap_c, (p2_top + p1_bottom) / 2), ("D", x_strap_d, (p2_top + p1_bottom) / 2)):
        layout.label(node, r["li"], Rect(x - 0.05, y - 0.05, x + 0.05, y + 0.05), port=False)
    layout.label("WL", r["m1"], Rect(width / 2 - 0.3, wl_y - 0.07, width / 2 + 0.3, wl_y + 0.07), use="SIGNAL", direction="input")
    layout.label("VDD", r["m1"], Rect(0, vdd_y - rail, width, vdd_y + rail), use="POWER", direction="inout")
    layout.label("VSS", r["m1"], Rect(0, vss_y - rail, width, vss_y + rail), use="GROUND", direction="inout")
    layout.label("VPB", r["nwell"], Rect(0.2, height - 0.3, 0.5, height - 0.1), use="POWER", direction="inout")
    layout.label("VNB", r["pwell"], Rect(0.2, 0.3, 0.5, 0.5), use="GROUND", direction="inout")
    layout.boundary = Rect(0, 0, width, height)
    return layout, Frame(width, height, vss_y, vdd_y, nwell_y)

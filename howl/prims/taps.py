from .draw import Drawer
from .geometry import Layout, Rect


def tie_inset(rules):
    """From the tap cell's side to its tie diffusion."""
    return max(rules["diff_space"] / 2, rules["nwell_over_ntap"])


def tap_row(name, rules, width, frame, tie_height=0.42):
    """A strip of substrate and n-well ties that abuts a row of cells and shares its rails and n-well."""
    layout = Layout(name)
    d = Drawer(layout, rules)
    half = rules["cut"] / 2
    inset = tie_inset(rules)
    x1, x2 = inset, width - inset
    if x2 - x1 < rules["cut"] + 2 * rules["li_enclose_end"] - 1e-9:
        raise ValueError(f"tap row {name}: {width} um is too narrow for a contacted tie")

    # SUBSTRATE TIE
    # The tie is as tall as the room under the n-well allows, up to tie_height.
    inset_y = rules.get("tie_inset", 0.12)
    p_bottom = frame.vss_y - rules["rail"] / 2 + rules["diff_space"] / 2
    p_top = min(p_bottom + tie_height, frame.nwell_y - rules["ptap_to_nwell"])
    if p_top - p_bottom < rules["cut"] + 2 * inset_y - 1e-9:
        raise ValueError(f"tap row {name}: the substrate tie reaches the n-well")
    d.paint("ptap", Rect(x1, p_bottom, x2, p_top))
    inset_x = max(rules["li_enclose_end"], rules["diff_enclose"])
    cut = Rect(x1 + inset_x, p_bottom + inset_y, x2 - inset_x, p_top - inset_y)
    d.paint("ptapc", cut)
    # Mirrored rows meet at the VSS edge, so the contact keeps half its spacing from it.
    mcon_half = rules.get("mcon_cut", rules["cut"]) / 2
    mcon_y = max(frame.vss_y, rules["mcon_space"] / 2 + mcon_half, rules["li_space"] / 2 + mcon_half)
    d.paint("li", Rect(cut.x1 - rules["li_enclose_end"], mcon_y - mcon_half, cut.x2 + rules["li_enclose_end"], cut.y2))
    d.mcon(width / 2, mcon_y)

    # N-WELL TIE
    n_bottom = frame.vdd_y - tie_height / 2
    n_top = n_bottom + tie_height
    if n_bottom < frame.nwell_y + rules["nwell_over_ntap"]:
        raise ValueError(f"tap row {name}: the n-well tie leaves the n-well")
    d.paint("ntap", Rect(x1, n_bottom, x2, n_top))
    cut = Rect(x1 + inset_x, n_bottom + inset_y, x2 - inset_x, n_top - inset_y)
    d.paint("ntapc", cut)
    d.paint("li", cut.grown(rules["li_enclose_end"], 0))
    d.mcon(width / 2, frame.vdd_y)

    # RAILS AND WELLS
    rail = rules["rail"] / 2
    d.paint("m1", Rect(0, frame.vss_y - rail, width, frame.vss_y + rail))
    d.paint("m1", Rect(0, frame.vdd_y - rail, width, frame.vdd_y + rail))
    d.paint("nwell", Rect(0, frame.nwell_y, width, frame.height))
    d.paint("pwell", Rect(0, 0, width, frame.nwell_y))
    layout.label("VDD", rules["m1"], Rect(0, frame.vdd_y - rail, width, frame.vdd_y + rail), use="POWER", direction="inout")
    layout.label("VSS", rules["m1"], Rect(0, frame.vss_y - rail, width, frame.vss_y + rail), use="GROUND", direction="inout")
    layout.label("VPB", rules["nwell"], Rect(x1, frame.height - 0.3, x2, frame.height - 0.1), use="POWER", direction="inout")
    layout.label("VNB", rules["pwell"], Rect(x1, frame.nwell_y - 0.3, x2, frame.nwell_y - 0.1), use="GROUND", direction="inout")
    layout.boundary = Rect(0, 0, width, frame.height)
    return layout

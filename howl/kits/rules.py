"""Drawing rules that the HOWL primitives draw to, in um, on Magic layer names."""

SKY130 = {
    "ndiff": "ndiff", "pdiff": "pdiff", "ndc": "ndc", "pdc": "pdc", "ptap": "psd", "ntap": "nsd",
    "ptapc": "psc", "ntapc": "nsc", "poly": "poly", "pc": "pc", "li": "li", "mcon": "mcon",
    "m1": "m1", "via1": "via", "m2": "m2", "via2": "via2", "m3": "m3", "nwell": "nwell", "pwell": "pwell",
    "cut": 0.17,             # licon and mcon
    "cut_space": 0.17,
    "diff_enclose": 0.04,
    "diff_enclose_end": 0.06,
    "diff_space": 0.27,
    "gate_to_contact": 0.055,
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_endcap": 0.13,
    "poly_to_diff": 0.075,
    "diff_past_gate": 0.25,
    "pc_to_ndiff": 0.19,
    "pc_to_pdiff": 0.235,
    "pc_poly_enclose": 0.05,
    "pc_poly_enclose_end": 0.08,
    "li_width": 0.17,
    "li_space": 0.17,
    "li_enclose_end": 0.08,
    "mcon_space": 0.19,
    "m1_enclose": 0.03,
    "m1_enclose_end": 0.06,
    "m1_width": 0.14,
    "m1_space": 0.14,
    "via": 0.15,
    "via_enclose": 0.055,
    "via_enclose_end": 0.085,
    "m2_width": 0.14,
    "m2_space": 0.14,
    "via2_size": 0.28,       # Magic's via2 type, the cut with its least Metal2 enclosure
    "via2_m2_end": 0.045,    # more Metal2 in one direction
    "via2_m3": 0.025,        # Metal3 round Magic's via2 type
    "m3_width": 0.30,
    "m3_space": 0.30,
    "nwell_over_pdiff": 0.18,
    "nwell_to_ndiff": 0.34,
    "nwell_over_ntap": 0.18,
    "ptap_to_nwell": 0.13,
    "rail": 0.30,            # m1 supply rail width
    "tap_width": 0.7,
    "tap_reach": 15.0,       # LU.2 and LU.3: every diffusion within 15 um of a tie
}

# SG13G2 has no local interconnect: the contacts land on Metal1. The roles of the SKY130 stack move
# up one level, so the straps are Metal1, the crossings and rails Metal2, the bitlines Metal3 and the
# sense amplifier's trunks Metal4. Magic's Via1, Via2 and Via3 types are drawn 0.2 um square with the
# 0.005 um metal enclosure inside.
SG13G2 = {
    "ndiff": "ndiff", "pdiff": "pdiff", "ndc": "ndc", "pdc": "pdc", "ptap": "psd", "ntap": "nsd",
    "ptapc": "psc", "ntapc": "nsc", "poly": "poly", "pc": "pc", "li": "metal1", "mcon": "via1",
    "m1": "metal2", "via1": "via2", "m2": "metal3", "via2": "via3", "m3": "metal4", "nwell": "nwell", "pwell": "pwell",
    "cut": 0.16,             # Cont
    "cut_space": 0.18,
    "diff_enclose": 0.07,
    "diff_enclose_end": 0.07,
    "diff_space": 0.21,
    "gate_to_contact": 0.11,
    "poly_width": 0.13,
    "poly_space": 0.18,
    "poly_endcap": 0.18,
    "poly_to_diff": 0.07,
    "diff_past_gate": 0.23,
    "pc_to_ndiff": 0.14,
    "pc_to_pdiff": 0.14,
    "pc_poly_enclose": 0.07,
    "pc_poly_enclose_end": 0.07,
    "li_width": 0.16,
    "li_space": 0.18,
    "li_enclose_end": 0.05,
    "mcon_cut": 0.20,        # Via1 with its Metal2 enclosure
    "mcon_li_enclose": 0.005,
    "mcon_li_enclose_end": 0.05,
    "mcon_space": 0.21,
    "m1_enclose": 0.0,
    "m1_enclose_end": 0.05,
    "m1_width": 0.20,
    "m1_space": 0.21,
    "via": 0.20,             # Via2 with its Metal3 enclosure
    "via_enclose": 0.0,
    "via_enclose_end": 0.05,
    "m2_width": 0.20,
    "m2_space": 0.21,
    "via2_size": 0.20,       # Magic's via3 type, the Via3 cut (V3.a) with its Metal3 enclosure (V3.c)
    "via2_m2_end": 0.045,    # V3.c1 less V3.c, Metal3 past the type in one direction
    "via2_m3": 0.0,          # M4.c lies inside the type
    "via2_m3_end": 0.045,    # M4.c1 less V3.c, Metal4 past the type along the trunk
    "m3_width": 0.20,        # M4.a
    "m3_space": 0.21,        # M4.b
    "nwell_over_pdiff": 0.31,
    "nwell_to_ndiff": 0.31,
    "nwell_over_ntap": 0.24,
    "ptap_to_nwell": 0.24,
    "rail": 0.20,            # Metal2 supply rail width, narrow for less coupling to the storage nodes
    "tap_width": 1.1,        # the substrate tie's pSD reaches 0.25 um2 (pSD.k)
    "tap_reach": 20.0,       # LU.a and LU.b: every diffusion within 20 um of a tie
    "tie_inset": 0.07,       # Activ over Cont in the ties
    "li_min_area": 0.09,     # M1.d
    "m1_min_area": 0.144,    # M2.d
    "m2_min_area": 0.144,    # M3.d
}

RULES = {"sky130": SKY130, "ihp-sg13g2": SG13G2}


class NoRules(ValueError):
    pass


def get(kit_name):
    if kit_name not in RULES:
        raise NoRules(f"no drawing rules for kit {kit_name} yet, so its layouts cannot be drawn")
    return RULES[kit_name]

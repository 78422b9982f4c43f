"""Drawing rules that the HOWL primitives draw to, in um, on Magic layer names."""

SKY130 = {
    "ndiff": "ndiff", "pdiff": "pdiff", "ndc": "ndc", "pdc": "pdc", "ptap": "psd", "ntap": "nsd",
    "ptapc": "psc", "ntapc": "nsc", "poly": "poly", "pc": "pc", "li": "li", "mcon": "mcon",
    "m1": "m1", "via1": "via", "m2": "m2", "nwell": "nwell", "pwell": "pwell",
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
    "nwell_over_pdiff": 0.18,
    "nwell_to_ndiff": 0.34,
    "nwell_over_ntap": 0.18,
    "ptap_to_nwell": 0.13,
    "rail": 0.30,            # m1 supply rail width
}

RULES = {"sky130": SKY130}


class NoRules(ValueError):
    pass


def get(kit_name):
    if kit_name not in RULES:
        raise NoRules(f"no drawing rules for kit {kit_name} yet, so its layouts cannot be drawn")
    return RULES[kit_name]

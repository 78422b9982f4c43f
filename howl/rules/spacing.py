from dataclasses import dataclass


@dataclass(frozen=True)
class WideSpacing:
    name: str
    layer: str
    space: float  # um
    width: float  # um, a part strictly wider than this is wide
    run: float  # um, the parallel run must be strictly longer than this
    exempt: str | None = None  # layer whose wide parts are not checked


# Values from the kit's rule_decks/sg13g2_tech_default.json (M1_e, M1_f, Mn_e, Mn_f, TM2_bR)
RULES = (
    WideSpacing("M1.e", "Metal1", 0.22, 0.3, 1.0),
    WideSpacing("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *(WideSpacing(f"M{number}.{letter}", f"Metal{number}", space, width, run)
      for number in range(2, 6)
      for letter, space, width, run in (("e", 0.24, 0.39, 1.0), ("f", 0.6, 10.0, 10.0))),
    WideSpacing("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, exempt="IND"),
)


def check(drawing):
    violations = []
    for rule in RULES:
        metal = drawing.region(rule.layer)
        if metal.is_empty():
            continue

        # Wide parts by opening
        candidates = metal - drawing.region(rule.exempt) if rule.exempt else metal
        half = drawing.units(rule.width / 2)
        wide = candidates.sized(-half).sized(half)

        # Any metal against a wide part
        # Shielding is off because a wide part's own edge would shield the gap between two wide lines,
        # which the kit's deck misses (IHP-Open-PDK issue 1222). Such a gap is found from both sides,
        # so the edge pairs are merged to one marker per gap.
        pairs = metal.separation_check(wide, drawing.units(rule.space), min_projection=drawing.units(rule.run) + 1,
                                       shielded=False)
        text = (f"{rule.layer} closer than {rule.space:g} um to a part wider than {rule.width:g} um "
                f"over a run above {rule.run:g} um")
        violations += [drawing.violation(rule.name, text, polygon) for polygon in pairs.polygons().merged().each()]
    return violations

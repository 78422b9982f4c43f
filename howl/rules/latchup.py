import math

import klayout.db as db

from .drawing import RuleError

RULE = "LU.b"
REACH = 20.0  # um, LU_b in the kit's rule_decks/sg13g2_tech_default.json
DISC_SIDES = 128


def disc(drawing, radius):
    # The vertices sit on the circle, so the polygon lies inside it and a tie never seems to
    # reach further than it does. The cost is a false flag of at most 6 nm at 20 um.
    units = drawing.units(radius)
    return db.Polygon([db.Point(round(units * math.cos(2 * math.pi * step / DISC_SIDES)),
                                round(units * math.sin(2 * math.pi * step / DISC_SIDES)))
                       for step in range(DISC_SIDES)])


def check(drawing):
    activ = drawing.region("Activ")
    if activ.is_empty():
        raise RuleError(f"{drawing.path} holds no Activ under cell {drawing.cell.name}, so {RULE} cannot be judged")

    # N+ and P+ as the kit derives them
    psd = drawing.region("pSD")
    n_active = activ - (psd + drawing.region("nSD.block"))
    p_active = activ & psd

    # Outside NWell and PWell.block
    no_pwell = drawing.region("NWell") + drawing.region("PWell.block")
    n_plus = n_active - no_pwell
    ties = p_active - no_pwell

    # Every part of N+ within reach of a tie
    if ties.is_empty():
        far = n_plus
        text = "N+ Activ outside NWell in a cell with no substrate tie"
    else:
        far = n_plus - ties.minkowski_sum(disc(drawing, REACH))
        text = f"N+ Activ outside NWell further than {REACH:g} um from a substrate tie"
    return [drawing.violation(RULE, text, polygon) for polygon in far.merged().each()]

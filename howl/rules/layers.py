# GDS layer and datatype of every layer the checks read. They come from the kit's
# libs.tech/klayout/tech/drc/rule_decks/layers_def.drc, and the metals agree with
# libs.tech/klayout/tech/sg13g2.map. Only the drawing datatypes are read, as in the kit's deck.
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

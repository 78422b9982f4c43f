from .geometry import Rect, centred


class Drawer:
    """Contacts and wires drawn to one kit's rules on a Layout."""

    def __init__(self, layout, rules):
        self.layout = layout
        self.rules = rules

    def paint(self, layer, rect):
        return self.layout.add(self.rules[layer], rect)

    # DIFFUSION CONTACTS
    def diff_contact(self, kind, x, y1, y2):
        """A column of diffusion contacts at x from y1 to y2, with local interconnect over it."""
        r = self.rules
        cut = Rect(x - r["cut"] / 2, y1, x + r["cut"] / 2, y2)
        self.paint("ndc" if kind == "n" else "pdc", cut)
        self.paint("li", cut.grown(r["li_enclose_end"], 0))
        return cut

    def diff_row(self, kind, x1, x2, y):
        """A row of diffusion contacts centred on y from x1 to x2, with local interconnect."""
        r = self.rules
        cut = Rect(x1, y - r["cut"] / 2, x2, y + r["cut"] / 2)
        self.paint("ndc" if kind == "n" else "pdc", cut)
        self.paint("li", cut.grown(r["li_enclose_end"], 0))
        return cut

    # POLY CONTACTS
    def poly_contact(self, x, y, wide_x=True, mcon=False):
        """A poly contact centred on (x, y), with its poly pad and local interconnect, and an optional mcon."""
        r = self.rules
        cut = centred(x, y, r["cut"], r["cut"])
        end, side = r["pc_poly_enclose_end"], r["pc_poly_enclose"]
        pad = cut.grown(end, side) if wide_x else cut.grown(side, end)
        self.paint("poly", pad)
        self.paint("pc", cut)
        self.paint("li", cut.grown(0, r["li_enclose_end"]))
        if mcon:
            self.mcon(x, y)
        return pad

    # METAL
    def mcon(self, x, y, wide_x=True):
        r = self.rules
        cut = centred(x, y, r["cut"], r["cut"])
        self.paint("mcon", cut)
        end, side = r["m1_enclose_end"], r["m1_enclose"]
        return self.paint("m1", cut.grown(end, side) if wide_x else cut.grown(side, end))

    def via1(self, x, y, wide_y=True):
        r = self.rules
        cut = centred(x, y, r["via"], r["via"])
        # Magic's via type carries its minimum metal enclosure, and the cut is generated inside it.
        self.paint("via1", cut.grown(r["via_enclose"]))
        end, side = r["via_enclose_end"], r["via_enclose"]
        self.paint("m1", cut.grown(end, side))
        return self.paint("m2", cut.grown(side, end) if wide_y else cut.grown(end, side))

    def hwire(self, layer, x1, x2, y, width=None):
        width = width or self.rules[f"{layer}_width"]
        return self.paint(layer, Rect(min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2))

    def vwire(self, layer, x, y1, y2, width=None):
        width = width or self.rules[f"{layer}_width"]
        return self.paint(layer, Rect(x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2))

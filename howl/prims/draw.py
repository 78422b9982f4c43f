from .geometry import Rect, centred, snap


def least_area(rect, area, along_x):
    """The rectangle grown along one axis, about its centre, to at least the given area."""
    if not area or rect.width * rect.height >= area - 1e-9:
        return rect
    if along_x:
        grow = snap((area / rect.height - rect.width) / 2 + 0.0025)
        return rect.grown(grow, 0)
    grow = snap((area / rect.width - rect.height) / 2 + 0.0025)
    return rect.grown(0, grow)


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
    def poly_contact(self, x, y, wide_x=True, mcon=False, mcon_wide_x=True):
        """A poly contact centred on (x, y), with its poly pad and local interconnect, and an optional mcon."""
        r = self.rules
        cut = centred(x, y, r["cut"], r["cut"])
        end, side = r["pc_poly_enclose_end"], r["pc_poly_enclose"]
        pad = cut.grown(end, side) if wide_x else cut.grown(side, end)
        self.paint("poly", pad)
        self.paint("pc", cut)
        self.paint("li", self.poly_contact_li(x, y, mcon, mcon_wide_x))
        if mcon:
            self.mcon(x, y, mcon_wide_x)
        return pad

    def poly_contact_li(self, x, y, mcon=False, mcon_wide_x=True):
        """The local interconnect that a poly contact paints, with its mcon's pad where the kit has one."""
        r = self.rules
        li = centred(x, y, r["cut"], r["cut"]).grown(0, r["li_enclose_end"])
        if mcon and "mcon_li_enclose" in r:
            li = li.union(self._mcon_li(x, y, mcon_wide_x))
        return least_area(li, r.get("li_min_area"), not mcon_wide_x)

    # METAL
    def _mcon_li(self, x, y, wide_x):
        r = self.rules
        size = r.get("mcon_cut", r["cut"])
        cut = centred(x, y, size, size)
        end, side = r["mcon_li_enclose_end"], r["mcon_li_enclose"]
        return cut.grown(end, side) if wide_x else cut.grown(side, end)

    def mcon(self, x, y, wide_x=True, grow=False):
        """An mcon with its metal pads; grow makes a lone top pad reach the least metal area."""
        r = self.rules
        size = r.get("mcon_cut", r["cut"])
        cut = centred(x, y, size, size)
        self.paint("mcon", cut)
        if "mcon_li_enclose" in r:
            li = self._mcon_li(x, y, wide_x)
            self.paint("li", least_area(li, r.get("li_min_area"), wide_x) if grow else li)
        end, side = r["m1_enclose_end"], r["m1_enclose"]
        pad = cut.grown(end, side) if wide_x else cut.grown(side, end)
        return self.paint("m1", least_area(pad, r.get("m1_min_area"), wide_x) if grow else pad)

    def via1(self, x, y, wide_y=True, grow=False):
        r = self.rules
        cut = centred(x, y, r["via"], r["via"])
        # Magic's via type carries its minimum metal enclosure, and the cut is generated inside it.
        self.paint("via1", cut.grown(r["via_enclose"]))
        end, side = r["via_enclose_end"], r["via_enclose"]
        lower = cut.grown(end, side)
        upper = cut.grown(side, end) if wide_y else cut.grown(end, side)
        self.paint("m1", least_area(lower, r.get("m1_min_area"), True) if grow else lower)
        return self.paint("m2", least_area(upper, r.get("m2_min_area"), not wide_y) if grow else upper)

    def hwire(self, layer, x1, x2, y, width=None):
        width = width or self.rules[f"{layer}_width"]
        return self.paint(layer, Rect(min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2))

    def vwire(self, layer, x, y1, y2, width=None):
        width = width or self.rules[f"{layer}_width"]
        return self.paint(layer, Rect(x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2))

"""The bitcell tiled into an array, with tap columns and the straps that join rows and columns."""
from ..prims import Layout, Rect, tap_groups, tile
from ..prims.draw import Drawer
from ..prims.taps import tie_inset


def array_name(variant, rows, cols):
    return f"howl_{variant}_{rows}x{cols}"


def ports(rows, cols):
    return ([f"BL{column}" for column in range(cols)] + [f"BLB{column}" for column in range(cols)] +
            [f"WL{row}" for row in range(rows)] + ["VDD", "VSS"])


def draw(cell, frame, tap_name, rules, rows, cols, name):
    """The array's layout: cell and tap instances, WL bridges over the tap columns, and a VSS and a
    VDD strap on metal 2 down every tap column with a via at each row's rail."""
    r = rules
    tap_width = r["tap_width"]
    columns = tap_groups(cols, frame.width, tap_width, r["tap_reach"], tie_inset(r))
    layout = Layout(name)
    for instance in tile(cell.name, tap_name, rows, columns, frame.height):
        layout.place(instance)

    height = rows * frame.height
    labels = {label.text: label.rect for label in cell.labels}
    m1, m2 = r["m1_width"], r["m2_width"]

    def y_in(row, y):
        return row * frame.height + (frame.height - y if row % 2 else y)

    # WORDLINES
    wl_y = labels["WL"].cy
    for row in range(rows):
        y = y_in(row, wl_y)
        for x in columns.tap_x():
            layout.add(r["m1"], Rect(x, y - m1 / 2, x + tap_width, y + m1 / 2))
        layout.label(f"WL{row}", r["m1"], Rect(0, y - m1 / 2, tap_width, y + m1 / 2), use="SIGNAL",
                     direction="input")

    # SUPPLY STRAPS
    d = Drawer(layout, r)
    for index, x in enumerate(columns.tap_x()):
        for net, offset, rail_y in (("VSS", 0.25, frame.vss_y), ("VDD", 0.75, frame.vdd_y)):
            strap_x = x + offset * tap_width
            d.vwire("m2", strap_x, m2 / 2, height - m2 / 2)
            # Mirrored rows share their VSS rail at the common edge, where one via serves both.
            groups = []
            for y in sorted(y_in(row, rail_y) for row in range(rows)):
                if groups and y - groups[-1][-1] <= r["rail"] + 1e-6:
                    groups[-1].append(y)
                else:
                    groups.append([y])
            pad = r["via"] / 2 + r["via_enclose_end"]
            for group in groups:
                d.via1(strap_x, min(max((group[0] + group[-1]) / 2, pad), height - pad))
            if index == 0:
                layout.label(net, r["m2"], Rect(strap_x - m2 / 2, height / 2 - 0.1, strap_x + m2 / 2, height / 2 + 0.1),
                             use="POWER" if net == "VDD" else "GROUND", direction="inout")

    # BITLINES
    for column, x in enumerate(columns.cell_x()):
        for side in ("BL", "BLB"):
            bx = x + labels[side].cx
            layout.label(f"{side}{column}", r["m2"], Rect(bx - m2 / 2, height - 0.3, bx + m2 / 2, height - 0.1),
                         use="SIGNAL", direction="bidirectional")

    layout.boundary = Rect(0, 0, columns.width, height)
    return layout, columns

from pathlib import Path

import pytest

from howl import cells, kits, sizing
from howl.cells import q10p_layout
from howl.kits import rules
from howl.prims import tap_row
from howl.prims.geometry import GRID

SKY130 = kits.get("sky130")
SG13G2 = kits.get("ihp-sg13g2")
CASES = Path(__file__).parent / "cases"
SIZINGS = {
    "default": lambda: sizing.load(SKY130),
    "cr2": lambda: sizing.load(SKY130, "q10p_cr2"),
    "wide": lambda: sizing.load(SKY130, path=CASES / "q10p_wide_access.toml"),
}


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


@pytest.mark.parametrize("case", sorted(SIZINGS))
def test_shapes_inside_outline_and_on_grid(case):
    layout, frame = q10p_layout.draw(SIZINGS[case](), SKY130, "howl_q10p")
    box = layout.boundary
    assert (box.width, box.height) == (frame.width, frame.height)
    for layer, rect in layout.shapes:
        assert box.x1 <= rect.x1 and rect.x2 <= box.x2 and box.y1 <= rect.y1 and rect.y2 <= box.y2, (layer, rect)
        assert all(on_grid(value) for value in (rect.x1, rect.y1, rect.x2, rect.y2)), (layer, rect)
    assert on_grid(frame.width / 2)


@pytest.mark.parametrize("case", sorted(SIZINGS))
def test_ports_and_storage_nodes_are_labelled(case):
    layout, _ = q10p_layout.draw(SIZINGS[case](), SKY130, "howl_q10p")
    ports = {label.text for label in layout.labels if label.port}
    nodes = {label.text for label in layout.labels if not label.port}
    assert ports == set(cells.PORTS)
    assert nodes == {"A", "B", "C", "D"}


def test_cell_widens_with_the_access_device():
    _, narrow = q10p_layout.draw(SIZINGS["default"](), SKY130, "howl_q10p")
    _, wide = q10p_layout.draw(SIZINGS["wide"](), SKY130, "howl_q10p")
    room = 2 * (0.18 + 2.5) + 2 * 0.235 + 0.17  # n-well margin, two access devices, WL contact
    assert narrow.width < room <= wide.width


def test_tap_shares_rails_and_well():
    layout, frame = q10p_layout.draw(SIZINGS["default"](), SKY130, "howl_q10p")
    tap = tap_row("howl_tap_q10p", rules.get("sky130"), 0.7, frame)
    rails = lambda drawn: sorted((label.rect.y1, label.rect.y2) for label in drawn.labels if label.use in ("POWER", "GROUND") and label.layer == "m1")
    wells = lambda drawn: [(r.y1, r.y2) for layer, r in drawn.shapes if layer == "nwell"]
    assert rails(tap) == rails(layout)
    assert wells(tap) == wells(layout)
    assert tap.boundary.height == layout.boundary.height


# Magic flags these on any cell without taps of its own; drc in signoff places the cell between taps.
TAP_RULES = {"nwell.4", "LU.2", "LU.3"}


@pytest.mark.parametrize("sizing_file", [None, CASES / "q10p_narrow_fingers.toml"])
def test_two_finger_access_is_drc_clean(tmp_path, sizing_file):
    from howl import build
    result = build.cell("q10p", SKY130, tmp_path, sizing_file)
    rules = {why.rsplit("(", 1)[-1].rstrip(")") for why in result["drc"]["howl_q10p"]}
    assert rules <= TAP_RULES, result["drc"]["howl_q10p"]


def test_access_too_narrow_for_its_fingers_fails():
    import dataclasses
    sizes = dataclasses.replace(sizing.load(SKY130), access=sizing.Size(0.5, 0.2))
    with pytest.raises(ValueError, match="no room"):
        q10p_layout.draw(sizes, SKY130, "howl_q10p")


def test_fingers_stack_along_the_height():
    import dataclasses
    two = sizing.load(SKY130)
    one = dataclasses.replace(two, fingers=1)
    _, tall = q10p_layout.draw(two, SKY130, "howl_q10p")
    _, short = q10p_layout.draw(one, SKY130, "howl_q10p")
    rules_ = rules.get("sky130")
    pitch = two.access.l + 2 * rules_["gate_to_contact"] + rules_["cut"]
    assert tall.width == short.width
    assert tall.height - short.height == pytest.approx(pitch, abs=GRID)


def test_sky130_geometry_unchanged():
    from geometry import script
    committed = (CASES / "q10p_sky130.tcl").read_text()
    assert script() == committed, "the SKY130 cell or its tap moved; tests/cases/q10p_sky130.tcl holds the released geometry"


# COMPACT SG13G2 FLOORPLAN

def test_compact_shapes_inside_outline_on_grid_and_labelled():
    sizes = sizing.load(SG13G2)
    assert sizes.floorplan == "compact"
    layout, frame = q10p_layout.draw(sizes, SG13G2, "howl_q10p")
    box = layout.boundary
    assert (box.width, box.height) == (frame.width, frame.height)
    for layer, rect in layout.shapes:
        assert box.x1 <= rect.x1 and rect.x2 <= box.x2 and box.y1 <= rect.y1 and rect.y2 <= box.y2, (layer, rect)
        assert all(on_grid(value) for value in (rect.x1, rect.y1, rect.x2, rect.y2)), (layer, rect)
    assert {label.text for label in layout.labels if label.port} == set(cells.PORTS)
    assert {label.text for label in layout.labels if not label.port} == {"A", "B", "C", "D"}


def test_compact_tap_shares_rails_and_well():
    layout, frame = q10p_layout.draw(sizing.load(SG13G2), SG13G2, "howl_q10p")
    kit_rules = rules.get("ihp-sg13g2")
    tap = tap_row("howl_tap_q10p", kit_rules, kit_rules["tap_width"], frame)
    rails = lambda drawn: sorted((label.rect.y1, label.rect.y2) for label in drawn.labels if label.use in ("POWER", "GROUND") and label.layer == "metal2")
    assert rails(tap) == rails(layout) and len(rails(layout)) == 2
    assert tap.boundary.height == layout.boundary.height


class NarrowB(sizing.Sizing):
    def device(self, name):
        size = super().device(name)
        return sizing.Size(size.w / 2, size.l) if name == "MP6" else size


def test_compact_draws_each_access_device_at_its_own_width():
    import dataclasses
    sizes = sizing.load(SG13G2)
    narrow = NarrowB(**{field.name: getattr(sizes, field.name) for field in dataclasses.fields(sizes)})
    widths = {}
    for name, drawn in (("even", sizes), ("narrow", narrow)):
        layout, _ = q10p_layout.draw(drawn, SG13G2, "howl_q10p")
        widths[name] = sorted((rect.y1, rect.height) for layer, rect in layout.shapes if layer == "pdiff" and rect.x1 < 0.2)
    assert [height for _, height in widths["even"]] == [pytest.approx(sizes.access.w)] * 2
    assert [height for _, height in widths["narrow"]] == [pytest.approx(sizes.access.w / 2), pytest.approx(sizes.access.w)]


def test_compact_refuses_what_it_cannot_draw():
    import dataclasses
    sizes = sizing.load(SG13G2)
    with pytest.raises(ValueError, match="one finger"):
        q10p_layout.draw(dataclasses.replace(sizes, fingers=2), SG13G2, "howl_q10p")
    with pytest.raises(ValueError, match="not narrower"):
        q10p_layout.draw(dataclasses.replace(sizes, pullup=sizing.Size(0.7, 0.8), pullup_cd=sizing.Size(0.7, 0.5)),
                         SG13G2, "howl_q10p")
    with pytest.raises(ValueError, match="does not fit"):
        q10p_layout.draw(dataclasses.replace(sizes, pullup=sizing.Size(0.15, 0.3)), SG13G2, "howl_q10p")


def test_compact_cell_is_drc_clean_but_for_the_tap_rules(tmp_path):
    from howl import build
    result = build.cell("q10p", SG13G2, tmp_path)
    found = {why.rsplit("(", 1)[-1].rstrip(")") for why in result["drc"]["howl_q10p"]}
    assert found <= {"LU.a", "LU.b"}, result["drc"]["howl_q10p"]


# SG13G2 TRUNK RULES

def magic_rules(tmp_path, name, draw, **changes):
    """The rule tags that Magic reports on shapes drawn to the SG13G2 rules with some values changed."""
    from howl.cells import magic
    from howl.prims.draw import Drawer
    from howl.prims.geometry import Layout
    layout = Layout(name)
    draw(Drawer(layout, rules.get("ihp-sg13g2") | changes))
    found = magic.write(layout, SG13G2, tmp_path)
    return {why.rsplit("(", 1)[-1].rstrip(")") for why in found}


def trunk_via(d):
    # A via of an odd number of grid steps is centred half a step off the origin, so that its edges
    # stay on the grid.
    from howl.cells.sa_layout import via2
    centre = GRID / 2 if round(d.rules["via2_size"] / GRID) % 2 else 0.0
    via2(d, d.rules, centre, centre)


def trunks(d):
    from howl.prims.geometry import Rect
    width, space = d.rules["m3_width"], d.rules["m3_space"]
    d.paint("m3", Rect(0.0, 0.0, width, 2.0))
    d.paint("m3", Rect(width + space, 0.0, 2 * width + space, 2.0))


def test_trunk_rules_match_the_kit_deck():
    import json
    import os
    deck = json.loads((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
                       / "rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    r = rules.get("ihp-sg13g2")
    assert (r["via2"], r["m3"]) == ("via3", "metal4")
    assert r["via2_size"] == pytest.approx(deck["Vn_a"] + 2 * deck["Vn_c"])
    assert r["via2_m2_end"] == pytest.approx(deck["Vn_c1"] - deck["Vn_c"])
    assert r["via2_m3"] == pytest.approx(deck["Mn_c"] - deck["Vn_c"])
    assert r["via2_m3_end"] == pytest.approx(deck["Vn_c1"] - deck["Vn_c"])
    assert (r["m3_width"], r["m3_space"]) == (deck["Mn_a"], deck["Mn_b"])


@pytest.mark.parametrize("key, value, tag, flagged", [
    ("via2_size", 0.20, "V3.a + 2 * V3.c", False),
    ("via2_size", 0.195, "V3.a + 2 * V3.c", True),
    ("via2_m2_end", 0.045, "V3.c1 - V3.c", False),
    ("via2_m2_end", 0.04, "V3.c1 - V3.c", True),
    ("via2_m3_end", 0.045, "M4.c1 - V3.c", False),
    ("via2_m3_end", 0.04, "M4.c1 - V3.c", True),
])
def test_trunk_via_at_and_past_its_rule(tmp_path, key, value, tag, flagged):
    assert (tag in magic_rules(tmp_path, "trunk_via", trunk_via, **{key: value})) == flagged


@pytest.mark.parametrize("key, value, tag, flagged", [
    ("m3_width", 0.20, "M4.a", False),
    ("m3_width", 0.195, "M4.a", True),
    ("m3_space", 0.21, "M4.b", False),
    ("m3_space", 0.205, "M4.b", True),
])
def test_trunks_at_and_past_their_rule(tmp_path, key, value, tag, flagged):
    assert (tag in magic_rules(tmp_path, "trunks", trunks, **{key: value})) == flagged


def test_trunk_via_cut_keeps_its_metal4_enclosure(tmp_path):
    # Magic's via3 type carries its metal, so no Metal4 can be drawn inside it; the GDS shows the
    # enclosure that the cut gets with via2_m3 at 0.
    import klayout.db as db
    magic_rules(tmp_path, "trunk_via", trunk_via)
    layout = db.Layout()
    layout.read(str(tmp_path / "trunk_via.gds"))
    top = layout.top_cell()
    boxes = lambda number: [shape.dbbox() for shape in top.shapes(layout.layer(number, 0)).each()]
    [cut] = boxes(49)
    [metal4] = boxes(50)
    assert (round(cut.width(), 3), round(cut.height(), 3)) == (0.19, 0.19)
    assert round(cut.left - metal4.left, 3) == round(metal4.right - cut.right, 3) == 0.005

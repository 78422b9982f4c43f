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

from pathlib import Path

import pytest

from howl import cells, sizing
from howl.cells import q10p_layout
from howl.kits import rules
from howl.prims import tap_row
from howl.prims.geometry import GRID

CASES = Path(__file__).parent / "cases"
SIZINGS = {
    "default": lambda: sizing.load("sky130"),
    "cr2": lambda: sizing.load("sky130", "q10p_cr2"),
    "wide": lambda: sizing.load("sky130", path=CASES / "q10p_wide_access.toml"),
}


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


@pytest.mark.parametrize("case", sorted(SIZINGS))
def test_shapes_inside_outline_and_on_grid(case):
    layout, frame = q10p_layout.draw(SIZINGS[case](), "sky130", "howl_q10p")
    box = layout.boundary
    assert (box.width, box.height) == (frame.width, frame.height)
    for layer, rect in layout.shapes:
        assert box.x1 <= rect.x1 and rect.x2 <= box.x2 and box.y1 <= rect.y1 and rect.y2 <= box.y2, (layer, rect)
        assert all(on_grid(value) for value in (rect.x1, rect.y1, rect.x2, rect.y2)), (layer, rect)
    assert on_grid(frame.width / 2)


@pytest.mark.parametrize("case", sorted(SIZINGS))
def test_ports_and_storage_nodes_are_labelled(case):
    layout, _ = q10p_layout.draw(SIZINGS[case](), "sky130", "howl_q10p")
    ports = {label.text for label in layout.labels if label.port}
    nodes = {label.text for label in layout.labels if not label.port}
    assert ports == set(cells.PORTS)
    assert nodes == {"A", "B", "C", "D"}


def test_cell_widens_with_the_access_device():
    _, narrow = q10p_layout.draw(SIZINGS["default"](), "sky130", "howl_q10p")
    _, wide = q10p_layout.draw(SIZINGS["wide"](), "sky130", "howl_q10p")
    room = 2 * (0.18 + 2.5) + 2 * 0.235 + 0.17  # n-well margin, two access devices, WL contact
    assert narrow.width < room <= wide.width


def test_tap_shares_rails_and_well():
    layout, frame = q10p_layout.draw(SIZINGS["default"](), "sky130", "howl_q10p")
    tap = tap_row("howl_tap_q10p", rules.get("sky130"), 0.7, frame)
    rails = lambda drawn: sorted((label.rect.y1, label.rect.y2) for label in drawn.labels if label.use in ("POWER", "GROUND") and label.layer == "m1")
    wells = lambda drawn: [(r.y1, r.y2) for layer, r in drawn.shapes if layer == "nwell"]
    assert rails(tap) == rails(layout)
    assert wells(tap) == wells(layout)
    assert tap.boundary.height == layout.boundary.height

import re
from collections import Counter

import pytest

from howl import build, kits, sizing
from howl.cells import array as array_layout, q10p_layout
from howl.kits import rules as kit_rules
from howl.prims import TileError, tap_groups, tile
from howl.prims.taps import tie_inset

KIT = kits.get("sky130")
SKY130 = kit_rules.get("sky130")


# TAP SPACING

def test_group_just_inside_the_reach():
    # 7 cells of 4 um put the middle 14 um from a tap edge, 14.18 um from the tie: inside 15 um
    columns = tap_groups(7, 4.0, 0.7, 15.0, 0.18)
    assert columns.groups == (7,)


def test_group_just_past_the_reach():
    # 7 cells of 4.2 um would put the middle 14.88 um from the tie; 7 cells of 4.25 um 15.055 um
    assert tap_groups(7, 4.2, 0.7, 15.0, 0.18).groups == (7,)
    assert tap_groups(7, 4.25, 0.7, 15.0, 0.18).groups == (4, 3)


@pytest.mark.parametrize("columns, groups", [(16, (6, 5, 5)), (15, (5, 5, 5)), (13, (7, 6)), (1, (1,))])
def test_uneven_widths_are_spread(columns, groups):
    found = tap_groups(columns, 4.18, 0.7, 15.0, 0.18)
    assert found.groups == groups and sum(found.groups) == columns
    assert max(found.groups) - min(found.groups) <= 1


def test_removing_any_tap_breaks_the_reach():
    columns = tap_groups(16, 4.18, 0.7, 15.0, 0.18)
    for index in range(columns.taps):
        merged = list(columns.groups)
        if 0 < index < columns.taps - 1:
            merged = [columns.groups[index - 1] + columns.groups[index]]
            reach = merged[0] * 4.18 / 2 + 0.18
        else:
            # an outer tap gone leaves its group reaching only the next tap
            reach = columns.groups[0 if index == 0 else -1] * 4.18 + 0.18
        assert reach > 15.0, (index, columns.groups)


# SG13G2: a 3.57 um cell, 1.1 um taps, LU.a and LU.b at 20 um and the tie 0.24 um into the tap
SG13G2 = kit_rules.get("ihp-sg13g2")


def test_sg13g2_group_just_inside_and_just_past_20_um():
    # 11 cells of 3.57 um put the middle 19.875 um from the tie; 11 cells of 3.6 um 20.04 um
    assert tie_inset(SG13G2) == pytest.approx(0.24) and SG13G2["tap_reach"] == 20.0
    assert tap_groups(11, 3.57, 1.1, 20.0, 0.24).groups == (11,)
    assert tap_groups(11, 3.6, 1.1, 20.0, 0.24).groups == (6, 5)


@pytest.mark.parametrize("columns, groups", [(16, (8, 8)), (17, (9, 8)), (23, (8, 8, 7))])
def test_sg13g2_uneven_group_counts(columns, groups):
    assert tap_groups(columns, 3.57, SG13G2["tap_width"], SG13G2["tap_reach"], tie_inset(SG13G2)).groups == groups


def test_sg13g2_removing_any_tap_breaks_the_reach():
    columns = tap_groups(16, 3.57, SG13G2["tap_width"], 20.0, tie_inset(SG13G2))
    assert columns.taps == 3
    # the middle tap gone leaves 16 cells between the edge taps, an edge tap gone 8 cells on one side
    assert 16 * 3.57 / 2 + 0.24 > 20.0 and 8 * 3.57 + 0.24 > 20.0


@pytest.mark.parametrize("args", [(0, 4.2, 0.7, 15.0, 0.18), (16, 31.0, 0.7, 15.0, 0.18), (16, -1.0, 0.7, 15.0, 0.18)])
def test_impossible_tiling_fails(args):
    with pytest.raises(TileError):
        tap_groups(*args)


# TILING

@pytest.fixture(scope="module")
def drawn():
    sizes = sizing.load(KIT)
    cell, frame = q10p_layout.draw(sizes, KIT, "howl_q10p")
    layout, columns = array_layout.draw(cell, frame, "howl_tap_q10p", SKY130, 16, 16, "howl_q10p_16x16")
    return cell, frame, layout, columns


def test_instances_pitch_and_mirroring(drawn):
    cell, frame, layout, columns = drawn
    cells = [instance for instance in layout.instances if instance.cell == "howl_q10p"]
    taps = [instance for instance in layout.instances if instance.cell == "howl_tap_q10p"]
    assert len(cells) == 256 and len(taps) == 16 * columns.taps
    assert len({instance.name for instance in layout.instances}) == len(layout.instances)
    rows = sorted({instance.y for instance in cells})
    assert rows == pytest.approx([row * frame.height for row in range(16)])
    assert all(instance.flipped == (round(instance.y / frame.height) % 2 == 1) for instance in layout.instances)
    xs = columns.cell_x()
    assert all(b - a in (pytest.approx(frame.width), pytest.approx(frame.width + SKY130["tap_width"]))
               for a, b in zip(xs, xs[1:]))
    assert layout.boundary.width == pytest.approx(columns.width)


@pytest.mark.parametrize("kit_name", ["sky130", "ihp-sg13g2"])
def test_every_port_reaches_its_sixteen_cells(tmp_path, kit_name):
    built = build.array("q10p", kits.get(kit_name), tmp_path, 16, 16, drc=False)
    text = (tmp_path / f"{built['name']}.spice").read_text()
    body = text[text.index(f".subckt {built['name']}"):]
    header = body.splitlines()[0].split()[2:]
    assert header == array_layout.ports(16, 16)
    cells = [line.split() for line in body.splitlines() if re.match(r"^Xr\d+c\d+ ", line)]
    assert len(cells) == 256
    counts = Counter(net for words in cells for net in words[1:4])
    for index in range(16):
        assert counts[f"BL{index}"] == counts[f"BLB{index}"] == counts[f"WL{index}"] == 16
    assert not re.search(r"\bm\s*=", text, re.I)


def test_tiling_needs_rows():
    with pytest.raises(TileError):
        tile("a", "b", 0, tap_groups(4, 4.0, 0.7, 15.0, 0.18), 4.0)


def test_tie_inset_is_the_tap_cells():
    assert tie_inset(SKY130) == pytest.approx(0.18)

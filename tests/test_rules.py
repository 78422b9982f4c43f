import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from howl import rules
from howl.kits import rules as kit_rules
from howl.prims.taps import tie_inset
from howl.rules import RuleError
from howl.rules.__main__ import main
from howl.rules.latchup import REACH
from howl.rules.layers import LAYERS

ROOT = Path(__file__).resolve().parent.parent
TIE = [("Activ", (0, 0, 1, 1)), ("pSD", (-0.1, -0.1, 1.1, 1.1))]
ARRAY = "howl_q10p_16x16"
TAP = "howl_tap_q10p"


def draw(folder, shapes, cell="TOP", name="cell.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    path = Path(folder) / name
    layout.write(str(path))
    return path


def found(path, rule):
    return [violation for violation in rules.check(path) if violation.rule == rule]


def pair(layer, width, gap, run, other_width=0.2):
    return [(layer, (0, 0, width, 20 + run)), (layer, (width + gap, 0, width + gap + other_width, run))]


# LU.b

@pytest.mark.parametrize("distance, flagged", [(19.9, False), (20.1, True)])
def test_n_plus_reach_to_tie(tmp_path, distance, flagged):
    far_edge = 1 + distance
    path = draw(tmp_path, TIE + [("Activ", (far_edge - 3, 0, far_edge, 1))])
    violations = found(path, "LU.b")
    assert len(violations) == flagged
    if flagged:
        assert violations[0].box == pytest.approx((21.0, 0.0, far_edge, 1.0))


def test_diagonal_reach_is_a_straight_line(tmp_path):
    path = draw(tmp_path, TIE + [("Activ", (15, 15, 16, 16))])
    assert len(found(path, "LU.b")) == 1


def test_n_plus_in_nwell_needs_no_tie(tmp_path):
    path = draw(tmp_path, TIE + [("Activ", (100, 0, 102, 1)), ("NWell", (99, -1, 103, 2))])
    assert rules.check(path) == []


def test_n_plus_without_any_tie_layer_is_flagged(tmp_path):
    path = draw(tmp_path, [("Activ", (0, 0, 2, 1))])
    assert [violation.rule for violation in rules.check(path)] == ["LU.b"]


@pytest.mark.parametrize("order", [1, -1])
def test_every_far_n_plus_is_reported(tmp_path, order):
    far = [("Activ", (50, 0, 51, 1)), ("Activ", (0, 60, 5, 65))][::order]
    boxes = sorted(violation.box for violation in found(draw(tmp_path, TIE + far), "LU.b"))
    assert boxes == [(0.0, 60.0, 5.0, 65.0), (50.0, 0.0, 51.0, 1.0)]


# WIDE-LINE SPACING

@pytest.mark.parametrize("layer, width, gap, run, rule, flagged", [
    ("Metal1", 0.31, 0.215, 1.2, "M1.e", True),
    ("Metal1", 0.31, 0.225, 1.2, "M1.e", False),
    ("Metal1", 0.31, 0.215, 0.99, "M1.e", False),
    ("Metal1", 0.30, 0.215, 1.2, "M1.e", False),
    ("Metal2", 0.40, 0.235, 1.2, "M2.e", True),
    ("Metal2", 0.40, 0.245, 1.2, "M2.e", False),
    ("Metal5", 10.1, 0.55, 10.5, "M5.f", True),
    ("Metal1", 10.1, 0.55, 10.5, "M1.f", True),
    ("Metal1", 10.1, 0.65, 10.5, "M1.f", False),
    ("Metal1", 10.1, 0.55, 9.9, "M1.f", False),
    ("TopMetal2", 5.1, 4.9, 51, "TM2.bR", True),
    ("TopMetal2", 5.1, 5.1, 51, "TM2.bR", False),
])
def test_wide_line_spacing(tmp_path, layer, width, gap, run, rule, flagged):
    path = draw(tmp_path, TIE + pair(layer, width, gap, run, 2.0 if layer == "TopMetal2" else 0.2))
    violations = found(path, rule)
    assert len(violations) == flagged
    if flagged:
        assert violations[0].box[0] == pytest.approx(width) and violations[0].box[2] == pytest.approx(width + gap)


def test_wide_top_metal_over_inductor_is_exempt(tmp_path):
    path = draw(tmp_path, TIE + pair("TopMetal2", 5.1, 4.9, 51, 2) + [("IND", (-1, -1, 13, 80))])
    assert found(path, "TM2.bR") == []


def test_gap_between_two_wide_lines_is_one_marker(tmp_path):
    path = draw(tmp_path, TIE + pair("Metal1", 0.5, 0.2, 2, other_width=0.5))
    assert len(found(path, "M1.e")) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_every_close_pair_is_reported(tmp_path, order):
    short = pair("Metal1", 0.31, 0.2, 1.5)
    long = [(layer, (left + 10, bottom, right + 10, top)) for layer, (left, bottom, right, top) in pair("Metal1", 0.31, 0.21, 4)]
    boxes = sorted(violation.box for violation in found(draw(tmp_path, TIE + (short + long)[::order]), "M1.e"))
    assert [round(right - left, 3) for left, _, right, _ in boxes] == [0.2, 0.21]


# ARRAY WITHOUT ITS SECOND TAP COLUMN

def build_array(tree, out):
    command = [sys.executable, "-m", "howl.cli", "array", "q10p", "--rows", "16", "--cols", "16",
               "--kit", "ihp-sg13g2", "--out", str(out), "--no-drc"]
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return out / f"{ARRAY}.gds"


def tap_columns(path):
    layout = db.Layout()
    layout.read(str(path))
    boxes = [instance.dbbox() for instance in layout.top_cell().each_inst() if instance.cell.name == TAP]
    return sorted({(round(box.left, 3), round(box.right, 3)) for box in boxes}), len(boxes)


@pytest.fixture(scope="module")
def full_array(tmp_path_factory):
    return build_array(ROOT, tmp_path_factory.mktemp("full") / "build")


def test_full_array_is_clean(full_array):
    columns, count = tap_columns(full_array)
    assert len(columns) == 3 and count == 48
    assert rules.check(full_array) == []


def test_removed_tap_column_is_flagged(tmp_path, full_array):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "howl", tree / "howl", ignore=shutil.ignore_patterns("__pycache__"))
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/tap_column_removed.patch")], cwd=tree,
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    path = build_array(tree, tmp_path / "build")

    # The copy's code drew it
    columns, _ = tap_columns(full_array)
    assert tap_columns(path) == ([columns[0], columns[2]], 32)

    violations = rules.check(path)
    assert violations and {violation.rule for violation in violations} == {"LU.b"}
    boxes = [violation.box for violation in violations]

    # Every row, on both sides of the gap
    assert len({bottom for _, bottom, _, _ in boxes}) == 16
    gap_left, gap_right = columns[1]
    assert min(right for _, _, right, _ in boxes) < gap_left and max(left for left, _, _, _ in boxes) > gap_right

    # Nothing within reach of the outer ties
    inset = tie_inset(kit_rules.get("ihp-sg13g2"))
    assert min(left for left, _, _, _ in boxes) == pytest.approx(columns[0][1] - inset + REACH, abs=0.001)
    assert max(right for _, _, right, _ in boxes) <= columns[2][0] + inset - REACH


# FILES THAT CANNOT BE JUDGED

def test_missing_file(tmp_path):
    with pytest.raises(RuleError, match="does not exist"):
        rules.check(tmp_path / "absent.gds")


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(draw(tmp_path, TIE).read_bytes()[:40])
    with pytest.raises(RuleError, match="cannot be read"):
        rules.check(path)


def test_unknown_top_cell(tmp_path):
    with pytest.raises(RuleError, match="no cell nocell"):
        rules.check(draw(tmp_path, TIE), top="nocell")


def test_layout_without_active_cannot_be_judged(tmp_path):
    path = draw(tmp_path, pair("Metal1", 0.31, 0.3, 2))
    with pytest.raises(RuleError, match="no Activ"):
        rules.check(path)


# COMMAND

def test_command_exit_codes(tmp_path, capsys):
    assert main([str(draw(tmp_path, TIE, name="clean.gds"))]) == 0
    assert main([str(draw(tmp_path, [("Activ", (0, 0, 1, 1))], name="far.gds"))]) == 1
    assert main([str(tmp_path / "absent.gds")]) == 2
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("clean on " + ", ".join(rules.RULES))
    assert lines[1].startswith("LU.b: ") and lines[2].endswith("1 violations")
    command = subprocess.run([sys.executable, "-m", "howl.rules", str(tmp_path / "far.gds")], capture_output=True)
    assert command.returncode == 1


# KIT LAYER TABLE

def test_layers_match_the_kit_deck():
    deck = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc").read_text()
    names = {"Activ": "activ_drw", "nSD.block": "nsd_block", "pSD": "psd_drw", "IND": "ind_drw",
             "NWell": "nwell_drw", "PWell.block": "pwell_block", "TopMetal2": "topmetal2_drw",
             **{f"Metal{number}": f"metal{number}_drw" for number in range(1, 6)}}
    for layer, variable in names.items():
        match = re.search(rf"^{variable} = get_polygons\((\d+), (\d+)\)", deck, re.M)
        assert match and tuple(map(int, match.groups())) == LAYERS[layer], layer

import dataclasses
import re
import subprocess
from pathlib import Path

import pytest

from howl import cells, kits, sizing
from howl.cells import q10p_layout
from howl.kits import rules
from howl.prims.junctions import JunctionError, junctions

SKY130 = kits.get("sky130")
ROOT = Path(__file__).parent.parent
CONFIGS = {"sky130": "signoff/q10p_sky130.toml", "ihp-sg13g2": "signoff/q10p_sg13g2.toml"}
TOLERANCE = 0.01  # relative, on every area and perimeter against Magic's extraction
SUFFIXES = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    value, suffix = re.fullmatch(r"([-+.\deE]+?)([unpf]?)", text).groups()
    return float(value) * SUFFIXES[suffix]


def terminals(text):
    """{(model, gate, drain and source nets): sorted [(net, area, perimeter) of each side] of every device}."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        _, drain, gate, source, _, model, *words = line.split()
        values = {key.lower(): value for key, value in (word.split("=") for word in words)}
        sides = tuple(sorted((net.upper(), number(values[f"a{side}"]), number(values[f"p{side}"]))
                             for net, side in ((drain, "d"), (source, "s"))))
        key = (model, gate.upper(), tuple(sorted((drain.upper(), source.upper()))))
        found.setdefault(key, []).append(sides)
    return {key: sorted(devices) for key, devices in found.items()}


@pytest.mark.parametrize("kit", sorted(CONFIGS))
def test_schematic_areas_match_the_extracted_cell(kit, tmp_path):
    done = subprocess.run(["signoff", "extract", CONFIGS[kit], "howl_q10p", "--out", str(tmp_path / "logs"),
                           "--to", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    extracted = terminals((tmp_path / "howl_q10p.spice").read_text())
    schematic = terminals(cells.netlist(kits.get(kit)))
    assert set(schematic) == set(extracted)
    for key, devices in schematic.items():
        assert len(devices) == len(extracted[key]), key
        for ours, theirs in zip(devices, extracted[key]):
            for (net, area, perimeter), (their_net, their_area, their_perimeter) in zip(ours, theirs):
                assert net == their_net, key
                assert area == pytest.approx(their_area, rel=TOLERANCE), (key, net)
                assert perimeter == pytest.approx(their_perimeter, rel=TOLERANCE), (key, net)


def without_gate(layout, name):
    channel = next(each.gate for each in layout.transistors if each.name == name)
    crosses = lambda rect: rect.x1 < channel.x2 and channel.x1 < rect.x2 and rect.y1 < channel.y2 and channel.y1 < rect.y2
    layout.shapes = [(layer, rect) for layer, rect in layout.shapes if not (layer == "poly" and crosses(rect))]


def moved_drain(layout, name):
    layout.transistors = [dataclasses.replace(each, drain=(-1.0, -1.0)) if each.name == name else each
                          for each in layout.transistors]


def widened_channel(layout, name):
    layout.transistors = [dataclasses.replace(each, gate=each.gate.grown(0.05, 0)) if each.name == name else each
                          for each in layout.transistors]


def dropped(layout, name):
    layout.transistors = [each for each in layout.transistors if each.name != name]


@pytest.mark.parametrize("garble, message", [(without_gate, "no channel"), (moved_drain, "off the diffusion"),
                                             (widened_channel, "is drawn as"), (dropped, "no transistor records")])
def test_garbled_geometry_fails(garble, message):
    layout, _ = q10p_layout.draw(sizing.load(SKY130), SKY130, "howl_q10p")
    garble(layout, "MN2")
    with pytest.raises(JunctionError, match=message):
        junctions(layout, rules.get("sky130"))


def test_schematic_without_its_drawn_finger_fails(monkeypatch):
    draw = q10p_layout.draw
    monkeypatch.setattr(q10p_layout, "draw", lambda sizes, *names: draw(dataclasses.replace(sizes, fingers=1), *names))
    with pytest.raises(JunctionError, match="the layout draws"):
        cells.netlist(SKY130)

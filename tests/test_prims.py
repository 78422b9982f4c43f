import pytest

from howl import kits
from howl.kits import rules as kit_rules
from howl.prims import Device, FingerError, Layout, Rect, cross_quad, draw_row, guard_ring, mirror, pair

SKY130 = kits.get("sky130")
RULES = kit_rules.get("sky130")
A = Device("MA", "DA", "GA", "S", 1.0, 0.5, 4)
B = Device("MB", "DB", "GB", "S", 1.0, 0.5, 4)


def devices(row):
    return [finger.device for finger in row.fingers()]


def drawn(row):
    layout = Layout("t")
    geometry = draw_row(layout, row, RULES, 0.0, 0.0, sorted({g.net for g in row.gates}),
                        sorted({net for island in row.islands for net in island.columns}))
    return layout, geometry


# FINGER ORDER AND DUMMIES
def test_common_centroid_order():
    row = pair("p", A, B, "ABBA", name="input")
    assert devices(row) == ["INPUT_DUMMY"] + ["MA"] * 2 + ["MB"] * 4 + ["MA"] * 2 + ["INPUT_DUMMY"]


def test_interdigitated_order():
    row = pair("p", A, B, "ABAB", name="input")
    assert devices(row) == ["INPUT_DUMMY", "MA", "MA", "MB", "MB", "MA", "MA", "MB", "MB", "INPUT_DUMMY"]


def test_dummies_are_shorted_and_off():
    row = pair("n", A, B, "ABBA", name="input")
    ends = [row.fingers()[0], row.fingers()[-1]]
    for finger in ends:
        assert finger.dummy and finger.drain == finger.source == "S" and finger.gate == "VSS"
    assert not any(finger.dummy for finger in row.fingers()[1:-1])


def test_dummies_apart_stand_on_their_own_diffusion():
    row = pair("p", A, B, "AABB", name="cross", apart=True)
    first, last = row.islands[0], row.islands[-1]
    assert first.columns == last.columns == ("VDD", "VDD")
    assert [gate.dummy for gate in first.gates + last.gates] == [True, True]
    assert not any(gate.dummy for island in row.islands[1:-1] for gate in island.gates)


def test_each_device_points_both_ways():
    row = pair("p", A, B, "ABBA", name="input")
    for device, drain in (("MA", "DA"), ("MB", "DB")):
        sides = []
        for island in row.islands:
            for index, gate in enumerate(island.gates):
                if gate.device == device:
                    sides.append("left" if island.columns[index] == drain else "right")
        assert sides.count("left") == sides.count("right")


def test_separate_sources_break_the_diffusion():
    a = Device("MA", "X", "Y", "P", 0.5, 0.15, 4)
    b = Device("MB", "Y", "X", "Q", 0.5, 0.15, 4)
    row = pair("p", a, b, "ABAB", name="cross")
    assert len(row.islands) == 4
    columns = [net for island in row.islands for net in island.columns]
    assert columns.count("P") == columns.count("Q")


def test_finger_count_must_fit_the_pattern():
    with pytest.raises(FingerError):
        pair("p", Device("MA", "D", "G", "S", 1, 0.5, 2), B, "ABBA")
    with pytest.raises(FingerError):
        pair("p", A, B, "AAAA")


def test_cross_quad_puts_half_of_each_device_in_each_row():
    first, second = cross_quad("p", A, B, name="input")
    assert devices(first)[1:-1] == ["MA"] * 2 + ["MB"] * 2
    assert devices(second)[1:-1] == ["MB"] * 2 + ["MA"] * 2
    with pytest.raises(FingerError):
        cross_quad("p", Device("MA", "DA", "GA", "S", 1.0, 0.5, 2), B)


def test_cross_quad_has_a_common_centroid():
    first, second = (drawn(row)[1] for row in cross_quad("p", A, B, name="input"))
    for net in ("GA", "GB"):
        assert (centroid(first.gates, net) + centroid(second.gates, net)) / 2 == pytest.approx(
            (first.box.x1 + first.box.x2) / 2, abs=1e-6)


# MIRROR
def test_mirror_splits_the_output_round_the_reference():
    reference = Device("MREF", "G", "G", "VSS", 1.0, 1.0, 2)
    output = Device("MOUT", "OUT", "G", "VSS", 1.0, 1.0, 4)
    row = mirror("n", reference, output, name="mirror")
    assert devices(row)[1:-1] == ["MOUT"] * 2 + ["MREF"] * 2 + ["MOUT"] * 2
    assert len(row.islands) == 1


def test_mirror_refuses_a_reference_that_is_no_diode():
    with pytest.raises(FingerError):
        mirror("n", Device("MREF", "D", "G", "VSS", 1, 1, 2), Device("MOUT", "OUT", "G", "VSS", 1, 1, 2))


def test_mirror_refuses_an_odd_finger_count():
    with pytest.raises(FingerError):
        mirror("n", Device("MREF", "G", "G", "VSS", 1, 1, 2), Device("MOUT", "OUT", "G", "VSS", 1, 1, 3))


# GEOMETRY
def centroid(gates, net):
    xs = [(x1 + x2) / 2 for x1, x2, gate_net in gates if gate_net == net]
    return sum(xs) / len(xs)


def test_pair_is_symmetric_about_its_centre():
    layout, geometry = drawn(pair("p", A, B, "ABBA", name="input"))
    centre = (geometry.box.x1 + geometry.box.x2) / 2
    for x1, x2, net in geometry.gates:
        mirrored = (2 * centre - x2, 2 * centre - x1)
        assert any(abs(m1 - mirrored[0]) < 1e-6 and abs(m2 - mirrored[1]) < 1e-6 and n == net
                   for m1, m2, n in geometry.gates)
    assert centroid(geometry.gates, "GA") == pytest.approx(centre, abs=1e-6)
    assert centroid(geometry.gates, "GB") == pytest.approx(centre, abs=1e-6)
    assert "paint pdiff" in layout.tcl() and "paint pc" in layout.tcl()


def test_interdigitated_centroids_differ_by_one_group():
    _, geometry = drawn(pair("p", A, B, "ABAB", name="input"))
    assert centroid(geometry.gates, "GB") > centroid(geometry.gates, "GA")


def test_unequal_widths_keep_the_poly_clear_of_the_jog():
    wide = Device("MB", "DB", "GB", "S", 1.2, 0.5, 4)
    layout, geometry = drawn(pair("p", A, wide, "ABBA", name="input"))
    diffusion = [rect for layer, rect in layout.shapes if layer == "pdiff"]
    for x1, x2, _ in geometry.gates:
        for rect in diffusion:
            if rect.y2 > geometry.diffusion.y1 + 1.0 + 1e-6:  # the wider part
                gap = max(rect.x1 - x2, x1 - rect.x2)
                assert gap >= RULES["poly_to_diff"] - 1e-6 or (rect.x1 <= x1 and x2 <= rect.x2)


# GUARD RING
def covered(shapes, x, y):
    return any(rect.x1 <= x <= rect.x2 and rect.y1 <= y <= rect.y2 for rect in shapes)


def ring_closed(shapes, ring, width):
    """True when the ring's centre line is covered everywhere, corners included."""
    steps = 200
    x1, y1, x2, y2 = ring.x1 + width / 2, ring.y1 + width / 2, ring.x2 - width / 2, ring.y2 - width / 2
    points = []
    for step in range(steps + 1):
        t = step / steps
        points += [(x1 + t * (x2 - x1), y1), (x1 + t * (x2 - x1), y2), (x1, y1 + t * (y2 - y1)), (x2, y1 + t * (y2 - y1))]
    return bool(shapes) and all(covered(shapes, x, y) for x, y in points)


@pytest.mark.parametrize("kind, tap, contact", [("p", "psd", "psc"), ("n", "nsd", "nsc")])
def test_ring_is_closed_and_contacted_all_round(kind, tap, contact):
    layout = Layout("ring")
    box, sides = guard_ring(layout, RULES, kind, Rect(0, 0, 5, 3))
    taps = [rect for layer, rect in layout.shapes if layer == tap]
    width = sides[0].height
    assert ring_closed(taps, box, width)
    assert ring_closed([rect for layer, rect in layout.shapes if layer == "li"], box, width)
    contacts = [rect for layer, rect in layout.shapes if layer == contact]
    for side in sides:
        assert any(side.x1 <= c.x1 and c.x2 <= side.x2 and side.y1 <= c.y1 and c.y2 <= side.y2 for c in contacts)
    assert box.x1 < 0 and box.y1 < 0 and box.x2 > 5 and box.y2 > 3


def test_ring_check_finds_a_gap():
    layout = Layout("ring")
    box, sides = guard_ring(layout, RULES, "p", Rect(0, 0, 5, 3))
    taps = [rect for layer, rect in layout.shapes if layer == "psd"]
    width = sides[0].height
    assert ring_closed(taps, box, width)
    assert not ring_closed(taps[:3], box, width)
    assert not ring_closed([], box, width)
    left = taps[2]
    split = [Rect(left.x1, left.y1, left.x2, 1.0), Rect(left.x1, 1.1, left.x2, left.y2)]
    assert not ring_closed(taps[:2] + split + taps[3:], box, width)


# MAGIC
def test_mirror_in_a_ring_is_drawn_with_kit_devices(tmp_path):
    from howl.cells import magic, ties
    row = mirror("n", Device("MREF", "G", "G", "VSS", 1.0, 1.0, 2), Device("MOUT", "OUT", "G", "VSS", 1.0, 1.0, 4))
    layout = Layout("mirror_test")
    geometry = draw_row(layout, row, RULES, 0.0, 0.0, ["VSS", "G"], ["VSS", "G", "OUT"])
    guard_ring(layout, RULES, "p", geometry.box)
    assert magic.write(layout, SKY130, tmp_path) == {}
    devices = [line.split() for line in ties.extract(SKY130, tmp_path, "mirror_test").splitlines()
               if line.startswith("device")]
    assert len(devices) == 8  # six fingers and two dummies
    # Magic's SKY130 unit is 5 nm
    assert {(fields[2], fields[7], fields[8]) for fields in devices} == {("sky130_fd_pr__nfet_01v8", "l=200", "w=200")}


# SG13G2
SG13G2 = kits.get("ihp-sg13g2")


def test_sg13g2_mirror_in_a_ring_is_drawn_with_kit_devices(tmp_path):
    from howl.cells import magic, ties
    row = mirror("n", Device("MREF", "G", "G", "VSS", 1.0, 1.0, 2), Device("MOUT", "OUT", "G", "VSS", 1.0, 1.0, 4))
    layout = Layout("mirror_test")
    geometry = draw_row(layout, row, SG13G2.rules, 0.0, 0.0, ["VSS", "G"], ["VSS", "G", "OUT"])
    guard_ring(layout, SG13G2.rules, "p", geometry.box)
    assert magic.write(layout, SG13G2, tmp_path) == {}
    devices = [line.split() for line in ties.extract(SG13G2, tmp_path, "mirror_test").splitlines()
               if line.startswith("device")]
    assert len(devices) == 8
    assert {fields[2] for fields in devices} == {"sg13_lv_nmos"}


def test_sg13g2_ring_interconnect_carries_an_mcon():
    rules = SG13G2.rules
    layout = Layout("ring")
    box, sides = guard_ring(layout, rules, "n", Rect(0, 0, 5, 3))
    carried = rules["mcon_cut"] + 2 * rules["mcon_li_enclose"]
    metal1 = [rect for layer, rect in layout.shapes if layer == "metal1"]
    assert len(metal1) == 4
    assert all(min(rect.width, rect.height) == pytest.approx(carried) for rect in metal1)
    assert all(side.x1 < rect.x1 and rect.x2 < side.x2 and side.y1 < rect.y1 and rect.y2 < side.y2
               for side, rect in zip(sides, metal1))


@pytest.mark.parametrize("w, fits", [(0.34, True), (0.335, False)])
def test_sg13g2_finger_must_carry_an_mcon_over_its_contacts(w, fits):
    rules = SG13G2.rules
    row = pair("n", Device("MA", "DA", "GA", "S", w, 0.13, 2), Device("MB", "DB", "GB", "S", w, 0.13, 2), "AB")
    levels = (sorted({g.net for g in row.gates}), sorted({net for island in row.islands for net in island.columns}))
    if fits:
        draw_row(Layout("t"), row, rules, 0.0, 0.0, *levels)
        return
    with pytest.raises(FingerError, match="too narrow for a 0.2 um mcon"):
        draw_row(Layout("t"), row, rules, 0.0, 0.0, *levels)

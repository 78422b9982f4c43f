import pytest

from howl import kits
from howl.cells import sa
from howl.sizing import SizingError

SKY130 = kits.get("sky130")
SG13G2 = kits.get("ihp-sg13g2")
SIZES = sa.load(SKY130)


def table(**changes):
    import tomllib
    data = tomllib.loads(sa.SIZES.read_text())["sky130"]
    return data | changes


def test_ratios_are_over_one_input_device():
    ratios = SIZES.ratios()
    whole = SIZES["input"].fingers * SIZES["input"].size.w / SIZES["input"].size.l
    tail = SIZES["tail"]
    assert ratios["tail"] == pytest.approx(tail.fingers * tail.size.w / tail.size.l / whole)
    assert "| cross_n |" in SIZES.table()


@pytest.mark.parametrize("changes, words", [
    ({"reset": {"ratio": 0.01, "l": 0.15, "fingers": 2}}, "under the sky130 minimum"),
    ({"input": {"w": 1.0, "l": 0.5}}, "takes w, l and fingers"),
    ({"tail": {"ratio": 1.0, "l": 0.15, "fingers": 0}}, "whole number"),
    ({"tail": {"ratio": "big", "l": 0.15, "fingers": 2}}, "positive number"),
    ({"extra": {"w": 1, "l": 1, "fingers": 1}}, "unknown"),
])
def test_bad_sizing_is_refused(changes, words):
    with pytest.raises(SizingError, match=words):
        sa.from_table(SKY130, table(**changes))


def test_missing_role_is_refused():
    data = table()
    del data["tail"]
    with pytest.raises(SizingError, match="missing"):
        sa.from_table(SKY130, data)


def test_unknown_kit_is_refused():
    with pytest.raises(kits.UnknownKit):
        sa.load(kits.get("nokit"))


def test_netlist_has_one_instance_a_finger():
    text = sa.netlist(SKY130, SIZES)
    assert " m=" not in text.lower()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert sum(line.startswith("XMPI1_") for line in lines) == SIZES["input"].fingers
    assert sum(line.startswith("XMPI2_") for line in lines) == SIZES["input"].fingers
    assert f".subckt {sa.NAME} {' '.join(sa.PORTS)}" in text


def test_rows_mirror_the_two_halves():
    partner = {"P": "Q", "Q": "P", "X": "Y", "Y": "X", "XB": "YB", "YB": "XB", "OUTN": "OUTP", "OUTP": "OUTN",
               "INP": "INN", "INN": "INP"}
    for row in sa.rows(SIZES):
        columns = [net for island in row.islands for net in island.columns]
        gates = [gate.net for gate in row.gates]
        assert columns == [partner.get(net, net) for net in reversed(columns)], row.name
        assert gates == [partner.get(net, net) for net in reversed(gates)], row.name


def test_inputs_are_a_pmos_cross_quad():
    rows = {row.name: row for row in sa.rows(SIZES)}
    first, second = rows["input_a"], rows["input_b"]
    assert first.kind == second.kind == "p"
    inner = lambda row: [gate.net for gate in row.gates if not gate.dummy]
    half = SIZES["input"].fingers // 2
    assert inner(first) == ["INP"] * half + ["INN"] * half
    assert inner(second) == ["INN"] * half + ["INP"] * half


@pytest.mark.parametrize("kit", [SKY130, SG13G2], ids=["sky130", "sg13g2"])
def test_layout_mirrors_itself(kit):
    # Rows whose widths differ by an odd grid step from the block's sit half a step off the axis, so a
    # shape's mirror may be one grid step away. The bridges of a net and its partner are mirrors on
    # two levels of one band, so their mirror may also stand a few track pitches higher or lower.
    from howl.cells import sa_layout
    from howl.prims import rows as row_prims
    layout = sa_layout.draw(sa.load(kit), kit)
    axis = (layout.boundary.x1 + layout.boundary.x2) / 2
    band = 6 * row_prims.track_pitch(kit.rules)
    by_layer = {}
    for layer, rect in layout.shapes:
        by_layer.setdefault(layer, []).append(rect)

    def mirrored(layer, rect, reach):
        x1, x2 = 2 * axis - rect.x2, 2 * axis - rect.x1
        return any(abs(other.x1 - x1) <= 0.0051 and abs(other.x2 - x2) <= 0.0051 and
                   abs(other.height - rect.height) < 1e-6 and abs(other.y1 - rect.y1) <= reach
                   for other in by_layer[layer])

    lonely = [(layer, rect) for layer, rects in by_layer.items() for rect in rects if not mirrored(layer, rect, 1e-6)]
    assert all(layer in [kit.rules[role] for role in ("m2", "via2", "m3")] for layer, _ in lonely)
    assert [(layer, rect) for layer, rect in lonely if not mirrored(layer, rect, band)] == []


def test_sg13g2_latch_is_drawn_with_kit_devices_and_drc_clean(tmp_path):
    from howl import build
    result = build.sense_amplifier(SG13G2, tmp_path)
    assert result["drc"] == {}
    text = (tmp_path / f"{sa.NAME}.spice").read_text()
    models = {line.split()[5] for line in text.splitlines() if line.startswith("X")}
    assert models == {"sg13_lv_nmos", "sg13_lv_pmos"}
    assert "LAYER Metal4 ;" in (tmp_path / f"{sa.NAME}.lef").read_text()

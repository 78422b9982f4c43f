import pytest

from howl import kits, sizing

KIT = kits.get("sky130")
SKY130 = {"access": {"w": 1.26, "l": 0.25}, "cell_ratio": 0.1667, "drive_ratio": 6.667, "pullup_ratio": 0.1667,
          "pulldown_l": 0.5, "drive_l": 0.15, "pullup_l": 0.5}


@pytest.mark.parametrize("kit", ["sky130", "ihp-sg13g2"])
def test_ratios_within_rounding(kit):
    sizes = sizing.load(kits.get(kit))
    asked = {key: value for key, value in sizing.tomllib.loads(sizing.SIZES.joinpath("q10p.toml").read_text())[kit].items()
             if key.endswith("_ratio")}
    grid = 0.005
    for key, value in sizes.ratios().items():
        # half a grid step on the width that the ratio sets
        device = {"cell_ratio": sizes.pulldown, "drive_ratio": sizes.drive, "pullup_ratio": sizes.pullup}[key]
        assert abs(value - asked[key]) <= value * (grid / 2) / device.w + 1e-9


def test_study_variant_has_cell_ratio_two():
    sizes = sizing.load(KIT, "q10p_cr2")
    assert sizes.ratios()["cell_ratio"] == pytest.approx(2.0, rel=0.005)
    assert sizes.pulldown.l == 0.15


def test_width_at_minimum_passes_and_just_under_fails():
    at_minimum = dict(SKY130, cell_ratio=0.42 / 0.5 / (1.26 / 0.25))
    assert sizing.from_ratios(KIT, at_minimum).pulldown.w == 0.42
    under = dict(SKY130, cell_ratio=0.41 / 0.5 / (1.26 / 0.25))
    with pytest.raises(sizing.SizingError, match="under the sky130 minimum"):
        sizing.from_ratios(KIT, under)


def test_length_under_minimum_fails():
    with pytest.raises(sizing.SizingError, match="L 0.145"):
        sizing.from_ratios(KIT, dict(SKY130, drive_l=0.145))


@pytest.mark.parametrize("change, message", [
    ({"cell_ratio": "wide"}, "positive number"),
    ({"cell_ratio": -1.0}, "positive number"),
    ({"cell_ratio": True}, "positive number"),
    ({"access": 1.26}, "must be a table"),
    ({"tall_ratio": 1.0}, "unknown keys"),
])
def test_garbled_ratios_fail(change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.from_ratios(KIT, dict(SKY130, **change))


def test_missing_key_fails():
    data = dict(SKY130)
    del data["pullup_l"]
    with pytest.raises(sizing.SizingError, match="missing keys"):
        sizing.from_ratios(KIT, data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[sky130\naccess = 1\n")
    with pytest.raises(sizing.SizingError):
        sizing.load(KIT, path=path)
    path.write_text("[other]\n")
    with pytest.raises(sizing.SizingError, match="no sizing for kit sky130"):
        sizing.load(KIT, path=path)
    with pytest.raises(sizing.SizingError):
        sizing.load(KIT, path=tmp_path / "absent.toml")


def test_table_names_the_ratios():
    table = sizing.load(KIT).table()
    for key in ("cell_ratio", "drive_ratio", "pullup_ratio", "MN1", "MP6"):
        assert key in table

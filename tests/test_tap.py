import shutil

import pytest

from howl import build, kits
from howl.cells import ties
from howl.kits import rules
from howl.prims import tap_row

SKY130 = kits.get("sky130")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tap")
    build.cell("q10p", SKY130, folder, drc=False)
    return folder


def test_tap_ties_wells_to_rails(built):
    ties.check(ties.extract(SKY130, built, "howl_tap_q10p"))


def test_tap_without_well_contact_fails(built, tmp_path):
    mag = (built / "howl_tap_q10p.mag").read_text()
    assert "<< nsubdiffcont >>" in mag
    cut = mag.split("<< nsubdiffcont >>")
    rest = cut[1].split("<< ", 1)[1]
    (tmp_path / "howl_tap_q10p.mag").write_text(cut[0] + "<< " + rest)
    with pytest.raises(ties.TieError, match="VPB is not tied to VDD"):
        ties.check(ties.extract(SKY130, tmp_path, "howl_tap_q10p"))


def test_shorted_rails_fail():
    text = 'port "VDD" 1\nport "VSS" 2\nport "VPB" 3\nport "VNB" 4\nequiv "VPB" "VDD"\nequiv "VNB" "VSS"\nequiv "VDD" "VSS"\n'
    with pytest.raises(ties.TieError, match="shorted"):
        ties.check(text)


def test_each_well_is_judged_in_either_order():
    for equiv in ('equiv "VDD" "VPB"\n', 'equiv "VPB" "VDD"\n'):
        text = 'port "VDD" 1\nport "VSS" 2\nport "VPB" 3\nport "VNB" 4\n' + equiv
        with pytest.raises(ties.TieError, match="VNB is not tied to VSS"):
            ties.check(text)


def test_garbled_extraction_fails():
    with pytest.raises(ties.TieError, match="no port"):
        ties.check("timestamp 1\nversion 8.3\n")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(ties.TieError, match="does not exist"):
        ties.extract(SKY130, tmp_path, "howl_tap_q10p")


def test_narrow_tap_is_refused(built):
    from howl import sizing
    from howl.cells import q10p_layout
    _, frame = q10p_layout.draw(sizing.load(SKY130), SKY130, "howl_q10p")
    tap_row("wide_enough", rules.get("sky130"), 0.69, frame)
    with pytest.raises(ValueError, match="too narrow"):
        tap_row("too_narrow", rules.get("sky130"), 0.685, frame)

"""The model lines of a corner: a library section written out as its own lines, against the same
section called with .lib."""
import re
import subprocess
from pathlib import Path

import pytest

from howl import kits
from howl.benches import runner
from howl.kits.kit import LibraryError, section_lines

SKY130 = kits.get("sky130")

LIBRARY = """* two sections
.lib first
.param a=1
.include models/one.spice
* a comment
.lib "nested.lib" inner
.endl first

.LIB second
.include '/abs/two.spice'
.endl second
"""


def library(tmp_path, text=LIBRARY):
    path = tmp_path / "kit.lib"
    path.write_text(text)
    return path


def test_section_lines_make_paths_absolute(tmp_path):
    path = library(tmp_path)
    assert section_lines(path, "first") == [
        ".param a=1", f".include {tmp_path}/models/one.spice", "* a comment", f".lib {tmp_path}/nested.lib inner"]
    assert section_lines(path, "SECOND") == [".include /abs/two.spice"]


def test_missing_unended_and_doubled_sections_fail(tmp_path):
    with pytest.raises(LibraryError, match="has no section third"):
        section_lines(library(tmp_path), "third")
    with pytest.raises(LibraryError, match="no .endl"):
        section_lines(library(tmp_path, ".lib first\n.param a=1\n"), "first")
    with pytest.raises(LibraryError, match="appears 2 times"):
        section_lines(library(tmp_path, LIBRARY + ".lib first\n.endl first\n"), "first")
    with pytest.raises(LibraryError, match="without a file"):
        section_lines(library(tmp_path, ".lib first\n.include\n.endl first\n"), "first")
    with pytest.raises(LibraryError):
        section_lines(tmp_path / "none.lib", "first")


def test_sky130_corners_are_written_out_and_sg13g2_keeps_its_lib_line():
    for corner in SKY130.corners:
        lines = SKY130.models(corner).splitlines()
        assert not any(line.lower().startswith(".lib") for line in lines)
        assert f".include {SKY130.root}/libs.tech/combined/continuous/parameters_fet_{corner}.spice" in lines
    assert kits.get("ihp-sg13g2").models("ss").startswith(".lib ")


DECK = """drain current of one nfet at {corner}
{models}
.temp {temp}
.options seed=1
Xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Vd d 0 1.8
Vg g 0 0.9
.control
op
print -i(Vd)
.endc
.end
"""


def drain_current(folder, corner, models, temp):
    folder.mkdir()
    runner.spiceinit(folder, SKY130)
    (folder / "op.sp").write_text(DECK.format(corner=corner, models=models, temp=temp))
    output = runner.simulate(folder / "op.sp", folder)
    found = re.findall(r"^-i\(vd\)\s*=\s*(\S+)", output, re.M)
    assert len(found) == 1, output[-500:]
    return float(found[0])


@pytest.mark.parametrize("corner,temp", [("ss", 125), ("ff", -45)])
def test_written_out_section_gives_the_lib_lines_current(tmp_path, corner, temp):
    lib_line = f".lib {SKY130.path(SKY130.model_lib)} {corner}"
    called = drain_current(tmp_path / "lib", corner, lib_line, temp)
    written = drain_current(tmp_path / "lines", corner, SKY130.models(corner), temp)
    assert called > 1e-6
    assert written == pytest.approx(called, rel=1e-9)

import re
from pathlib import Path

import pytest

from howl.benches.runner import BenchError
from howl.benches.sa import symmetry

CASE = Path(__file__).parent / "cases" / "sa_couplings.spice"


def run(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return symmetry.main([str(path)])


def test_mirrored_couplings_pass(tmp_path):
    assert run(tmp_path, CASE.read_text()) == 0


@pytest.mark.parametrize("line, value, code", [
    ("C5 INP clkb", "1.049f", 0),   # 0.049 fF apart, under 0.05 fF and 5%
    ("C5 INP clkb", "1.06f", 1),    # 0.06 fF apart, past both
    ("C6 INN clkb", "1.06f", 1),    # the same on the other half
    ("C0 x VSS", "2.10f", 0),       # 0.10 fF but under 5% of 2.10 fF
    ("C1 y VSS", "2.12f", 1),       # 0.12 fF and past 5%
])
def test_one_coupling_off_its_mirror(tmp_path, line, value, code):
    text = re.sub(rf"(?m)^{re.escape(line)} \S+$", f"{line} {value}", CASE.read_text())
    assert run(tmp_path, text) == code


def test_coupling_with_no_mirror_fails(tmp_path, capsys):
    assert run(tmp_path, CASE.read_text().replace("C4 q y 1.20f", "C4 q VSS 1.20f")) == 1
    assert "p-x 1.200 fF against q-y 0.000 fF" in capsys.readouterr().err


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("C3 p x 1.20f", "C3 p x 1.2x0f"), "not a number"),
    (lambda text: text.replace("C3 p x 1.20f", "C3 p"), "unreadable capacitor line"),
    (lambda text: re.sub(r"(?m)^C.*\n", "", text), "no capacitor"),
    (lambda text: re.sub(r"(?m)^C\S+ OUT.*\n", "", text), "no coupling of outn, outp"),
])
def test_garbled_or_missing_input_fails(tmp_path, capsys, change, words):
    assert run(tmp_path, change(CASE.read_text())) == 1
    assert words in capsys.readouterr().err
    assert symmetry.main([str(tmp_path / "missing.spice")]) == 1


def test_units_are_read():
    found = symmetry.couplings("C1 x y 0.002p\nC2 x y 1f\n")
    assert found[frozenset({"x", "y"})] == pytest.approx(3.0)
    with pytest.raises(BenchError):
        symmetry.couplings("* nothing\n")

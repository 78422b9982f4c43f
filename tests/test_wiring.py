from pathlib import Path

import pytest

from howl.benches.capacitors import couplings
from howl.benches.cell import wiring

CASE = Path(__file__).parent / "cases" / "wiring_known.spice"


def run(tmp_path, text, *options):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return wiring.main([str(path), *options])


def rows(output):
    """Table rows by node, as lists of their fields."""
    return {line.split()[0]: line.split()[1:] for line in output.splitlines()[2:-1]}


# FIGURES
def test_known_figures():
    result = wiring.loads(couplings(CASE.read_text()), wiring.NODES)
    expected = {
        # C0 and C1 add, written in both orders and with f and p suffixes
        "a": ({"vss": 0.500, "b": 0.100, "bl": 0.200}, {"vnb": 0.150, "vsubs": 0.001}, 0.951),
        "b": ({"a": 0.100, "blb": 0.200, "vss": 0.349}, {"0": 0.300}, 0.949),
        "c": ({"d": 0.100, "vdd": 0.200, "wl": 0.650}, {}, 0.950),
        "d": ({"c": 0.100, "vpb": 1.200}, {}, 1.300),
    }
    assert list(result) == list(expected)
    for node, (nets, grounds, total) in expected.items():
        assert result[node].nets == pytest.approx(nets)
        assert result[node].grounds == pytest.approx(grounds)
        assert result[node].ground == pytest.approx(sum(grounds.values()))
        assert result[node].total == pytest.approx(total)


def test_table_marks_nodes_over_the_target(tmp_path, capsys):
    assert run(tmp_path, CASE.read_text()) == 0
    output = capsys.readouterr().out
    assert "ground is 0, VNB, VSUBS" in output
    assert output.splitlines()[1].split() == ["node", "A", "B", "C", "D", "BL", "BLB", "VDD", "VPB", "VSS", "WL",
                                              "ground", "total"]
    table = rows(output)
    assert table["A"] == ["-", "0.100", "-", "-", "0.200", "-", "-", "-", "0.500", "-", "0.151", "0.951", "over"]
    assert table["B"] == ["0.100", "-", "-", "-", "-", "0.200", "-", "-", "0.349", "-", "0.300", "0.949"]

    # C sums to 0.9500000000000002 in floating point, which must not count as over
    assert table["C"][-2:] == ["-", "0.950"]
    assert table["D"][-3:] == ["-", "1.300", "over"]
    assert "2 of 4 nodes over 0.95 fF: A, D" in output


@pytest.mark.parametrize("target, marked", [
    ("1.3", []),
    ("0.949", ["A", "C", "D"]),
    ("0.5", ["A", "B", "C", "D"]),
])
def test_target_option(tmp_path, capsys, target, marked):
    assert run(tmp_path, CASE.read_text(), "--target-ff", target) == 0
    table = rows(capsys.readouterr().out)
    assert [node for node, fields in table.items() if fields[-1] == "over"] == marked


def test_nodes_option(tmp_path, capsys):
    assert run(tmp_path, CASE.read_text(), "--nodes", "D,a") == 0
    output = capsys.readouterr().out
    assert output.splitlines()[1].split()[:4] == ["node", "D", "A", "B"]
    assert list(rows(output)) == ["D", "A"]
    assert "ground is VNB, VSUBS" in output


# FAILURES
def test_missing_node_fails(tmp_path, capsys):
    assert run(tmp_path, CASE.read_text(), "--nodes", "a,b,c,e") == 1
    assert "no capacitor touches e" in capsys.readouterr().err


@pytest.mark.parametrize("line, words", [
    ("C7 b VSS 0.3x49f", "not a number"),
    ("C7 b VSS", "unreadable capacitor line"),
    ("C7 b VSS 0.349f 0.1f", "unreadable capacitor line"),
    ("C7 b VSS nan", "not finite"),
    ("C7 b b 0.349f", "from b to itself"),
])
def test_garbled_capacitor_line_fails(tmp_path, capsys, line, words):
    assert run(tmp_path, CASE.read_text().replace("C7 b VSS 0.349f", line)) == 1
    assert words in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "missing.spice")]) == 1
    assert "missing.spice" in capsys.readouterr().err


def test_netlist_without_capacitors_fails(tmp_path, capsys):
    assert run(tmp_path, "* no wiring\n.subckt howl_q10p BL\n.ends howl_q10p\n") == 1
    assert "no capacitor" in capsys.readouterr().err


@pytest.mark.parametrize("options", [
    ["--nodes", "a,,b"],
    ["--nodes", "a,A"],
    ["--nodes", "a,vnb"],
    ["--target-ff", "nan"],
    ["--target-ff", "-1"],
    ["--target-ff", "0.95f"],
])
def test_bad_option_is_a_usage_error(tmp_path, options):
    with pytest.raises(SystemExit) as raised:
        run(tmp_path, CASE.read_text(), *options)
    assert raised.value.code == 2

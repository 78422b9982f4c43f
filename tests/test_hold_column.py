import pytest

from howl import build, kits
from howl.benches import catalog, runner
from howl.benches.cell import columncheck, runs as cell_runs
from howl.benches.runner import BenchError

SKY130 = kits.get("sky130")
KIT = kits.get("ihp-sg13g2")
HOT = {"corner": "ff", "vdd": 1.32, "temp": 125}
SPLITS = columncheck.SPLITS


def _output(leak_na=None):
    leak_na = leak_na or [4.5 + 0.05 * min(split, SPLITS - 1 - split) for split in range(SPLITS)]
    lines = []
    for split, leak in enumerate(leak_na):
        lines += [f"hold_nw = {1.32 * leak:.6g}", f"leak_na = {leak:.6g}",
                  f"vbl_mv = {700 + 30 * split:.6g}", f"vblb_mv = {1180 - 30 * split:.6g}"]
    return "\n".join(lines) + "\n"


def _fake_ngspice(folder, monkeypatch, output, code=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}EOF\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setattr(runner, "NGSPICE", str(script))


def _run(folder):
    return cell_runs.run("hold_column", folder, KIT, (HOT["corner"],), HOT["vdd"], HOT["temp"])


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return columncheck.check(tmp_path_factory.mktemp("column"), KIT, **HOT)


# AGAINST SINGLE CELLS

def test_column_matches_single_cells(schematic):
    comparison = schematic.comparison
    assert comparison.split == 0
    assert comparison.agrees, comparison
    assert comparison.bitline_nw > 0, comparison
    assert schematic.mixed_is_worst and schematic.passed
    assert 0 < schematic.worst_split < SPLITS - 1
    assert all(0 < value < 10 for value in schematic.figures["leak_na"])


def test_comparison_leaves_out_the_bitline_sources():
    column = runner.parse(_output(), catalog.FIGURES["hold_column"])
    column["hold_nw"][0] = 5.5
    single = {"zero_vdd_nw": 5.0, "zero_wl_nw": 0.5, "zero_bl_nw": -0.1, "zero_blb_nw": -0.05,
              "one_vdd_nw": 9.0, "one_wl_nw": 1.0, "one_bl_nw": -0.3, "one_blb_nw": 0.0}
    comparison = columncheck.compare(column, single, 0)
    assert comparison.cell_nw == pytest.approx(5.5) and comparison.bitline_nw == pytest.approx(0.15)
    assert comparison.ratio == pytest.approx(1.0)
    assert columncheck.compare(column, single, 4).cell_nw == pytest.approx(0.25 * 10.0 + 0.75 * 5.5)


@pytest.mark.parametrize("ratio, expected", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_agreement_limit(ratio, expected):
    assert columncheck.agrees(ratio * 5.0, 5.0) is expected


@pytest.mark.parametrize("uniform, expected", [(4.0, True), (4.5, True), (4.6, False)])
def test_mixed_split_is_worst(uniform, expected):
    mixed = [4.2] * (SPLITS - 2)
    mixed[7] = 4.5
    assert columncheck.mixed_is_worst([uniform] + mixed + [4.1]) is expected
    assert columncheck.mixed_is_worst([4.1] + mixed + [uniform]) is expected


# SPLIT INDEX

@pytest.mark.parametrize("split", [-1, SPLITS, 2.0, True])
def test_split_outside_the_column_is_refused(tmp_path, split):
    figures = runner.parse(_output(), catalog.FIGURES["hold_column"])
    with pytest.raises(BenchError, match="split"):
        columncheck.split_index(split)
    with pytest.raises(BenchError, match="split"):
        columncheck.split_figures(figures, split)
    with pytest.raises(BenchError, match="split"):
        columncheck.cell_deck(KIT, "ff", 1.32, 125, None, split, 700, 1300)
    with pytest.raises(BenchError, match="split"):
        columncheck.check(tmp_path, KIT, split=split, **HOT)


def test_both_ends_of_the_column_are_splits():
    figures = runner.parse(_output(), catalog.FIGURES["hold_column"])
    assert columncheck.split_figures(figures, 0)["vbl_mv"] == 700
    assert columncheck.split_figures(figures, SPLITS - 1)["vblb_mv"] == 1180 - 30 * (SPLITS - 1)


# FIGURES AND FAILURES

@pytest.mark.parametrize("output, code", [
    ("", 0),
    ("Note: No compatibility mode selected!\n", 0),
    (_output(), 1),
    ("Error: unknown subckt: xk0c0\n" + _output(), 0),
])
def test_run_refuses_bad_simulation(tmp_path, monkeypatch, output, code):
    _fake_ngspice(tmp_path, monkeypatch, output, code)
    with pytest.raises(BenchError):
        _run(tmp_path / "run")


@pytest.mark.parametrize("line", ["leak_na = 4.4.5", "leak_na = nan", "leak_na = ", ""])
def test_garbled_or_missing_leak_is_refused(tmp_path, monkeypatch, line):
    output = _output().replace("leak_na = 4.9\n", line + "\n" if line else "", 1)
    assert output != _output()
    _fake_ngspice(tmp_path, monkeypatch, output)
    with pytest.raises(BenchError, match="leak_na"):
        _run(tmp_path / "run")


def test_fake_column_output_is_read_in_split_order(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, _output())
    figures = _run(tmp_path / "run")["ff"]
    assert figures["vbl_mv"] == [700 + 30 * split for split in range(SPLITS)]


def test_lost_state_voids_run(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    resistors = [f"R{node}{rail} {node} {rail} 1meg" for node in "ABCD" for rail in ("VDD", "VSS")]
    netlist.write_text("\n".join([".subckt howl_q10p BL BLB WL VDD VSS VPB VNB", *resistors, ".ends", ""]))
    with pytest.raises(BenchError, match="split 0, cell 0 lost its stored zero"):
        cell_runs.run("hold_column", tmp_path / "run", KIT, ("ff",), 1.32, 125, netlist=netlist)


# SIGNOFF DECK

def test_signoff_deck(tmp_path):
    paths = build.bench_decks(KIT, tmp_path)
    lines = (tmp_path / "benches" / "hold_column.sp").read_text().splitlines()
    assert tmp_path / "benches" / "hold_column.sp" in paths
    assert lines[0].startswith("hold power of a column of 16 howl_q10p")
    assert ".param vdd=1.2" in lines
    assert not [line for line in lines if line.lower().startswith((".lib", ".include", ".temp"))]
    assert len([line for line in lines if line.endswith(" howl_q10p") and line.startswith("Xk")]) == 16 * SPLITS
    assert len([line for line in lines if line.startswith(".nodeset")]) == 16 * SPLITS
    assert "Xk3c2 k3_bl k3_blb k3_wl k3_vdd 0 k3_vdd 0 howl_q10p" in lines
    assert ".nodeset v(xk3c2.a)=1 v(xk3c2.d)=1 v(xk3c2.b)=0 v(xk3c2.c)=0" in lines
    assert ".nodeset v(xk3c3.b)=1 v(xk3c3.c)=1 v(xk3c3.a)=0 v(xk3c3.d)=0" in lines
    assert "XPk3bl1 k3_bl 0 k3_blm 0 sg13_lv_nmos W=0.5u L=0.13u" in lines
    assert "XPk3bl2 k3_blm 0 0 0 sg13_lv_nmos W=0.5u L=0.13u" in lines
    assert not [line for line in lines if line.startswith("V") and "_bl" in line.split()[1]]
    assert lines.count("op") == 1


def test_sky130_keeps_the_one_cell_bench(tmp_path):
    paths = build.bench_decks(SKY130, tmp_path)
    assert tmp_path / "benches" / "hold.sp" in paths
    assert not (tmp_path / "benches" / "hold_column.sp").exists()
    with pytest.raises(BenchError, match="ihp-sg13g2"):
        catalog.render("hold_column", SKY130)


def test_column_takes_no_levels(tmp_path):
    with pytest.raises(BenchError):
        catalog.render("hold_column", KIT, bitline="vdd")
    with pytest.raises(BenchError):
        cell_runs.run("hold_column", tmp_path, KIT, bitline="0")

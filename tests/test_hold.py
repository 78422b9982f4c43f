import csv
import dataclasses
import subprocess
from pathlib import Path

import pytest

from howl import cells, kits, sizing
from howl.benches import catalog, runner
from howl.benches.cell import holdcheck, runs as cell_runs

SKY130 = kits.get("sky130")
SG13G2 = kits.get("ihp-sg13g2")
ROOT = Path(__file__).parent.parent
HOT = {"vdd": 1.95, "temp": 125}
OFF = {"one": {"MN1", "MN4", "MP2", "MP3", "MP5", "MP6"}, "zero": {"MN2", "MN3", "MP1", "MP4", "MP5", "MP6"}}
FIGURES = "hold_nw = 0.41\nleak_na = 0.21\nhold_nw = 0.42\nleak_na = 0.22\n"


@pytest.fixture(scope="module")
def hot(tmp_path_factory):
    return {corner: holdcheck.check(tmp_path_factory.mktemp(corner), SKY130, corner=corner, **HOT)
            for corner in ("tt", "ff")}


@pytest.fixture(scope="module")
def short_access(tmp_path_factory):
    # A minimum-length access device sends most of the leakage into the bitlines.
    folder = tmp_path_factory.mktemp("short_access")
    sizes = dataclasses.replace(sizing.load(SKY130), access=sizing.Size(1.26, 0.15))
    netlist = folder / "howl_q10p.spice"
    netlist.write_text(cells.netlist(SKY130, sizes=sizes))
    return {level: holdcheck.check(folder / f"bitline_{level}", SKY130, corner="ff", netlist=netlist, bitline=level,
                                   **HOT)
            for level in runner.LEVELS}


def _fake_ngspice(folder, monkeypatch, output, code=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}EOF\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setattr(runner, "NGSPICE", str(script))


# AGAINST THE HAND SUM

@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_hold_matches_hand_sum(hot, corner):
    for comparison in hot[corner]:
        assert comparison.agrees, comparison
        # every finger of an off access device leaks on its own
        assert {leak.device.split("_")[0] for leak in comparison.leaks} == OFF[comparison.state]
        assert {leak.device for leak in comparison.leaks} >= {"MP5_1", "MP5_2", "MP6_1", "MP6_2"}


def test_power_sum_holds_at_either_bitline_level(short_access):
    for level, comparisons in short_access.items():
        for comparison in comparisons:
            assert comparison.agrees, (level, comparison)
            delivered = comparison.delivered
            current_nw = HOT["vdd"] * sum(delivered.values()) * 1e9
            if level == "0":
                bitline_nw = -HOT["vdd"] * (delivered["bl"] + delivered["blb"]) * 1e9
                assert not holdcheck.agrees(current_nw, comparison.hand_nw)
                assert current_nw + bitline_nw == pytest.approx(comparison.hand_nw, rel=0.02)
            else:
                assert holdcheck.agrees(current_nw, comparison.hand_nw)


@pytest.mark.parametrize("ratio, expected", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_agreement_limit(ratio, expected):
    assert holdcheck.agrees(ratio * 2.0, 2.0) is expected


# FIGURES AND FAILURES

def test_parse_keeps_print_order():
    figures = runner.parse(FIGURES, catalog.FIGURES["hold"])
    assert figures == {"hold_nw": [0.41, 0.42], "leak_na": [0.21, 0.22]}


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_state(values):
    assert runner.worst({"hold_nw": values}, "hold_nw") == 2.0


@pytest.mark.parametrize("text", [
    FIGURES.replace("hold_nw = 0.42\n", ""),
    FIGURES.replace("0.42", "0.4.2"),
    FIGURES.replace("0.42", "nan"),
    FIGURES + "hold_nw = 0.43\n",
])
def test_parse_refuses(text):
    with pytest.raises(runner.BenchError):
        runner.parse(text, catalog.FIGURES["hold"])


@pytest.mark.parametrize("output, code", [
    ("hold_nw = 0.41\nleak_na = 0.21\n", 0),
    (FIGURES, 1),
    ("Error: unknown subckt: xone\n" + FIGURES, 0),
])
def test_run_refuses_bad_simulation(tmp_path, monkeypatch, output, code):
    _fake_ngspice(tmp_path, monkeypatch, output, code)
    with pytest.raises(runner.BenchError):
        cell_runs.run("hold", tmp_path / "run", SKY130)


def test_run_refuses_missing_ngspice(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "NGSPICE", str(tmp_path / "ngspice"))
    with pytest.raises(runner.BenchError, match="not found"):
        cell_runs.run("hold", tmp_path / "run", SKY130)


def test_lost_state_voids_run(tmp_path):
    netlist = tmp_path / "stand_in.spice"
    resistors = [f"R{node}{rail} {node} {rail} 1meg" for node in "ABCD" for rail in ("VDD", "VSS")]
    netlist.write_text("\n".join([".subckt howl_q10p BL BLB WL VDD VSS VPB VNB", *resistors, ".ends", ""]))
    with pytest.raises(runner.BenchError, match="stored one was lost"):
        cell_runs.run("hold", tmp_path / "run", SKY130, netlist=netlist)


# SIGNOFF DECK

def test_signoff_deck(tmp_path):
    text = catalog.write("hold", tmp_path / "benches" / "hold.sp", SKY130).read_text()
    lines = text.splitlines()
    assert lines[0] == "hold power of howl_q10p"
    assert ".param vdd=1.8" in lines
    assert not [line for line in lines if line.lower().startswith((".lib", ".include", ".temp"))]
    assert "Xone one_bl one_blb one_wl one_vdd 0 one_vdd 0 howl_q10p" in lines
    assert "Vzero_blb zero_blb 0 {vdd}" in catalog.render("hold", SKY130, bitline="vdd").splitlines()


def test_unknown_level():
    with pytest.raises(runner.BenchError):
        catalog.render("hold", SKY130, bitline="vss")


def test_sg13g2_bench_loads_the_kit_models(tmp_path):
    # The OSDI models come in through the .spiceinit that the run folder gets.
    figures = cell_runs.run("hold", tmp_path, SG13G2, ("tt",), 1.2, 27)["tt"]
    assert (tmp_path / ".spiceinit").is_file()
    assert all(0 < value < 5 for value in figures["leak_na"]), figures


# THE KIT'S SIMULATOR MODE

def test_extracted_hold_agrees_with_signoff_sim(tmp_path):
    # signoff runs SKY130 in the mode that the kit's spinit sets (ngbehavior=hsa), which moves this
    # figure by 1.3%, so 0.1% holds only when the bench sets it too.
    extracted = subprocess.run(["signoff", "extract", "signoff/q10p_sky130.toml", "howl_q10p", "--out",
                                str(tmp_path / "extract"), "--to", str(tmp_path)],
                               cwd=ROOT, capture_output=True, text=True)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    netlist = tmp_path / "howl_q10p.spice"
    ours = cell_runs.run("hold", tmp_path / "howl", SKY130, ("ff",), 1.95, 125, netlist=netlist)["ff"]["leak_na"]
    assert "set ngbehavior=hsa" in (tmp_path / "howl" / ".spiceinit").read_text().splitlines()

    simulated = subprocess.run(["signoff", "sim", "signoff/q10p_sky130.toml", "hold", "--corner", "ff_hot",
                                "--at", "vdd=1.95", "--out", str(tmp_path / "signoff"), "-j", "1"],
                               cwd=ROOT, capture_output=True, text=True)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    assert (tmp_path / "signoff" / "netlists" / "howl_q10p.spice").read_text() == netlist.read_text()
    with open(tmp_path / "signoff" / "spec" / "values.csv", newline="") as table:
        theirs = [float(row["value"]) for row in csv.DictReader(table) if row["row"] == "hold_leakage"]
    assert len(theirs) == 2
    assert ours == pytest.approx(theirs, rel=1e-3)

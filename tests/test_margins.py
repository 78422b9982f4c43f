import csv
import dataclasses
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from howl import cells, kits, sizing
from howl.benches import command, runner
from howl.benches.cell import gates, runs as cell_runs, split
from howl.benches.runner import BenchError

SKY130 = kits.get("sky130")
CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
LATCH_6T = gates.Core(
    devices=(("MN1", "Q", "QB", "VSS"), ("MN2", "QB", "Q", "VSS"), ("MP1", "Q", "QB", "VDD"),
             ("MP2", "QB", "Q", "VDD"), ("MN3", "Q", "WL", "BL"), ("MN4", "QB", "WL", "BLB")),
    storage=("Q", "QB"),
    states=(gates.State("one", ("Q",), ("QB",)), gates.State("zero", ("QB",), ("Q",))),
    halves=((("QB",), "Q"), (("Q",), "QB")),
    forced="Q",
    read={"wl": "vdd", "bl": "vdd", "blb": "vdd"},
    hold={"wl": "0", "bl": "vdd", "blb": "vdd"},
)
AGREE = 0.05


def netlist(folder, sizes=None):
    path = Path(folder) / "howl_q10p.spice"
    path.write_text(cells.netlist(SKY130, sizes=sizes))
    return path


def run_split(folder, bench, path, cell="howl_q10p", core=gates.Q10P, vdd=1.8, removed=(), bias="read"):
    return split.run(bench, folder, SKY130, "tt", vdd, 27, path, cell, core, removed, bias)


def parallel(jobs):
    with ThreadPoolExecutor(4) as pool:
        return [future.result() for future in [pool.submit(*job) for job in jobs]]


# SERIES NOISE AGAINST THE BUTTERFLY

D_FED = ("Eone_mp2 ", "Eone_mp3 ", "Ezero_mp2 ", "Ezero_mp3 ")


def like_sizes(name):
    # A and D, and B and C, are driven by devices of one size
    sizes = sizing.load(SKY130)
    if name == "released":
        return dataclasses.replace(sizes, drive=sizes.pulldown)
    short = sizing.Size(0.42, 0.15)
    return dataclasses.replace(sizes, pulldown=short, drive=short, pullup=sizing.Size(0.84, 0.15))


def swapped_rsnm(folder, path):
    """The hold series-noise figure from a copy of the deck whose D-fed sources have the wrong sign."""
    folder.mkdir()
    text, _ = gates.split(Path(path).read_text(), "howl_q10p", SKY130)
    (folder / "howl_q10p_gates.spice").write_text(text)
    preamble = runner.standalone(SKY130, "tt", 27) + [".include howl_q10p_gates.spice"]
    lines = []
    deck = split.render("rsnm", [runner.signoff_run(1.8)], preamble, "howl_q10p_gates", bias="hold")
    for line in deck.splitlines():
        if line.startswith(D_FED):
            *head, gain = line.split()
            line = " ".join(head + [str(-int(gain))])
        lines.append(line)
    assert sum(line.startswith(D_FED) for line in lines) == 4
    (folder / "rsnm.sp").write_text("\n".join(lines) + "\n")
    runner.simulate(folder / "rsnm.sp", folder)
    return split.rsnm_figures(folder)[0]


@pytest.fixture(scope="module", params=["released", "balanced"])
def like_halves(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    path = netlist(folder, like_sizes(request.param))
    hold, butterfly, swapped = parallel([
        (run_split, folder / "rsnm", "rsnm", path, "howl_q10p", gates.Q10P, 1.8, (), "hold"),
        (run_split, folder / "butterfly", "butterfly", path),
        (swapped_rsnm, folder / "swapped", path)])
    return {"name": request.param, "rsnm": hold, "butterfly": butterfly, "swapped": swapped}


def test_series_noise_equals_butterfly_in_hold(like_halves):
    series = min(like_halves["rsnm"]["rsnm_mv"])
    square = like_halves["butterfly"]["hsnm_mv"][0]
    assert abs(series - square) <= AGREE * square, (series, square)


def test_swapped_sign_on_d_fed_sources_is_seen(like_halves):
    # With the first landing's pull-ups (0.42/0.5) the released case moved by only 2% and was a
    # listed miss; the closed sizing's 0.42/0.25 pull-ups make the wrong sign show.
    square = like_halves["butterfly"]["hsnm_mv"][0]
    assert abs(min(like_halves["swapped"]["rsnm_mv"]) - square) > AGREE * square, like_halves["swapped"]


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch")
    path = CASES / "latch_6t.spice"
    series, butterfly = parallel([(run_split, folder / "rsnm", "rsnm", path, "howl_test_6t", LATCH_6T),
                                  (run_split, folder / "butterfly", "butterfly", path, "howl_test_6t", LATCH_6T)])
    return series, butterfly


def test_series_noise_equals_6t_butterfly_in_read(latch):
    series, butterfly = latch
    square = butterfly["rsnm_pairs_mv"][0]
    assert abs(min(series["rsnm_mv"]) - square) <= AGREE * square, (series, square)


@pytest.fixture(scope="module")
def removals(tmp_path_factory):
    folder = tmp_path_factory.mktemp("removals")
    path = netlist(folder)
    devices = [None] + [device for device, *_ in gates.Q10P.gated]
    jobs = [(run_split, folder / (device or "all"), "rsnm", path, "howl_q10p", gates.Q10P, 1.8,
             (device,) if device else ()) for device in devices]
    return dict(zip(devices, (figures["rsnm_mv"] for figures in parallel(jobs))))


@pytest.mark.parametrize("device", [device for device, *_ in gates.Q10P.gated])
def test_removing_a_source_never_lowers_the_figure(removals, device):
    for full, fewer in zip(removals[None], removals[device]):
        assert fewer >= full, (device, removals[device], removals[None])


def test_unequal_states_in_both_orders(tmp_path):
    # Without its second finger MP5 pulls A down less in a read, which helps the stored one, and
    # MP6 without its second finger helps the stored zero. This was a listed miss while both states
    # shared one noise magnitude: the helped state read 527 mV like the other, because the solver's
    # gmin stepping where the other state was lost knocked it off its branch; with a magnitude for
    # each state it reads 553 mV against 527 mV (tt, 27 C, 1.8 V).
    base = cells.netlist(SKY130)
    jobs = []
    for device in ("MP5", "MP6"):
        folder = tmp_path / device
        folder.mkdir()
        line = next(line for line in base.splitlines() if line.startswith(f"X{device}_2 "))
        path = folder / "howl_q10p.spice"
        path.write_text(base.replace(line + "\n", ""))
        jobs.append((run_split, folder, "rsnm", path))
    stronger_one, stronger_zero = (figures["rsnm_mv"] for figures in parallel(jobs))
    assert stronger_one[0] > stronger_one[1] + 3 and stronger_zero[1] > stronger_zero[0] + 3
    assert stronger_one == pytest.approx(stronger_zero[::-1], abs=1.0)


# SPLIT NETLIST

def test_split_gives_every_gate_its_port():
    text, found = gates.split(cells.netlist(SKY130), "howl_q10p", SKY130)
    assert found == dict.fromkeys(("MN1", "MN2", "MN3", "MN4", "MP1", "MP2", "MP3", "MP4"), 1)
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ["BL", "BLB", "WL", "VDD", "VSS", "VPB", "VNB", "A", "B", "C", "D",
                                  "G_MN1", "G_MN2", "G_MN3", "G_MN4", "G_MP1", "G_MP2", "G_MP3", "G_MP4"]
    assert "XMN1 A G_MN1 VSS VNB" in text and "XMP5_1 A WL BL VPB" in text and "XMP5_2 A WL BL VPB" in text


def test_split_reads_an_extracted_netlist():
    # numbered devices, lower-case nets, swapped drain and source, a second finger and wiring capacitors
    extracted = "\n".join([
        "* extracted", ".subckt howl_q10p BL BLB WL VDD VSS VPB VNB",
        "X0 VDD d c VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5", "X1 d b VSS VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
        "X2 VSS a c VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15", "X3 b a VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5",
        "X4 b d VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5", "X5 VSS b a VNB sky130_fd_pr__nfet_01v8",
        "+ w=0.42 l=0.5", "X6 VDD c a VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5",
        "X7 BL WL a VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.25", "X8 d c VDD VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5",
        "X9 BLB WL b VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.25", "X10 VDD c a VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5",
        "Cw0 a VSS 1e-16", ".ends", ""])
    text, found = gates.split(extracted, "howl_q10p", SKY130)
    assert found["MP1"] == 2 and found["MN1"] == 1 and found["MP4"] == 1
    assert "X5 VSS G_MN1 a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.5" in text
    assert "Cw0 a VSS 1e-16" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("XMP4 D C VDD", "XMP4 D B VDD"), "no device of the cell's table"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XMN2")), "no device for MN2"),
    (lambda text: text.replace("howl_q10p", "other_cell"), "0 subcircuits"),
    (lambda text: text.replace(".ends howl_q10p", ""), "no .ends"),
    (lambda text: text.replace("XMN1 A B VSS VNB sky130_fd_pr__nfet_01v8", "XMN1 A B VSS VNB some_model"),
     "not the kit's"),
])
def test_split_refuses(change, message):
    with pytest.raises(BenchError, match=message):
        gates.split(change(cells.netlist(SKY130)), "howl_q10p", SKY130)


# SIGNOFF COMMAND

def test_command_refuses_without_signoff(capsys):
    assert command.main(["rsnm"], environ={}) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_refuses_garbled_supply(tmp_path, capsys):
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_VDD": "1.8V"}
    assert command.main(["rsnm"], environ=environ) == 1
    environ["SIGNOFF_VDD"] = "1.8"
    assert command.main(["rsnm"], environ=environ) == 1
    assert "cells.spice" in capsys.readouterr().err


def test_howl_bench_equals_signoff_schematic_run(tmp_path):
    signoff = subprocess.run(["signoff", "sim", "signoff/q10p_sky130.toml", "rsnm", "--schematic", "--corner", "tt",
                              "--samples", "0", "--at", "vdd=1.4"], cwd=ROOT, capture_output=True, text=True,
                             timeout=600)
    assert signoff.returncode == 0, signoff.stdout + signoff.stderr
    with open(ROOT / "build/signoff/q10p_sky130.sim.rsnm/spec/values.csv") as table:
        rows = [row for row in csv.DictReader(table) if row["row"] == "rsnm"]
    assert rows and all(row["netlist"] == "schematic" for row in rows)
    ours = cell_runs.run("rsnm", tmp_path, SKY130, ("tt",), 1.4, 27)["tt"]["rsnm_mv"]
    assert abs(min(ours) - min(float(row["value"]) for row in rows)) <= 1.0


# N-CURVE

def test_ncurve_trips_from_the_high_side_only_near_vss(tmp_path):
    figures = run_split(tmp_path, "ncurve", netlist(tmp_path))
    # A forced up from the stored zero pulls B and C down through MN3 and MN2 and trips the cell.
    assert figures["svnm_mv"][0] > 100 and figures["wtv_mv"][0] > 0
    # A forced down from the stored one leaves C low, so MP4 keeps D high; the DC solution flips only
    # once A is within a few tens of millivolts of VSS and B, held by no on device, follows leakage.
    svnm, wtv = figures["svnm_mv"][1], figures["wtv_mv"][1]
    assert svnm == -1.0 or (svnm > 1000 and 0 < wtv < 50), figures


# ONE MODEL LOAD FOR SEVERAL CONDITIONS

@pytest.mark.parametrize("bench, figure", [("rsnm", "rsnm_mv"), ("wtrip", "wtrip_mv")])
def test_stepped_conditions_equal_separate_runs(tmp_path, bench, figure):
    stepped = cell_runs.sweep(bench, tmp_path / "stepped", SKY130, ("tt",), (1.4,), (-45, 125))
    jobs = [(cell_runs.run, bench, tmp_path / f"single_{temp}", SKY130, ("tt",), 1.4, temp) for temp in (-45, 125)]
    cold, hot = (result["tt"][figure] for result in parallel(jobs))
    assert stepped["tt", 1.4, -45][figure] == pytest.approx(cold, abs=0.5)
    assert stepped["tt", 1.4, 125][figure] == pytest.approx(hot, abs=0.5)
    assert abs(cold[0] - hot[0]) > 10


def test_ncurve_trip_against_operating_points(tmp_path):
    # A held 20 mV short of and past the rising curve's middle crossing for 2 us, from the stored zero
    figures = run_split(tmp_path / "ncurve", "ncurve", netlist(tmp_path))
    trip = figures["svnm_mv"][0] / 1e3
    lines = runner.standalone(SKY130, "tt", 27, tmp_path / "howl_q10p.spice") + [
        ".param vdd=1.8", ".options num_threads=1 gmin=1e-18"]
    for name, level in (("short", trip - 0.02), ("past", trip + 0.02)):
        lines += [f"V{name}_vdd {name}_vdd 0 {{vdd}}", f"V{name}_wl {name}_wl 0 0", f"V{name}_bl {name}_bl 0 0",
                  f"X{name} {name}_bl {name}_bl {name}_wl {name}_vdd 0 {name}_vdd 0 howl_q10p",
                  f"V{name}_a x{name}.a 0 {level:.4f}",
                  f".ic v(x{name}.b)=1.8 v(x{name}.c)=1.8 v(x{name}.d)=0"]
    lines += [".control", "tran 1n 2u", "let last = length(time) - 1", "let short = v(xshort.b)[last]",
              "let past = v(xpast.b)[last]", "echo \"short b $&short past b $&past\"", ".endc", ".end", ""]
    deck = tmp_path / "points.sp"
    deck.write_text("operating points of the N-curve trip\n" + "\n".join(lines))
    output = runner.simulate(deck, tmp_path)
    words = next(line for line in output.splitlines() if line.startswith("short b")).split()
    # Short of the trip MN3 pulls B down part way (about 1.1 V at tt), past it B falls to VSS.
    assert float(words[2]) > 0.5 * 1.8 and float(words[5]) < 0.1 * 1.8, words


def test_stale_data_is_not_read_again(tmp_path, monkeypatch):
    # A run whose deck writes no data must fail even where an earlier run left its files.
    path = netlist(tmp_path)
    run_split(tmp_path / "run", "rsnm", path)
    monkeypatch.setattr(split, "render", lambda *args: "no data written\n.control\necho done\n.endc\n.end\n")
    with pytest.raises(BenchError):
        run_split(tmp_path / "run", "rsnm", path)


def test_split_bench_refuses_bitline_levels(tmp_path):
    with pytest.raises(BenchError, match="sets its own bias"):
        cell_runs.run("rsnm", tmp_path, SKY130, bitline="vdd")

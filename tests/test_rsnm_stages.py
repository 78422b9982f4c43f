"""The series-noise sweep in two stages (a coarse sweep, then a fine one across the bracket where
each state was lost) against one fine sweep from 0. The stand-in simulator writes the data files of
a cell whose stored states are lost at set magnitudes; the last test runs ngspice on the cell."""
import re
from pathlib import Path

import numpy as np
import pytest

from howl import cells, kits
from howl.benches import runner
from howl.benches.cell import gates, split

CORE = gates.Q10P
DC = re.compile(r"^dc Vnoise_\w+ (\S+) (\S+) (\S+)$")
WRDATA = re.compile(r"^wrdata (\S+)\.dat")


def fake_simulate(flips, early=None):
    """A simulate() stand-in: the state named in flips is lost at every magnitude at or above its
    flip (None: never lost). A sweep whose step is COARSE_V loses a state named in early from that
    magnitude on instead, as a coarse step that leaves the stored branch too soon would."""
    calls = []

    def simulate(deck, folder):
        calls.append(Path(deck).name)
        current = None
        for line in Path(deck).read_text().splitlines():
            found = DC.match(line)
            if found:
                start, stop, step = (float(value) for value in found.groups())
                current = (start, stop, step)
                continue
            found = WRDATA.match(line)
            if not found:
                continue
            name = found.group(1)
            state = next(each for each in CORE.states if name.endswith("_" + each.name))
            start, stop, step = current
            scale = start + step * np.arange(int(round((stop - start) / step)) + 1)
            flip = flips[state.name]
            if early and state.name in early and step == split.COARSE_V:
                flip = early[state.name]
            held = np.ones(scale.shape, bool) if flip is None else scale < flip - 1e-12
            nodes = {}
            for high, low in zip(state.high, state.low):
                nodes[high] = np.where(held, 1.0, 0.0)
                nodes[low] = np.where(held, 0.0, 1.0)
            split.write_table(Path(folder) / f"{name}.dat", scale, nodes, CORE.storage)
        return ""

    simulate.calls = calls
    return simulate


def staged(tmp_path, monkeypatch, flips, early=None, vdd=1.4):
    tmp_path.mkdir(parents=True, exist_ok=True)
    simulate = fake_simulate(flips, early)
    monkeypatch.setattr(split, "simulate", simulate)
    runs = [runner.signoff_run(vdd)]
    notes = split.rsnm_stages(tmp_path, runs, [], "howl_q10p_gates", CORE, (), "read")
    figures, _ = split.rsnm_figures(tmp_path)
    return figures["rsnm_mv"], notes, simulate.calls


def test_two_stages_find_the_fine_sweeps_flip(tmp_path, monkeypatch):
    # one is lost at 0.4234 V and zero at 0.5001 V: the last held 1 mV points are 423 and 500 mV
    figures, notes, calls = staged(tmp_path, monkeypatch, {"one": 0.4234, "zero": 0.5001})
    assert figures == [423.0, 500.0] and notes == [] and calls == ["rsnm_coarse.sp", "rsnm_fine.sp"]


def test_unequal_states_in_both_orders(tmp_path, monkeypatch):
    first, _, _ = staged(tmp_path / "a", monkeypatch, {"one": 0.3005, "zero": 0.6105})
    second, _, _ = staged(tmp_path / "b", monkeypatch, {"one": 0.6105, "zero": 0.3005})
    assert first == [300.0, 610.0] and second == [610.0, 300.0]


def test_flip_just_past_a_coarse_point(tmp_path, monkeypatch):
    # lost just after 0.41 V: the coarse sweep holds at 0.41 and loses at 0.42
    figures, _, _ = staged(tmp_path, monkeypatch, {"one": 0.4105, "zero": 0.4195})
    assert figures == [410.0, 419.0]


def test_held_to_the_end_and_lost_without_noise(tmp_path, monkeypatch):
    figures, notes, _ = staged(tmp_path, monkeypatch, {"one": None, "zero": 0.0})
    assert figures == [1400.0, 0.0] and notes == []


def test_a_coarse_step_that_loses_too_soon_runs_the_whole_sweep(tmp_path, monkeypatch):
    # the coarse sweep loses one at 0.30 V while the branch lasts to 0.45 V: the bracket holds to
    # its end, so the whole sweep runs and gives the later flip
    figures, notes, calls = staged(tmp_path, monkeypatch, {"one": 0.4505, "zero": 0.5}, early={"one": 0.30})
    assert calls == ["rsnm_coarse.sp", "rsnm_fine.sp", "rsnm.sp"]
    assert figures == [450.0, 499.0]
    assert len(notes) == 1 and "did not confirm" in notes[0] and "one" in notes[0]


def test_bracket_and_confirmation():
    scale = np.array([0.0, 0.01, 0.02, 0.03])
    assert split.bracket(scale, np.array([False, False, False, False]), 0.03) is None
    assert split.bracket(scale, np.array([True, True, True, True]), 0.03) == (0.02, 0.03)
    assert split.bracket(scale, np.array([True, True, False, False]), 0.03) == (0.01, 0.03)
    assert split.bracket(scale, np.array([True, True, True, False]), 0.03) == (0.02, 0.03)
    assert split.confirms(np.array([True, False]), True)
    assert not split.confirms(np.array([False, False]), True)
    assert not split.confirms(np.array([True, True]), True)
    assert split.confirms(np.array([True, True]), False)
    assert not split.confirms(np.array([True, False]), False)


def test_a_garbled_coarse_file_fails(tmp_path, monkeypatch):
    def simulate(deck, folder):
        (Path(folder) / "rsnm_coarse_one.dat").write_text("0 1 0 0 0 1\n")
        (Path(folder) / "rsnm_coarse_zero.dat").write_text("not numbers\n")
        return ""
    monkeypatch.setattr(split, "simulate", simulate)
    with pytest.raises(runner.BenchError):
        split.rsnm_stages(tmp_path, [runner.signoff_run(1.4)], [], "howl_q10p_gates", CORE, (), "read")


@pytest.mark.parametrize("kit_name,corner,vdd,temp,bias", [("sky130", "ss", 1.4, 125, "read"),
                                                           ("ihp-sg13g2", "sf", 1.0, 125, "read")])
def test_two_stages_equal_one_sweep_on_the_cell(tmp_path, kit_name, corner, vdd, temp, bias):
    kit = kits.get(kit_name)
    netlist = tmp_path / "howl_q10p.spice"
    netlist.write_text(cells.netlist(kit))
    two = split.run("rsnm", tmp_path / "two", kit, corner, vdd, temp, netlist, "howl_q10p", bias=bias)
    folder = tmp_path / "one"
    folder.mkdir()
    runner.spiceinit(folder, kit)
    text, _ = gates.split(netlist.read_text(), "howl_q10p", kit)
    (folder / "howl_q10p_gates.spice").write_text(text)
    run = runner.Condition(vdd, temp).run()
    preamble = runner.standalone(kit, corner, temp) + [f".include {folder / 'howl_q10p_gates.spice'}"]
    (folder / "rsnm.sp").write_text(split.render("rsnm", [run], preamble, "howl_q10p_gates", bias=bias))
    runner.simulate(folder / "rsnm.sp", folder)
    one, _ = split.rsnm_figures(folder, tag=run["tag"])
    assert two["rsnm_mv"] == one["rsnm_mv"]
    assert min(one["rsnm_mv"]) > 100

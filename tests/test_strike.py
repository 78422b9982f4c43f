import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from howl import build, cli, kits
from howl.benches import catalog, runner
from howl.benches.cell import decks as cell_decks, runs as cell_runs, strike
from howl.benches.runner import BenchError

from extracted import DEVICE, net_capacitance

SKY130 = kits.get("sky130")
ROOT = Path(__file__).parent.parent
VDD = 1.8
STEP_FC = strike.QCRIT_MAX_FC / 2 ** strike.QCRIT_STEPS
RESTORE_NS = strike.STRIKE_NS + 1

# A behavioural stand-in whose upset charges are known. Each node is a capacitor that floats until
# 1 ns after the strike, so a strike of charge Q moves it by Q/C. Then the node is driven hard to
# VDD if it is above split times VDD and to 0 otherwise, with a time constant of 50 ps and a slew
# of at most 20 mV/ps, so that a node far past a rail comes back without overshooting. A node holding 1 is upset by a 1-to-0
# strike, and a node holding 0 by a 0-to-1 strike, at C times VDD/2 (split 0.5). WL is ignored,
# so read bias acts as hold.
STAND_IN_NODE = """C{node} {node} 0 {cap}f
B{node} 0 {node} I = {cap}e-15*2e10*max(-1, min(1, (time > {restore}n ? 1 : 1e-9)*((v({node}) > {split}*v(vdd) ? v(vdd) : 0) - v({node}))))
"""


def stand_in(caps, splits=None, leave_out=()):
    splits = splits or {}
    lines = ["* behavioural stand-in with known upset charges", ".subckt howl_q10p BL BLB WL VDD VSS VPB VNB"]
    for node in "abcd":
        if node not in leave_out:
            lines.append(STAND_IN_NODE.format(node=node, cap=caps[node], split=splits.get(node, 0.5),
                                              restore=RESTORE_NS).rstrip())
    return "\n".join(lines + [".ends howl_q10p", ""])


def threshold(cap_ff):
    return cap_ff * VDD / 2


def stand_in_run(folder, bench, caps, splits=None, leave_out=(), cases=strike.CASES):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stand_in.spice").write_text(stand_in(caps, splits, leave_out))
    deck = folder / f"{bench}.sp"
    deck.write_text(catalog.render(bench, SKY130, vdd=VDD, preamble=[".include stand_in.spice"], cases=cases))
    output = runner.simulate(deck, folder)
    figures = runner.parse(output, strike.counts(cases, bench))
    if bench == "qcrit":
        strike.check_figures(output, cases, [""], [figures])
    return figures, output


def by_node(figures, name):
    return dict(zip("abcd", figures[name]))


QCRIT_NAMES = ("qcrit_1to0_fc", "qcrit_0to1_fc", "qcrit_read_1to0_fc", "qcrit_read_0to1_fc")
# the four cases that print qcrit_1to0_fc, for the tests that read only that figure
HOLD_1TO0 = tuple(each for each in strike.CASES if (each.bias, each.edge) == ("hold", "1to0"))


# CASES

def test_every_node_edge_and_bias_once():
    assert len(set(strike.CASES)) == 16
    for each in strike.CASES:
        holds = 1 if each.edge == "1to0" else 0
        assert (each.node in each.high) == bool(holds)
    assert strike.counts(strike.CASES, "strike") == catalog.FIGURES["strike"]
    assert strike.counts(strike.CASES, "qcrit") == catalog.FIGURES["qcrit"]


@pytest.mark.parametrize("node, edge, bias", [("e", "1to0", "hold"), ("a", "1to1", "hold"), ("a", "0to1", "write")])
def test_unknown_case_fails(node, edge, bias):
    with pytest.raises(BenchError):
        strike.case(node, edge, bias)


def test_strike_defaults_are_the_limits_files_values():
    limits = (ROOT / "signoff" / "q10p_sky130.limits.toml").read_text()
    row = re.search(r'name = "strike_1to0".*?\nat = \{(.*?)\}', limits, re.S).group(1)
    for name, value in strike.DEFAULT_STRIKE.items():
        assert re.search(rf"\b{name} = {value}\b", row), (name, row)


# BISECTION ON THE STAND-IN

def test_bisection_finds_each_node(tmp_path):
    caps = {"a": 20, "b": 30, "c": 40, "d": 50}
    figures, output = stand_in_run(tmp_path, "qcrit", caps)
    for name in QCRIT_NAMES:
        for node, value in by_node(figures, name).items():
            assert 0.995 * threshold(caps[node]) < value <= 1.005 * threshold(caps[node]) + STEP_FC, (name, node, value)
    assert "not upset" not in output and "no charge" not in output


def test_signoff_deck_bisects_the_row_cases_alone(tmp_path):
    caps = {"a": 20, "b": 30, "c": 40, "d": 50}
    whole, _ = stand_in_run(tmp_path / "whole", "qcrit", caps)
    row, _ = stand_in_run(tmp_path / "row", "qcrit", caps, cases=strike.SIGNOFF_CASES["qcrit"])
    assert set(row) == {"qcrit_0to1_fc"}
    assert row["qcrit_0to1_fc"] == pytest.approx(whole["qcrit_0to1_fc"], abs=strike.TRIAL_ROUNDING_FC)
    deck = build.bench_decks(SKY130, tmp_path / "decks")
    text = next(path for path in deck if path.name == "qcrit.sp").read_text()
    assert re.findall(r"^X(\w+) ", text, re.M) == [f"hold_0to1_{node}" for node in "abcd"]


@pytest.mark.parametrize("small, large", [("a", "d"), ("d", "a")])
def test_unequal_nodes_in_both_orders(tmp_path, small, large):
    caps = {"a": 100, "b": 100, "c": 100, "d": 100, small: 10, large: 40}
    figures, _ = stand_in_run(tmp_path, "qcrit", caps, cases=HOLD_1TO0)
    values = figures["qcrit_1to0_fc"]
    assert strike.least(values, list("abcd")) == (pytest.approx(values["abcd".index(small)]), small)
    assert 0.995 * threshold(10) < values["abcd".index(small)] <= 1.005 * threshold(10) + STEP_FC
    assert 0.995 * threshold(40) < values["abcd".index(large)] <= 1.005 * threshold(40) + STEP_FC


@pytest.mark.parametrize("values, names, expected", [([3.0, 1.0, 2.0], "abc", (1.0, "b")),
                                                      ([1.0, 3.0, 2.0], "abc", (1.0, "a")),
                                                      ([2.0, 3.0, 1.0], "abc", (1.0, "c"))])
def test_least_in_every_order(values, names, expected):
    assert strike.least(values, list(names)) == expected


def test_least_of_nothing_fails():
    with pytest.raises(BenchError):
        strike.least([], [])
    with pytest.raises(BenchError):
        strike.least([1.0], ["a", "b"])


def test_just_past_the_top(tmp_path):
    # A at 560 fF needs 504 fC: not upset at the top. D at 552 fF needs 496.8 fC: upset there. The
    # transient carries the source's charge to about 0.2%, so the thresholds keep 0.7% from the top.
    caps = {"a": 560, "b": 100, "c": 100, "d": 552}
    figures, output = stand_in_run(tmp_path, "qcrit", caps, cases=HOLD_1TO0)
    hold = by_node(figures, "qcrit_1to0_fc")
    assert hold["a"] == strike.QCRIT_MAX_FC
    assert 0.995 * threshold(552) < hold["d"] < strike.QCRIT_MAX_FC
    assert "hold_1to0_a is not upset by 500 fC, so it prints 500" in output
    assert "hold_1to0_d is not upset" not in output


def test_just_past_the_bottom(tmp_path):
    # A at 0.4 fF needs 0.36 fC, under the first step; B would flip with no charge at all, because
    # once driven it goes to 0 from any level under 1.5 VDD.
    caps = {"a": 0.4, "b": 100, "c": 100, "d": 100}
    figures, output = stand_in_run(tmp_path, "qcrit", caps, splits={"b": 1.5})
    assert 0.995 * threshold(0.4) < by_node(figures, "qcrit_1to0_fc")["a"] <= 1.005 * threshold(0.4) + STEP_FC
    # B holds 1 in stored zero: its 1-to-0 case, and the cases of A and D struck 0-to-1, store zero.
    for name, node in (("qcrit_1to0_fc", "b"), ("qcrit_0to1_fc", "a"), ("qcrit_0to1_fc", "d"),
                       ("qcrit_read_1to0_fc", "c")):
        assert by_node(figures, name)[node] == 0, (name, node)
    assert "hold_1to0_b is upset with no charge" in output


def test_missing_node_voids_the_run(tmp_path):
    with pytest.raises(BenchError):
        stand_in_run(tmp_path, "qcrit", {"a": 20, "b": 20, "c": 20, "d": 20}, leave_out=("d",))


# TRIAL LOGS

GOOD = ["qcrit trial hold_1to0_a 0 charge 0 upset 0", "qcrit trial hold_1to0_a 1 charge 500 upset 1",
        "qcrit trial hold_1to0_a 2 charge 250 upset 0", "qcrit trial hold_1to0_a 3 charge 375 upset 1"]


def test_trials_give_the_least_upset_charge():
    assert strike.critical(strike.trials("\n".join(GOOD))["hold_1to0_a"]) == 375


@pytest.mark.parametrize("line", ["qcrit trial hold_1to0_a 3 charge 375 upset 2",
                                  "qcrit trial hold_1to0_a x charge 375 upset 1",
                                  "qcrit trial hold_1to0_a 3 charge upset 1",
                                  "qcrit trial hold_1to0_a 3 charge 37.5.1 upset 1"])
def test_garbled_trial_line_fails(line):
    with pytest.raises(BenchError):
        strike.trials("\n".join(GOOD[:3] + [line]))


def test_log_without_trials_fails():
    with pytest.raises(BenchError):
        strike.trials("qcrit_1to0_fc = 500\n")


@pytest.mark.parametrize("history", [
    [(1, 500.0, True)],  # no trial at 0 fC
    [(0, 0.0, False), (1, 400.0, True)],  # the first strike is not the top
    [(0, 0.0, False), (1, 500.0, True), (2, 200.0, False)],  # not the middle
    [(0, 0.0, False), (1, 500.0, True), (3, 250.0, False)],  # a trial left out
])
def test_trials_off_the_bisection_fail(history):
    with pytest.raises(BenchError):
        strike.critical(history)


def test_printed_figure_must_match_its_trials():
    output = "\n".join(GOOD)
    figures = [{"qcrit_1to0_fc": [375.0]}]
    strike.check_figures(output, [strike.case("a", "1to0", "hold")], [""], figures)
    with pytest.raises(BenchError):
        strike.check_figures(output, [strike.case("a", "1to0", "hold")], [""], [{"qcrit_1to0_fc": [250.0]}])


# THE STRIKE BENCH ON THE STAND-IN

@pytest.mark.parametrize("weak", ["a", "d"])
def test_recovery_flags_each_node(tmp_path, weak):
    # 50 fC upsets a node of 50 fF (45 fC) and no node of 100 fF (90 fC).
    caps = {"a": 100, "b": 100, "c": 100, "d": 100, weak: 50}
    figures, output = stand_in_run(tmp_path, "strike", caps)
    for name in ("recovered", "recovered_read"):
        assert by_node(figures, name) == {node: 0 if node == weak else 1 for node in "abcd"}, name
    hold_0to1 = dict(zip("abcd", figures["recovered_0to1"][:4]))
    assert hold_0to1 == {node: 0 if node == weak else 1 for node in "abcd"}
    # Hand figure: 50 fC moves a 100 fF node by 0.5 V; 1 ns after the strike it is driven back with a
    # time constant of 50 ps and enters the band of 0.18 V after 50 ps times ln(0.5/0.18).
    settle = dict(zip("abcd", figures["settle_ns"][:4]))
    expected = RESTORE_NS - strike.STRIKE_NS + 0.05 * np.log(0.5 / (strike.BAND * VDD))
    assert settle[weak] == pytest.approx(strike.STOP_NS - strike.STRIKE_NS, abs=0.01)
    for node in "abcd":
        if node != weak:
            assert settle[node] == pytest.approx(expected, abs=0.01), (node, settle[node], expected)
    assert f"strike hold_1to0_{weak}: not back within the run" in output


# THE SOURCE AND A HAND FIGURE, ON THE CELL

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    return folder, cell_decks.cell_netlist(folder, SKY130)


@pytest.mark.parametrize("node, edge", [("d", "1to0"), ("c", "0to1")])
def test_source_carries_the_asked_charge(schematic, node, edge):
    folder, netlist = schematic
    each = strike.case(node, edge, "hold")
    result = cell_runs.single(folder / each.name, SKY130, "tt", runner.Condition(VDD, 27), netlist, each, plot=False)
    time, data = strike.waveform(result.waves)
    assert strike.charge(time, data["current"]) == pytest.approx(strike.DEFAULT_STRIKE["strike_fc"], rel=0.01)
    before = data[node][np.searchsorted(time, strike.STRIKE_NS * 1e-9) - 1]
    moved = data[node] - before
    if edge == "1to0":
        assert before > 0.9 * VDD and moved.min() < -0.1 * VDD
    else:
        assert before < 0.1 * VDD and moved.max() > 0.1 * VDD
    assert result.recovered == 1


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 1.8 0 0 0 0 0 1.8 0 0 0\n1e-12 1.8 1e-12 0 1e-12 x 1e-12 1.8 1e-12 0\n")
    with pytest.raises(BenchError):
        strike.waveform(path)
    with pytest.raises(BenchError):
        strike.waveform(tmp_path / "missing.dat")


def on_current(folder, width, length):
    deck = Path(folder) / "ion.sp"
    deck.write_text("\n".join(["on-current of the restoring device", *runner.standalone(SKY130, "tt", 27),
                               f"Vd d 0 {VDD}", f"Vg g 0 {VDD}",
                               f"X1 d g 0 0 sky130_fd_pr__nfet_01v8 W={width} L={length}",
                               ".control", "op", "let ion = -i(vd)", "print ion", ".endc", ".end"]))
    return runner.parse(runner.simulate(deck, folder), {"ion": 1})["ion"][0]


def test_critical_charge_against_a_hand_figure(tmp_path):
    # A holds 0 in stored zero and MN1 (gate B at VDD) restores it. Hand figure: C_A times the trip
    # voltage, taken at VDD/2, plus MN1's on-current times the fall constant.
    done = subprocess.run(["signoff", "extract", "signoff/q10p_sky130.toml", "howl_q10p", "--out", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    extracted = next(tmp_path.rglob("howl_q10p.spice"))
    capacitance = net_capacitance(extracted, "a")
    assert 2e-15 < capacitance < 20e-15, capacitance
    text = extracted.read_text()
    restoring = next(line for line in text.splitlines()
                     if (m := DEVICE.match(line)) and m.group(4) == "nfet" and "a" in (m.group(1), m.group(3))
                     and m.group(2) == "b")
    size = dict(re.findall(r"(\w+)=(\S+)", restoring))
    current = on_current(tmp_path, size["w"], size["l"])
    hand_fc = (capacitance * VDD / 2 + current * strike.DEFAULT_STRIKE["strike_fall_ps"] * 1e-12) * 1e15
    each = strike.case("a", "0to1", "hold")
    result = cell_runs.single(tmp_path / "run", SKY130, "tt", runner.Condition(VDD, 27), extracted, each, plot=False)
    ratio = result.qcrit_fc / hand_fc
    print(f"C_A {capacitance * 1e15:.2f} fF, I_on {current * 1e6:.1f} uA, hand {hand_fc:.1f} fC, "
          f"bench {result.qcrit_fc:.1f} fC, ratio {ratio:.2f}")
    assert 0.5 <= ratio <= 2, (result.qcrit_fc, hand_fc)


# THE COMMAND

def test_strike_command_prints_and_plots(tmp_path, capsys):
    assert cli.main(["strike", "q10p", "--node", "C", "--edge", "0to1", "--kit", "sky130",
                     "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^critical charge = 500 fC$", out, re.M)
    assert "not upset by 500 fC" in out
    assert re.search(r"^recovered at 50 fC = 1$", out, re.M)
    assert list(tmp_path.glob("strike_hold_0to1_c_*.png"))


def test_strike_command_refuses_an_unknown_node(tmp_path, capsys):
    with pytest.raises(SystemExit):
        cli.main(["strike", "q10p", "--node", "E", "--edge", "0to1", "--out", str(tmp_path)])


def test_strike_bench_refuses_levels(tmp_path):
    with pytest.raises(BenchError, match="sets its own bias"):
        cell_runs.run("strike", tmp_path, SKY130, bitline="vdd")

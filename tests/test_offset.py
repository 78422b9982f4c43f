import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from howl import cli, kits
from howl.benches import catalog, runner
from howl.benches.runner import BenchError
from howl.benches.sa import offset, pelgrom
from howl.cells import sa

SKY130 = kits.get("sky130")
SG13G2 = kits.get("ihp-sg13g2")
CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "sa_standin.spice"
CONDITION = runner.Condition(1.8, 27)
ROOT = Path(__file__).resolve().parent.parent
BRACKET_MV = 2 * offset.RANGE_MV / 2 ** offset.FULL_STEPS  # last bracket of a search
SIZES_SA = sa.load(SKY130)
INPUT = SIZES_SA["input"]
HAND_MV = 3 * math.sqrt(2) * 5.856 / math.sqrt(INPUT.fingers * INPUT.size.w * INPUT.size.l)
REPORT_HAND_MV = 12.42  # the hand figure that the spread excerpts in tests/cases were written for


def run_standin(folder, offset_v=0.0, hysteresis_v=0.0, tau="20p", common_modes=offset.COMMON_MODES, slope=0.0,
                slow=1.0, band=0.0, top=1.0, bottom=0.0, full_steps=offset.FULL_STEPS):
    """One run of the deck on the stand-in latch, at 1.8 V."""
    preamble = [f".include {STANDIN}",
                f".param standin_offset={offset_v} standin_hysteresis={hysteresis_v} standin_tau={tau} "
                f"standin_slope={slope} standin_slow={slow} standin_band={band} standin_top={top} "
                f"standin_bottom={bottom}"]
    path = Path(folder) / "offset.sp"
    path.write_text(catalog.render("offset", SKY130, preamble=preamble, conditions=[CONDITION],
                                   common_modes=common_modes, full_steps=full_steps))
    output = runner.simulate(path, folder)
    return offset.parse(output, [CONDITION], common_modes)[0], output


# SEARCH ON THE STAND-IN

@pytest.mark.parametrize("offset_mv, hysteresis_mv", [(12.3, 0.0), (12.3, 2.0), (12.3, -2.0), (-7.0, 20.0),
                                                      (-7.0, -20.0), (199.8, 0.0), (-199.8, 0.0)])
def test_offset_is_the_midpoint_of_both_flip_points(tmp_path, offset_mv, hysteresis_mv):
    result, output = run_standin(tmp_path, offset_mv / 1000, hysteresis_mv / 1000)
    for each in result.offsets:
        assert each.offset_mv == pytest.approx(offset_mv, abs=BRACKET_MV / 2)
        assert each.hysteresis_mv == pytest.approx(hysteresis_mv, abs=BRACKET_MV)
        assert 0 < each.resolve_ns < offset.EVALUATE_NS
    wide = abs(hysteresis_mv) > offset.SEEDED_MV
    assert ("the whole range is searched" in output) == wide
    if not wide:
        assert result.trials == offset.budget() <= 50
    assert not result.notes or wide


def test_gain_search_ends_within_its_finer_bracket(tmp_path):
    # make pelgrom's gain runs search 12 steps: they place an offset of 0.7 mV within 0.05 mV, where
    # the row's 8-step search gives the middle of its last bracket, 0.39 mV
    steps = pelgrom.GAIN_STEPS
    result, output = run_standin(tmp_path, 0.0007, common_modes=(0.0,), full_steps=steps)
    assert result.offsets[0].offset_mv == pytest.approx(0.7, abs=offset.RANGE_MV / 2 ** steps / 2)
    assert result.trials == offset.budget((0.0,), steps)
    (tmp_path / "row").mkdir()
    coarse, _ = run_standin(tmp_path / "row", 0.0007, common_modes=(0.0,))
    assert abs(coarse.offsets[0].offset_mv - 0.7) > offset.RANGE_MV / 2 ** steps


@pytest.mark.parametrize("offset_mv, words", [(200.05, "+200 mV decides 0"), (-200.05, "-200 mV decides 1")])
def test_flip_just_past_a_range_end_prints_the_failing_figure(tmp_path, offset_mv, words):
    result, _ = run_standin(tmp_path, offset_mv / 1000)
    assert [each.offset_mv for each in result.offsets] == [offset.FAILED] * 2
    assert result.offset_mv == offset.FAILED
    assert [each.resolve_ns for each in result.offsets] == [offset.FAILED] * 2
    assert any(words in note for note in result.notes)


def test_outputs_that_never_flip_print_the_failing_figure(tmp_path):
    result, _ = run_standin(tmp_path, tau="1")
    assert all(each.failed for each in result.offsets)
    assert any("not resolved at -200 mV" in note for note in result.notes)


def test_resolve_time_follows_the_regeneration(tmp_path):
    # The stand-in's Y - X is e (exp(t/tau) - 1) from the CLK edge's 50% point, so OUTP crosses
    # VDD/2 at tau ln(0.9 V / e + 1) with e = 50 mV.
    tau_ns = 0.1
    result, _ = run_standin(tmp_path, tau=f"{tau_ns}n", common_modes=(0.0,))
    assert result.offsets[0].resolve_ns == pytest.approx(tau_ns * math.log(0.9 / 0.05 + 1), rel=0.05)


# The stand-in's OUTP crosses VDD/2 at tau ln(0.9 V / 50 mV + 1) after the CLK edge's 50% point, so
# the slowest tau that resolves the 50 mV trial within the evaluation phase is:
WINDOW_NS = offset.EDGE_PS / 2000 + offset.EVALUATE_NS
SLOWEST_TAU_NS = WINDOW_NS / math.log(0.9 / 0.05 + 1)


@pytest.mark.parametrize("tau_ns, resolves", [(0.97 * SLOWEST_TAU_NS, True), (1.03 * SLOWEST_TAU_NS, False)])
def test_latch_too_slow_for_the_resolve_trial_prints_the_failing_figure(tmp_path, tau_ns, resolves):
    # Just past the limit the 200 mV ends still resolve fully, and the 50 mV trial does not reach VDD/2.
    result, _ = run_standin(tmp_path, tau=f"{tau_ns:.4f}n", common_modes=(0.0,))
    assert result.offsets[0].failed != resolves
    assert any("does not cross VDD/2" in note for note in result.notes) != resolves


@pytest.mark.parametrize("slow, resolves", [(0.97, True), pytest.param(1.03, False, marks=pytest.mark.xfail(
    strict=True, reason="The slow OUTN side leaves inputs down to -57 mV unresolved, so the midpoint moves to -10 mV "
                        "and the OUTN resolve trial at -60 mV resolves in 2.94 ns. This latch fails the row through "
                        "its -57 mV flip point instead."))])
def test_slow_outn_side_fails_the_resolve_trial(tmp_path, slow, resolves):
    # OUTP resolves at 0.9 of the limit; OUTN, with its regeneration slowed by slow / 0.9, does so
    # only while slow stays under 0.9.
    tau = 0.9 * SLOWEST_TAU_NS
    result, output = run_standin(tmp_path, tau=f"{tau:.4f}n", common_modes=(0.0,), slow=slow / 0.9)
    assert result.offsets[0].failed != resolves
    assert ("OUTN does not cross VDD/2" in output) != resolves
    if resolves:
        # The unresolved band moves the midpoint off 0, so the OUTN trial's input is its own vdiff, not -50 mV.
        [vdiff_mv] = [trial[4] for trial in offset.trials(output) if trial[0].startswith("resolve_outn")]
        hand_ns = slow * SLOWEST_TAU_NS * math.log(0.9 / (abs(vdiff_mv) / 1000) + 1)
        assert result.offsets[0].resolve_ns == pytest.approx(hand_ns, rel=0.01)


def test_signoff_deck_runs_untagged(tmp_path):
    path = tmp_path / "offset.sp"
    path.write_text(catalog.render("offset", SKY130, vdd=1.4, preamble=[
        f".include {STANDIN}", ".param standin_offset=-0.003 standin_hysteresis=0 standin_tau=20p standin_slope=0 standin_slow=1"]))
    result = offset.parse(runner.simulate(path, tmp_path), [runner.Condition(1.4, 27)], tagged=False)[0]
    assert [each.offset_mv for each in result.offsets] == [pytest.approx(-3.0, abs=BRACKET_MV / 2)] * 2


@pytest.mark.parametrize("slope, larger_mv", [(-40.0, -10.0), (100.0, -8.0), (0.0, -8.0)])
def test_row_reads_the_offset_of_larger_magnitude(tmp_path, slope, larger_mv):
    # Offsets of -8 mV at 0 V and -8 + 50 slope mV at 50 mV of common mode: -10 mV is the larger
    # with a slope of -40 mV/V (second common mode), -8 mV with +100 mV/V (first), and the first
    # of two equal ones with no slope.
    result, _ = run_standin(tmp_path, -0.008, slope=slope / 1000)
    assert [each.offset_mv for each in result.offsets] == [pytest.approx(-8.0, abs=BRACKET_MV / 2),
                                                           pytest.approx(-8.0 + 0.05 * slope, abs=BRACKET_MV / 2)]
    assert result.offset_mv == pytest.approx(larger_mv, abs=BRACKET_MV / 2)
    assert result.offset_mv == pytest.approx(result.larger(), abs=1e-3)


@pytest.mark.parametrize("offset_mv, hysteresis_mv, row_mv", [(0.0, 110.0, -55.0), (10.0, 80.0, 50.0), (-10.0, 80.0, -50.0)])
def test_row_counts_the_hysteresis(tmp_path, offset_mv, hysteresis_mv, row_mv):
    # The row reads the flip point of the larger magnitude: 110 mV of hysteresis about 0 puts it
    # at -55 mV (the low side's, where both are equal), past the 50 mV limit, though the midpoint is 0.
    result, _ = run_standin(tmp_path, offset_mv / 1000, hysteresis_mv / 1000, common_modes=(0.0,))
    assert result.offsets[0].offset_mv == pytest.approx(offset_mv, abs=BRACKET_MV / 2)
    assert abs(result.offset_mv) == pytest.approx(abs(row_mv), abs=BRACKET_MV)
    assert result.offset_mv * row_mv > 0 or offset_mv == 0


# UNRESOLVED TRIALS
# The stand-in's winning output stops at top and the other one rises to bottom (parts of VDD) while
# the input is within BAND_MV of its offset.

BAND_MV = 5.0


@pytest.mark.parametrize("offset_mv, row_mv", [(1.0, 6.0), (-1.0, -6.0)])
def test_unresolved_band_counts_against_each_side(tmp_path, offset_mv, row_mv):
    # The low side flips at the band's upper edge and the high side at its lower edge, and the
    # row reads the edge farther from zero.
    result, output = run_standin(tmp_path, offset_mv / 1000, band=BAND_MV / 1000, top=0.8, common_modes=(0.0,))
    assert result.offsets[0].offset_mv == pytest.approx(offset_mv, abs=BRACKET_MV / 2)
    assert result.offsets[0].hysteresis_mv == pytest.approx(-2 * BAND_MV, abs=BRACKET_MV)
    assert result.offset_mv == pytest.approx(row_mv, abs=BRACKET_MV / 2)
    assert sum("trials not resolved, each counted as decision" in note for note in result.notes) == 2

    lower, upper = offset_mv - BAND_MV, offset_mv + BAND_MV
    searched = [trial for trial in offset.trials(output) if not trial[0].startswith("resolve")]
    inside = [trial for trial in searched if lower < trial[4] < upper]
    past = [trial for trial in searched if not lower < trial[4] < upper]
    assert all(trial[6] == 0 and trial[5] == trial[3] for trial in inside)
    assert all(trial[6] == 1 and trial[5] == (trial[4] > offset_mv) for trial in past)
    for edge in (lower, upper):
        assert min(abs(trial[4] - edge) for trial in inside) < BRACKET_MV
        assert min(abs(trial[4] - edge) for trial in past) < BRACKET_MV


@pytest.mark.parametrize("top, bottom, moved", [(0.89, 0.0, True), (0.91, 0.0, False), (1.0, 0.11, True),
                                                (1.0, 0.09, False)])
def test_outputs_just_past_either_limit_are_unresolved(tmp_path, top, bottom, moved):
    result, _ = run_standin(tmp_path, 0.001, band=BAND_MV / 1000, top=top, bottom=bottom, common_modes=(0.0,))
    assert result.offsets[0].hysteresis_mv == pytest.approx(-2 * BAND_MV if moved else 0.0, abs=BRACKET_MV)
    assert result.offset_mv == pytest.approx(1.0 + BAND_MV if moved else 1.0, abs=BRACKET_MV / 2)
    assert any("trials not resolved" in note for note in result.notes) == moved


@pytest.mark.parametrize("band_mv, words", [(49.0, None), (51.0, "not resolved at the end of the resolve trial"),
                                            (300.0, "not resolved at -200 mV")])
def test_latch_that_does_not_resolve_fails_the_row(tmp_path, band_mv, words):
    # The resolve trials sit 50 mV from the midpoint of the band's edges, and the range ends at 200 mV.
    result, _ = run_standin(tmp_path, band=band_mv / 1000, top=0.8, common_modes=(0.0,))
    assert result.offsets[0].failed == bool(words)
    if words:
        assert result.offset_mv == offset.FAILED
        assert any(words in note for note in result.notes)
    else:
        assert abs(result.offset_mv) == pytest.approx(band_mv, abs=BRACKET_MV / 2)


def test_larger_picks_by_magnitude_in_both_orders():
    def run_of(values):
        return offset.Run(CONDITION, [offset.Offset(0.05 * index, value, 0.0, 0.3) for index, value in enumerate(values)], 46)

    assert run_of([3.0, -5.0]).larger() == -5.0
    assert run_of([-5.0, 3.0]).larger() == -5.0
    assert run_of([offset.FAILED, 4.0]).larger() == offset.FAILED
    assert run_of([4.0, offset.FAILED]).larger() == offset.FAILED
    # a midpoint of 1 mV with 6 mV of hysteresis flips at -2 and +4 mV, and -1 mV at -4 and +2 mV
    assert offset.Offset(0.0, 1.0, 6.0, 0.3).flip() == pytest.approx(4.0)
    assert offset.Offset(0.0, -1.0, 6.0, 0.3).flip() == pytest.approx(-4.0)


# SIGNOFF DECK

def test_signoff_deck_instantiates_the_sense_amplifier(tmp_path):
    text = catalog.write("offset", tmp_path / "offset.sp", SKY130).read_text()
    assert re.search(rf"(?m)^Xdut inp inn clk outp outn vdd 0 {sa.NAME}$", text)
    assert "howl_q10p" not in text
    for word in (".lib", ".include", "alterparam", "setseed", ".meas", "MC_MM_SWITCH"):
        assert word not in text
    assert not re.search(r"(?m)^\s*reset\s*$", text)
    assert "Vdd vdd 0 {vdd}" in text
    assert catalog.FIGURES["offset"] == {name: len(offset.COMMON_MODES) for name in offset.NAMES} | {offset.ROW: 1}


def test_offset_is_not_a_bitcell_bench():
    with pytest.raises(BenchError, match="howl sa latch"):
        catalog.standalone("offset")


# PARSING

def _printed(tmp_path):
    return run_standin(tmp_path, 0.004)[1]


@pytest.mark.parametrize("change", [
    lambda text: text.replace("offset_mv =", "offset_mv :", 1),
    lambda text: text.replace("offset_cm_mv =", "offset_cm_mv :", 1),
    lambda text: re.sub(r"(?m)^offset_mv = \S+$", "offset_mv = 4.5", text),
    lambda text: re.sub(r"(?m)^offset_mv = \S+$", "offset_mv = 4.0.1", text, count=1),
    lambda text: re.sub(r"(?m)^resolve_ns = \S+$", "resolve_ns = nan", text, count=1),
    lambda text: text + "hysteresis_mv = 0\n",
    lambda text: re.sub(r"(?m)^offset trials.*$", "", text),
    lambda text: re.sub(r"(?m)^offset trials(\S*) \d+$", r"offset trials\1 many", text),
    lambda text: re.sub(r"(?m)^(offset trial bisect\S* \d+) vcm", r"\1 vcm?", text, count=1),
    lambda text: re.sub(r"(?m)^(offset trial bisect\S* .* previous 0 .* decision) 0 resolved 1$", r"\1 1 resolved 0",
                        text, count=1),
    lambda text: re.sub(r"(?m)^(offset unresolved\S* vcm 0 previous 1) 0 of", r"\1 1 of", text),
    lambda text: re.sub(r"(?m)^(offset unresolved\S* vcm 0 previous 1 0 of) (\d+)$", r"\1 9\2", text),
    lambda text: re.sub(r"(?m)^(offset unresolved\S* vcm 0 previous 0) 0 of", r"\1 none of", text),
    lambda text: re.sub(r"(?m)^offset unresolved\S* vcm 0\.05 previous 0 .*$", "", text),
    lambda text: text + re.search(r"(?m)^offset unresolved.*$", text).group(0) + "\n",
])
def test_missing_or_garbled_result_line_raises(tmp_path, change):
    text = _printed(tmp_path)
    assert offset.parse(text, [CONDITION])[0].offsets[0].offset_mv == pytest.approx(4.0, abs=BRACKET_MV / 2)
    with pytest.raises(BenchError):
        offset.parse(change(text), [CONDITION])


def test_trials_read_back(tmp_path):
    trials = offset.trials(_printed(tmp_path))
    assert len(trials) == offset.budget()
    assert [trial[1] for trial in trials] == list(range(len(trials)))
    assert {trial[3] for trial in trials if trial[0].startswith("seed")} == {1}


# MONTE CARLO

def test_spread_of_samples():
    def sample(value):
        return offset.Run(CONDITION, [offset.Offset(vcm, value, 0.0, 0.3) for vcm in offset.COMMON_MODES], 46,
                          offset_mv=value)

    values = [1.0, -3.0, 2.0, 4.0]
    spreads = offset.spreads({(seed, 1.8): sample(value) for seed, value in enumerate(values, 1)})
    assert len(spreads) == 3 and spreads[-1].vcm is None
    assert spreads[-1].values == tuple(values)
    assert spreads[0].mean == pytest.approx(1.0)
    assert spreads[0].sigma == pytest.approx(math.sqrt(26 / 3))
    assert spreads[0].high == pytest.approx(1.0 + 3 * math.sqrt(26 / 3))
    failed = offset.spreads({(1, 1.8): sample(1.0), (2, 1.8): sample(offset.FAILED)})
    assert failed[0].failed == 1 and failed[0].high > 1000
    with pytest.raises(BenchError, match="2 samples"):
        offset.spreads({(1, 1.8): sample(1.0)})


def test_mismatch_header_is_the_kit_mismatch_section():
    lines = offset.mismatch_header(SKY130, "tt", 7)
    assert lines[0] == ".param MC_MM_SWITCH=1"
    assert lines[-1] == ".option seed=7"
    assert any(line.endswith("continuous/models_fet.spice") for line in lines)
    assert all(Path(line.split()[1]).is_file() for line in lines if line.startswith(".include"))


def test_sg13g2_mismatch_header_is_the_corner_libraries_mismatch_sections():
    folder = SG13G2.path("libs.tech/ngspice/models")
    assert offset.mismatch_header(SG13G2, "tt", 7) == [
        f".lib {folder}/cornerMOSlv.lib mos_tt_mismatch", f".lib {folder}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {folder}/cornerRES.lib res_typ_mismatch", f".lib {folder}/cornerCAP.lib cap_typ_mismatch",
        f".lib {folder}/cornerHBT.lib hbt_typ_mismatch", f".lib {folder}/cornerDIO.lib dio_tt",
        f".include {folder}/sg13g2_bondpad.lib", ".option seed=7"]
    assert offset.mismatch_header(SG13G2, "ss", 2)[0].endswith("mos_ss_mismatch")


def test_mismatch_is_refused_where_it_is_not_written(tmp_path):
    with pytest.raises(BenchError, match="no section xx_mm"):
        offset.mismatch_header(SKY130, "xx", 1)
    with pytest.raises(BenchError, match="unknown corner 'xx'"):
        offset.mismatch_header(SG13G2, "xx", 1)
    with pytest.raises(kits.UnknownKit):
        offset.monte_carlo(tmp_path, kits.get("nokit"), 4, [1.2])


def test_sg13g2_pelgrom_coefficients_are_the_kits_delvto_mm(tmp_path):
    assert offset.pelgrom_coefficient(SG13G2) == pytest.approx(2.2)
    assert offset.pelgrom_coefficient(SG13G2, kind="n") == pytest.approx(3.9)
    for text in ("", ".param sg13g2_lv_pmos_delvto_mm = x\n", ".param sg13g2_lv_pmos_delvto_mm = -0.002\n",
                 ".param sg13g2_lv_pmos_delvto_mm = 0.002\n.param sg13g2_lv_pmos_delvto_mm = 0.002\n"):
        path = tmp_path / "mismatch.lib"
        path.write_text(text)
        with pytest.raises(BenchError):
            offset.pelgrom_coefficient(SG13G2, path)


def test_sense_command_refuses_bad_input(tmp_path, capsys, monkeypatch):
    assert cli.main(["sa", "latch", "--kit", "nokit"]) == 2
    monkeypatch.chdir(tmp_path)
    assert cli.main(["sa", "latch", "--extracted"]) == 1
    assert "build/extracted/howl_sa_latch.spice is missing" in capsys.readouterr().err


# SCHEMATIC CROSS-CHECK

def shifted_netlist(millivolts, kit=SKY130):
    """The latch with a DC source of millivolts in series with the gate of every MPI1 finger."""
    text = sa.netlist(kit)
    fingers = re.findall(r"(?m)^XMPI1_\d+ P INP T VDD ", text)
    assert len(fingers) == sa.load(kit)["input"].fingers
    text = re.sub(r"(?m)^(XMPI1_\d+ P) INP ", r"\1 INP_SHIFTED ", text)
    return text.replace(f".ends {sa.NAME}", f"Vshift INP_SHIFTED INP {millivolts / 1000:g}\n.ends {sa.NAME}")


def test_imposed_gate_shift_moves_the_offset(tmp_path, capsys):
    # The INP-side gate sits 20 mV above INP, so the latch flips 20 mV lower.
    shifted = tmp_path / "shifted"
    shifted.mkdir()
    (shifted / "latch.spice").write_text(shifted_netlist(20))

    def plain():
        assert cli.main(["sa", "latch", "--vdd", "1.8", "--out", str(tmp_path / "plain")]) == 0
        return offset.parse((tmp_path / "plain" / "offset_tt.log").read_text(), [CONDITION])[0]

    with ThreadPoolExecutor(2) as pool:
        base = pool.submit(plain)
        moved = pool.submit(offset.run, shifted, SKY130, "tt", [CONDITION], shifted / "latch.spice", (0.0,))
        base, moved = base.result(), moved.result()[0]
    printed = capsys.readouterr().out
    assert "vcm 0 V: offset_mv = " in printed
    assert (tmp_path / "plain" / "offset_tt_1p8v_27c.png").is_file()
    difference = moved.offsets[0].offset_mv - base.offsets[0].offset_mv
    assert difference == pytest.approx(-20.0, rel=0.1)
    assert base.trials <= 50


# HAND FIGURE

def test_pelgrom_hand_figure_from_the_sizing_and_the_kit():
    assert offset.pelgrom_coefficient(SKY130) == pytest.approx(5.856)
    assert offset.pelgrom_3sigma(SKY130) == pytest.approx(HAND_MV)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(offset.COEFFICIENT, "sw_mm_vth0_elsewhere"), "0 times"),
    (lambda text: re.sub(rf"({offset.COEFFICIENT} = )\S+", r"\g<1>5.856e-0x3", text), "not a number"),
    (lambda text: re.sub(rf"({offset.COEFFICIENT} = )\S+", r"\g<1>-5.856e-03", text), "not a positive"),
])
def test_missing_or_garbled_coefficient_fails(tmp_path, change, words):
    path = tmp_path / "models_global.spice"
    path.write_text(change(kits.get("sky130").path(offset.MODELS_GLOBAL).read_text()))
    with pytest.raises(BenchError, match=words):
        offset.pelgrom_3sigma(SKY130, path=path)
    with pytest.raises(BenchError):
        offset.pelgrom_coefficient(SKY130, tmp_path / "missing.spice")


@pytest.mark.parametrize("ratio, within", [(2.001, False), (1.999, True), (0.5005, True), (0.4995, False)])
def test_measured_3sigma_against_the_hand_figure(ratio, within):
    if within:
        assert offset.against_hand(ratio * HAND_MV, HAND_MV) == pytest.approx(ratio)
    else:
        with pytest.raises(BenchError, match="outside a factor of 2"):
            offset.against_hand(ratio * HAND_MV, HAND_MV)


@pytest.mark.parametrize("measured", [float("nan"), 0.0, -3.0, "12", None, True])
def test_garbled_measured_3sigma_fails(measured):
    with pytest.raises(BenchError, match="positive number"):
        offset.against_hand(measured, HAND_MV)


# SPREAD READER

@pytest.fixture
def hand_figures(monkeypatch):
    """The reader with the hand figures that the spread excerpts in tests/cases were written for, and
    no sensitivity runs: every-pair figures equal to the measured spread unless a test sets them."""
    every = {}
    monkeypatch.setattr(pelgrom, "pelgrom_3sigma", lambda kit: REPORT_HAND_MV)
    # The supply stands in for the gains, so that the every-pair figure can be looked up by supply.
    monkeypatch.setattr(pelgrom, "sensitivities", lambda netlist, folder, supplies, kit: {vdd: [vdd] for vdd in supplies})
    monkeypatch.setattr(pelgrom, "every_pair_3sigma", lambda gains, kit: every.get(gains[0], EVERY_MV[gains[0]]))
    return every


EVERY_MV = {1.4: 1.31 * REPORT_HAND_MV, 1.95: 1.90 * REPORT_HAND_MV}  # as measured in sa_values_pass.csv


@pytest.mark.parametrize("name, code, words", [
    ("pass", 0, "over the input pair figure: 1.9"),
    ("high", 1, "1.95 V, input pair: the measured 3 sigma"),
    ("high_first", 1, "1.4 V, input pair: the measured 3 sigma"),
    ("low", 1, "outside a factor of 2"),
    ("norow", 1, "holds no sa_offset figure"),
    ("garbled", 1, "is not a number"),
    ("single", 1, "has 1 values"),
])
def test_spread_reader(name, code, words, capsys, hand_figures):
    # The excerpts in tests/cases were written for a hand figure of 12.42 mV: 1.31 and 1.90 times
    # it pass, 2.01 times it fails at either supply, and 0.49 times it fails.
    assert pelgrom.main([str(CASES / f"sa_values_{name}.csv")]) == code
    captured = capsys.readouterr()
    assert words in (captured.out if code == 0 else captured.err)


@pytest.mark.parametrize("scale, code", [(1 / 1.41, 1), (1 / 1.39, 0), (1.39, 0), (1.41, 1)])
def test_every_pair_figure_holds_both_ways(scale, code, capsys, hand_figures):
    # The measured spread is 1.31 and 1.90 times 12.42 mV; the every-pair figure is set so that
    # the measured spread over it is scale at 1.95 V.
    hand_figures[1.95] = EVERY_MV[1.95] / scale
    assert pelgrom.main([str(CASES / "sa_values_pass.csv")]) == code
    if code:
        assert "1.95 V, every pair: the measured 3 sigma" in capsys.readouterr().err


def test_spread_reader_takes_half_of_each_supply():
    spreads = pelgrom.measured_3sigma((CASES / "sa_values_pass.csv").read_text())
    assert spreads == {1.4: pytest.approx(1.31 * REPORT_HAND_MV), 1.95: pytest.approx(1.90 * REPORT_HAND_MV)}


def test_spread_that_cannot_be_read_fails(tmp_path, capsys):
    assert pelgrom.main([str(tmp_path / "missing.csv")]) == 1
    (tmp_path / "empty.csv").write_text("")
    assert pelgrom.main([str(tmp_path / "empty.csv")]) == 1
    (tmp_path / "other.csv").write_text("name,value\nsa_offset,3\n")
    assert pelgrom.main([str(tmp_path / "other.csv")]) == 1
    assert "no row, where, value and unit" in capsys.readouterr().err


# EVERY PAIR

EXTRACTED = """.subckt howl_sa_latch INP INN CLK OUTP OUTN VDD VSS
X0 p y x VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X1 x y p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X2 y x q VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X3 p VDD p VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
.ends howl_sa_latch
"""


def test_shift_lands_on_one_side_of_a_pair_only():
    text = pelgrom.shifted(EXTRACTED, "y", frozenset({"x", "p"}), 10)
    assert text.count("shifted_gate") == 3  # two devices and the source
    assert "X2 y x q" in text and "X3 p VDD p" in text
    assert "Vshift shifted_gate y 0.01\n.ends" in text
    with pytest.raises(BenchError, match="no device with gate x between"):
        pelgrom.shifted(EXTRACTED, "x", frozenset({"x", "p"}), 10)


def test_every_pair_figure_by_hand():
    # Only the input pair counts with gains 1, 0, 0, 0, 0: the input pair's own figure.
    assert pelgrom.every_pair_3sigma([1, 0, 0, 0, 0], SKY130) == pytest.approx(HAND_MV)
    # The cross-coupled PMOS at gain 1 adds its own sigma in quadrature.
    cross = SIZES_SA["cross_p"]
    sigma = math.sqrt(2) * 5.856 / math.sqrt(cross.fingers * cross.size.w * cross.size.l)
    assert pelgrom.every_pair_3sigma([1, 1, 0, 0, 0], SKY130) == pytest.approx(math.sqrt(HAND_MV ** 2 + (3 * sigma) ** 2))
    with pytest.raises(BenchError):
        pelgrom.every_pair_3sigma([1, 0, 0, 0], SKY130)
    with pytest.raises(BenchError):
        pelgrom.every_pair_3sigma([1, float("nan"), 0, 0, 0], SKY130)


def test_gain_runs_use_the_finer_search(tmp_path, monkeypatch):
    # one device on one side of each pair, as the extraction names them
    devices = [f"X{index} {sorted(terminals)[0]} {gate} {sorted(terminals)[1]} VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"
               for index, (_, _, gate, terminals) in enumerate(pelgrom.PAIRS)]
    netlist = tmp_path / "latch.spice"
    netlist.write_text("\n".join([".subckt howl_sa_latch INP INN CLK OUTP OUTN VDD VSS", *devices, ".ends howl_sa_latch", ""]))
    seen = []

    def one_run(folder, kit, corner, conditions, netlist, common_modes, full_steps=offset.FULL_STEPS):
        seen.append(full_steps)
        figure = SimpleNamespace(failed=False, offset_mv=0.0)
        return [SimpleNamespace(offsets=[figure])]

    monkeypatch.setattr(offset, "run", one_run)
    gains = pelgrom.sensitivities(netlist, tmp_path / "gains", [1.4], SKY130)
    assert len(gains[1.4]) == len(pelgrom.PAIRS)
    assert seen and set(seen) == {pelgrom.GAIN_STEPS}


def test_imposed_gate_shift_moves_the_offset_on_sg13g2(tmp_path):
    # as on SKY130, on the SG13G2 schematic at tt, 1.2 V
    condition = runner.Condition(1.2, 27.0)
    folders = {name: tmp_path / name for name in ("plain", "shifted")}
    for name, folder in folders.items():
        folder.mkdir()
        (folder / "latch.spice").write_text(shifted_netlist(20 if name == "shifted" else 0, SG13G2))
    with ThreadPoolExecutor(2) as pool:
        runs = {name: pool.submit(offset.run, folder, SG13G2, "tt", [condition], folder / "latch.spice", (0.0,))
                for name, folder in folders.items()}
        base, moved = runs["plain"].result()[0], runs["shifted"].result()[0]
    difference = moved.offsets[0].offset_mv - base.offsets[0].offset_mv
    assert difference == pytest.approx(-20.0, rel=0.1)


def signoff_samples(path):
    """{seed: offset_mv} from the fixture; a garbled line fails."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        seed, value = line.split()
        found[int(seed)] = float(value)
    if not found:
        raise ValueError(f"{path} holds no sample")
    return found


def test_signoff_samples_fixture_reads(tmp_path):
    assert signoff_samples(ROOT / "tests" / "fixtures" / "sa_sg13g2_samples.txt") == {1: 13.2812, 2: 6.25, 3: 13.2812}
    for text in ("", "1 x\n", "1\n"):
        (tmp_path / "samples.txt").write_text(text)
        with pytest.raises(ValueError):
            signoff_samples(tmp_path / "samples.txt")


def test_sg13g2_samples_are_signoffs(tmp_path):
    # howl's mismatch samples on the extracted latch print signoff's figures sample by sample
    done = subprocess.run(["signoff", "extract", "signoff/sa_sg13g2.toml", "howl_sa_latch", "--out",
                           str(tmp_path / "extract")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = next((tmp_path / "extract").rglob("howl_sa_latch.spice"))
    expected = signoff_samples(ROOT / "tests" / "fixtures" / "sa_sg13g2_samples.txt")
    runs, _ = offset.monte_carlo(tmp_path / "mc", SG13G2, len(expected), [1.0], netlist=netlist, jobs=2)
    found = {seed: runs[seed, 1.0].offset_mv for seed in expected}
    assert found == pytest.approx(expected, abs=1e-3), found

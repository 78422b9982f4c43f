from pathlib import Path

import pytest

from howl import kits
from howl.benches import catalog, runner
from howl.benches.cell import decks as cell_decks, plots, runs as cell_runs
from howl.benches.runner import BenchError

SKY130 = kits.get("sky130")
SG13G2 = kits.get("ihp-sg13g2")
RESOLUTION_MV = 1800 / 2 ** cell_decks.WRITE_STEPS

# A behavioural stand-in whose node A is written only while WL is below a threshold. B follows the
# complement of A and C and D follow B and A, so the deck's four-node test sees a whole write.
STAND_IN = """* behavioural stand-in with known write thresholds
.subckt howl_q10p BL BLB WL VDD VSS VPB VNB
Ca a 0 10f
Cb b 0 10f
Cc c 0 10f
Cd d 0 10f
Ba 0 a I = v(wl) < (v(bl) > v(a) ? {rise} : {fall}) ? 1e-3*(v(bl) - v(a)) : 1e-4*((v(a) > 0.5*v(vdd) ? v(vdd) : 0) - v(a))
Bb 0 b I = 1e-4*(v(vdd) - v(a) - v(b))
Bc 0 c I = 1e-4*(v(b) - v(c))
Bd 0 d I = 1e-4*(v(a) - v(d))
.ends howl_q10p
"""


def stand_in_run(folder, fall, rise):
    """wtrip on the stand-in: fall is the threshold of the stored one, rise that of the stored zero."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stand_in.spice").write_text(STAND_IN.format(fall=fall, rise=rise))
    deck = folder / "wtrip.sp"
    deck.write_text(catalog.render("wtrip", SKY130, vdd=1.8, preamble=[".include stand_in.spice"]))
    output = runner.simulate(deck, folder)
    return runner.parse(output, catalog.FIGURES["wtrip"])["wtrip_mv"], output


# BISECTION

@pytest.mark.parametrize("fall, rise", [(0.3, 0.3), (0.001, 1.799), (1.799, 0.001)])
def test_bisection_finds_the_threshold(tmp_path, fall, rise):
    figures, output = stand_in_run(tmp_path, fall, rise)
    for figure, threshold in zip(figures, (fall, rise)):
        assert threshold * 1e3 - RESOLUTION_MV <= figure < threshold * 1e3
    trials = plots.trials(output)
    assert sorted(trials) == ["one", "zero"] and len(trials["one"]) == cell_decks.WRITE_STEPS + 2


@pytest.mark.parametrize("fall, rise", [(0.2, 0.4), (0.4, 0.2)])
def test_unequal_directions_in_both_orders(tmp_path, fall, rise):
    one, zero = stand_in_run(tmp_path, fall, rise)[0]
    assert one == pytest.approx(fall * 1e3, abs=RESOLUTION_MV)
    assert zero == pytest.approx(rise * 1e3, abs=RESOLUTION_MV)


def test_cell_that_never_flips_prints_zero(tmp_path):
    figures, output = stand_in_run(tmp_path, -0.1, 0.5)
    assert figures[0] == 0 and figures[1] == pytest.approx(500, abs=RESOLUTION_MV)
    assert "stored one is not written with WL at 0 V" in output


def test_write_with_wordline_inactive_voids_the_run(tmp_path):
    with pytest.raises(BenchError, match="written with WL inactive"):
        stand_in_run(tmp_path, 1.801, 0.5)


def test_missing_storage_node_voids_the_run(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stand_in.spice").write_text(STAND_IN.format(fall=0.3, rise=0.3).replace("Cd d 0 10f\n", "")
                                           .replace("Bd 0 d I = 1e-4*(v(a) - v(d))\n", ""))
    deck = folder / "wtrip.sp"
    deck.write_text(catalog.render("wtrip", SKY130, vdd=1.8, preamble=[".include stand_in.spice"]))
    with pytest.raises(BenchError):
        runner.parse(runner.simulate(deck, folder), catalog.FIGURES["wtrip"])


@pytest.mark.parametrize("line", ["wtrip trial one 3 level 0.9 written 2", "wtrip trial one x level 0.9 written 1",
                                  "wtrip trial one 3 level written 1", "wtrip trial one 3 level 0.9.1 written 1"])
def test_garbled_trial_line_fails(line):
    with pytest.raises(BenchError):
        plots.trials(f"wtrip trial one 0 level 0 written 1\n{line}\n")


def test_log_without_trials_fails():
    with pytest.raises(BenchError):
        plots.trials("wtrip_mv = 1.0\n")


# AGAINST A LONG TRANSIENT WRITE

HOLD_US = 5
TRANSIENT = """long write of howl_q10p
{preamble}
.param vdd=1.8
.options num_threads=1 gmin=1e-18
{instances}
.control
tran 1n {stop}u
let last = length(time) - 1
{checks}
.endc
.end
"""


def long_writes(folder, netlist, levels):
    """Write the stored one with WL held at each level for HOLD_US, and say which were written."""
    instances, checks = [], []
    for index, level in enumerate(levels):
        name = f"w{index}"
        instances += [f"V{name}_vdd {name}_vdd 0 {{vdd}}",
                      f"V{name}_wl {name}_wl 0 PULSE({{vdd}} {level:.6f} 1n 100p 100p {HOLD_US}u 1)",
                      f"V{name}_bl {name}_bl 0 0", f"V{name}_blb {name}_blb 0 {{vdd}}",
                      f"X{name} {name}_bl {name}_blb {name}_wl {name}_vdd 0 {name}_vdd 0 howl_q10p",
                      f".ic v(x{name}.a)={{vdd}} v(x{name}.d)={{vdd}} v(x{name}.b)=0 v(x{name}.c)=0"]
        checks += [f"let written = (v(x{name}.b)[last] gt 1.62) and (v(x{name}.c)[last] gt 1.62) and "
                   f"(v(x{name}.a)[last] lt 0.18) and (v(x{name}.d)[last] lt 0.18)",
                   f"echo \"long {index} written $&written\""]
    preamble = "\n".join(runner.standalone(SKY130, "tt", 27, netlist))
    deck = Path(folder) / "long.sp"
    deck.write_text(TRANSIENT.format(preamble=preamble, instances="\n".join(instances), stop=HOLD_US + 1,
                                     checks="\n".join(checks)))
    output = runner.simulate(deck, folder)
    return [f"long {index} written 1" in output for index in range(len(levels))]


def test_trip_against_long_transient_writes(tmp_path):
    netlist = cell_decks.cell_netlist(tmp_path, SKY130)
    trip_mv = cell_runs.run("wtrip", tmp_path, SKY130, ("tt",), 1.8, 27, netlist=netlist)["tt"]["wtrip_mv"][0]
    assert trip_mv > 100
    assert long_writes(tmp_path, netlist, [(trip_mv - 20) / 1e3, (trip_mv + 20) / 1e3]) == [True, False]


def test_transient_that_stops_early_ends_the_run(tmp_path):
    # A planted edit on a copy of the deck: the transient ends a third early, as one that ngspice
    # aborts on a time step too small does, while the deck still expects its full length.
    (tmp_path / "stand_in.spice").write_text(STAND_IN.format(fall=0.3, rise=0.3))
    length = cell_decks.WRITE_HOLD_NS + cell_decks.WRITE_SETTLE_NS + 2
    deck = catalog.render("wtrip", SKY130, vdd=1.8, preamble=[".include stand_in.spice"])
    assert f"tran 1n {length}n" in deck
    (tmp_path / "wtrip.sp").write_text(deck.replace(f"tran 1n {length}n", f"tran 1n {length * 2 // 3}n"))
    with pytest.raises(BenchError, match="stopped at"):
        runner.simulate(tmp_path / "wtrip.sp", tmp_path)


def test_deck_integrates_with_gear():
    # The trapezoidal rule stalled near the trip point on an extracted SG13G2 cell (doc/q10p_sg13g2.md).
    assert "method=gear" in catalog.render("wtrip", SG13G2)

import subprocess
from pathlib import Path

import numpy as np
import pytest

from howl import kits
from howl.benches import catalog, runner
from howl.benches.array import decks as array_decks, read, runs as array_runs
from howl.benches.runner import BenchError

from extracted import net_capacitance

SKY130 = kits.get("sky130")
ROOT = Path(__file__).parent.parent
STANDIN = ROOT / "tests" / "cases" / "read_standin.spice"
VDD = 1.8
WL_MID, STOP = array_decks.read_window()
LINES = ("bl0", "blb0", "bl15", "blb15")


def extract(config, cell, folder):
    done = subprocess.run(["signoff", "extract", config, cell, "--out", str(folder)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return next(Path(folder).rglob(f"{cell}.spice"))


LUMPED = """lumped read of one cell
{models}
.include {cell}
.param vdd={vdd}
.options num_threads=1 gmin=1e-18
Vvdd vdd 0 {{vdd}}
Vwl wl 0 PWL(0 {{vdd}} {wl_start}n {{vdd}} {wl_end}n 0)
Vpch pch 0 PWL(0 {{vdd}} {pch_start}n {{vdd}} {pch_end}n 0)
XPbl bl pch 0 0 sky130_fd_pr__nfet_01v8 W={pch_w} L={pch_l}
XPblb blb pch 0 0 sky130_fd_pr__nfet_01v8 W={pch_w} L={pch_l}
Cbl bl 0 {cbl}
Cblb blb 0 {cblb}
Xcell bl blb wl vdd 0 vdd 0 howl_q10p
.ic v(xcell.a)={{vdd}} v(xcell.d)={{vdd}} v(xcell.b)=0 v(xcell.c)=0
.control
tran {step}p {stop}n 0 {max_step}p
let gap = v(bl) - v(blb)
let hit = (gap ge 0.05) and (time ge {wl_mid}e-9)
let first = vecmin(time + (1 - hit))
let split_ns = (first - {wl_mid}e-9)*1e9
print split_ns
.endc
.end
"""


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    return (extract("signoff/array_sky130.toml", "howl_q10p_16x16", folder / "array"),
            extract("signoff/q10p_sky130.toml", "howl_q10p", folder / "cell"))


def test_array_read_against_a_lumped_bitline(extracted, tmp_path):
    array, cell = extracted
    read = array_decks.READ
    wl_end = read["wl_start"] + read["wl_edge_ps"] / 1000

    # the bench on the extracted array, column 0 of row 0 storing 1
    figures, _ = array_runs.array_bench("read", tmp_path, SKY130, VDD, runner.standalone(SKY130, "tt", 27),
                                     array.read_text(), "howl_q10p_16x16")
    split_array = figures["split_ns"][0]

    # one extracted cell on a bitline of lumped capacitance: wiring and the other fifteen cells' junctions
    # wiring and the junctions of the other fifteen cells; the read cell is in the lumped deck
    cbl, cblb = (net_capacitance(array, net, gates=False, skip="xr0c0_") for net in ("BL0", "BLB0"))
    assert 5e-15 < cbl < 200e-15 and 5e-15 < cblb < 200e-15, (cbl, cblb)
    lumped = tmp_path / "lumped.sp"
    lumped.write_text(LUMPED.format(models=kits.get("sky130").models("tt"), cell=cell, vdd=VDD,
                                    wl_start=read["wl_start"], wl_end=wl_end, wl_mid=WL_MID,
                                    pch_start=read["pch_start"], pch_end=read["pch_start"] + read["pch_edge_ps"] / 1000,
                                    pch_w=read["pch_w"], pch_l=read["pch_l"], cbl=cbl, cblb=cblb,
                                    step=read["step_ps"], stop=read["stop_ns"], max_step=read["max_step_ps"]))
    split_lumped = runner.parse(runner.simulate(lumped, tmp_path), {"split_ns": 1})["split_ns"][0]
    print(f"C_BL {cbl * 1e15:.1f} fF, C_BLB {cblb * 1e15:.1f} fF, array {split_array:.3f} ns, lumped {split_lumped:.3f} ns")
    assert 0 < split_array < 2 and 0 < split_lumped < 2
    assert 0.5 <= split_array / split_lumped <= 2, (split_array, split_lumped)


# SIGNED SPLIT ON THE STAND-IN ARRAY

def run_standin(folder, **lines):
    """The read deck on the stand-in array; each line read is (V at the start, V/ns after the WL's 50% point)."""
    levels = {line: lines.get(line, (0.0, 0.0)) for line in LINES}
    values = " ".join(f"standin_{line}={start:g} standin_{line}_rate={rate:g}" for line, (start, rate) in levels.items())
    preamble = [*runner.standalone(SKY130, "tt", 27), f".include {STANDIN}", f".param standin_mid={WL_MID}e-9 {values}"]
    deck = Path(folder) / "read.sp"
    deck.write_text(catalog.render("read", SKY130, vdd=VDD, preamble=preamble, kept=set()))
    runner.simulate(deck, folder)
    return read.columns(folder, read.reads(16, 16), WL_MID, STOP)


def test_reads_are_one_and_zero():
    assert read.reads(16, 16) == [(0, 1), (15, 0)]


def test_blb_rising_for_a_stored_one_fails(tmp_path):
    with pytest.raises(BenchError, match="column 0 stores 1: BLB rises 50 mV above BL"):
        run_standin(tmp_path, blb0=(0.0, 1.0), blb15=(0.0, 1.0))


def test_split_just_past_the_threshold_is_interpolated(tmp_path):
    # 0.4321 V/ns from the WL's 50% point reaches 50 mV at 115.71 ps, between the 10 ps steps
    rate = 0.4321
    splits = run_standin(tmp_path, bl0=(0.0, rate), blb15=(0.0, rate))
    for each in splits:
        assert each.reached
        assert each.split_ns == pytest.approx(0.05 / rate, abs=2e-4)


def test_unequal_columns_in_both_orders_give_the_slower(tmp_path):
    fast, slow = 1.0, 0.25
    for column0, column15, expected in ((fast, slow, 15), (slow, fast, 0)):
        splits = run_standin(tmp_path, bl0=(0.0, column0), blb15=(0.0, column15))
        assert read.slower(splits).column == expected
        assert read.slower(splits).split_ns == pytest.approx(0.05 / slow, abs=2e-4)


def test_pair_split_at_the_edge_fails(tmp_path):
    with pytest.raises(BenchError, match="already 51.0 mV at the WL's 50% point"):
        run_standin(tmp_path, bl0=(0.051, 0.0), blb15=(0.0, 1.0))


# SIGNED SPLIT ON VECTORS

TIME = np.linspace(0, STOP * 1e-9, 266)


def ramp(start, rate_v_ns):
    return start + rate_v_ns * 1e9 * np.maximum(TIME - WL_MID * 1e-9, 0)


@pytest.mark.parametrize("before_mv, fails", [(49.0, False), (51.0, True), (-49.0, False), (-51.0, True)])
def test_split_at_the_edge_just_under_and_past_the_threshold(before_mv, fails):
    bl, blb = ramp(max(before_mv, 0) / 1000, 1.0), ramp(max(-before_mv, 0) / 1000, 0.0)
    if fails:
        with pytest.raises(BenchError, match="at the WL's 50% point"):
            read.split(TIME, bl, blb, 1, WL_MID, STOP)
    else:
        read.split(TIME, bl, blb, 1, WL_MID, STOP)


@pytest.mark.parametrize("stored, rising", [(1, "blb"), (0, "bl")])
def test_opposite_split_fails_for_either_value(stored, rising):
    lines = {"bl": ramp(0, 0.0), "blb": ramp(0, 0.0)}
    lines[rising] = ramp(0, 0.5)
    with pytest.raises(BenchError, match="against the stored value"):
        read.split(TIME, lines["bl"], lines["blb"], stored, WL_MID, STOP)


def test_opposite_split_just_under_the_threshold_passes():
    bl, blb = ramp(0, 1.0), ramp(0, 0.0) + np.minimum(ramp(0, 1.0), 0.049)
    each = read.split(TIME, bl, blb, 1, WL_MID, STOP)
    assert each.reached and each.split_ns > 0.05


@pytest.mark.parametrize("end_mv, reached", [(49.0, False), (51.0, True)])
def test_split_just_under_and_past_the_threshold_at_the_end(end_mv, reached):
    rate = end_mv / 1000 / (STOP - WL_MID)
    each = read.split(TIME, ramp(0, 0.0), ramp(0, rate), 0, WL_MID, STOP)
    assert each.reached == reached
    assert each.split_ns == pytest.approx((STOP - WL_MID) * (50 / end_mv if reached else 1), abs=1e-3)


def test_pair_that_never_splits_prints_the_whole_window():
    each = read.split(TIME, ramp(0, 0.0), ramp(0, 0.0), 1, WL_MID, STOP)
    assert not each.reached and each.split_ns == pytest.approx(STOP - WL_MID)
    assert "no 50 mV split within the run" in read.notes([each])[0]


def test_run_that_stops_early_fails():
    with pytest.raises(BenchError, match="the run covers"):
        read.split(TIME[:200], ramp(0, 1.0)[:200], ramp(0, 0.0)[:200], 1, WL_MID, STOP)


@pytest.mark.parametrize("text", [None, "", "0 0 0\n1e-9 0 1e-9\n", "0 0 0 x\n1e-9 0 1e-9 0\n"])
def test_missing_or_garbled_vectors_fail(tmp_path, text):
    if text is not None:
        (tmp_path / "read_column0.dat").write_text(text)
    with pytest.raises(BenchError):
        read.columns(tmp_path, [(0, 1)], WL_MID, STOP)


def test_slower_of_nothing_fails():
    with pytest.raises(BenchError):
        read.slower([])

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
Vpch pch 0 PWL({pch_wave})
{precharge}
Cbl bl 0 {cbl}
Cblb blb 0 {cblb}
Cpair bl blb {cpair}
Xcell bl blb wl vdd 0 vdd 0 howl_q10p
.ic v(xcell.a)={{vdd}} v(xcell.d)={{vdd}} v(xcell.b)=0 v(xcell.c)=0{blb_start}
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
# A cell in hold with its BL ramped from 0 to 100 mV in 1 ns: the charge taken gives the
# capacitance that the cell's access device and wiring add to its bitline over the read's swing.
PORT = """bitline load of one cell in hold
{models}
.include {cell}
.param vdd={vdd}
.options num_threads=1 gmin=1e-18
Vvdd vdd 0 {{vdd}}
Vblb blb 0 0
Vbl bl 0 PWL(0 0 0.1n 0 1.1n 0.1)
Xcell bl blb vdd vdd 0 vdd 0 howl_q10p
.ic v(xcell.a)={{vdd}} v(xcell.d)={{vdd}} v(xcell.b)=0 v(xcell.c)=0
.control
tran 1p 1.1n
meas tran charge integ i(vbl) from=0.1n to=1.1n
let cell_ff = abs(charge)/0.1*1e15
print cell_ff
.endc
.end
"""


def wiring(extracted, net):
    """Extracted capacitors on a net, as {other net: F}."""
    found = {}
    for line in Path(extracted).read_text().splitlines():
        words = line.split()
        if line.startswith("C") and net in words[1:3]:
            other = words[2] if words[1] == net else words[1]
            found[other] = found.get(other, 0.0) + float(words[3])
    return found


def port_load(kit, vdd, cell, folder):
    """The load of one extracted cell in hold on BL (F), from the charging time of a 1 uA source."""
    folder.mkdir()
    runner.spiceinit(folder, kit)
    deck = folder / "port.sp"
    deck.write_text(PORT.format(models=kit.models("tt"), cell=cell, vdd=vdd))
    return runner.parse(runner.simulate(deck, folder), {"cell_ff": 1})["cell_ff"][0] * 1e-15


KITS = {"sky130": ("signoff/array_sky130.toml", "signoff/q10p_sky130.toml", 1.8),
        "ihp-sg13g2": ("signoff/array_sg13g2.toml", "signoff/q10p_sg13g2.toml", 1.2)}


@pytest.fixture(scope="module", params=sorted(KITS))
def extracted(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    array_config, cell_config, vdd = KITS[request.param]
    return (kits.get(request.param), vdd, extract(array_config, "howl_q10p_16x16", folder / "array"),
            extract(cell_config, "howl_q10p", folder / "cell"))


def lumped_precharge(kit, timing):
    """The lumped deck's precharge devices and gate waveform, as the read bench draws them."""
    scheme = array_decks.precharge(kit.name)
    size = f"W={scheme['pch_w']}{kit.size_unit} L={scheme['pch_l']}{kit.size_unit}"
    lines = []
    for side in ("bl", "blb"):
        if scheme["stack"] == 2:
            lines += [f"XP{side}a {side} pch {side}_pch 0 {kit.nmos.model} {size}",
                      f"XP{side}b {side}_pch pch 0 0 {kit.nmos.model} {size}"]
        else:
            lines.append(f"XP{side} {side} pch 0 0 {kit.nmos.model} {size}")
    edge = timing["pch_edge_ps"] / 1000
    fall = f"{timing['pch_start']}n {{vdd}} {timing['pch_start'] + edge}n 0"
    if scheme["floating"]:
        wave = f"0 0 {timing['pch_on']}n 0 {timing['pch_on'] + edge}n {{vdd}} {fall}"
    else:
        wave = f"0 {{vdd}} {fall}"
    return "\n".join(lines), wave, scheme["floating"]


def test_array_read_against_a_lumped_bitline(extracted, tmp_path):
    kit, vdd, array, cell = extracted
    timing = array_decks.read_timing(kit.name)
    wl_mid, stop = array_decks.read_window(kit.name)
    wl_end = timing["wl_start"] + timing["wl_edge_ps"] / 1000

    # the bench on the extracted array, column 0 of row 0 storing 1
    runner.spiceinit(tmp_path, kit)
    figures, _ = array_runs.array_bench("read", tmp_path, kit, vdd, runner.standalone(kit, "tt", 27),
                                        array.read_text(), "howl_q10p_16x16")
    split_array = figures["split_ns"][0]

    # one extracted cell on lumped bitlines: the array's wiring on each, the capacitance between the
    # pair as one capacitor, and the other fifteen cells of the column as fifteen times one cell's
    # device load in hold, measured on the schematic (its drawn junctions, no wiring)
    schematic = ROOT / kit.build / "howl_q10p.spice"
    load = port_load(kit, vdd, schematic, tmp_path / "port")
    bl, blb = wiring(array, "BL0"), wiring(array, "BLB0")
    cpair = bl.get("BLB0", 0.0)
    cbl = sum(bl.values()) - cpair + 15 * load
    cblb = sum(blb.values()) - cpair + 15 * load
    assert 0.1e-15 < load < 5e-15 and 5e-15 < cbl < 200e-15 and 5e-15 < cblb < 200e-15, (load, cbl, cblb)
    if kit.name == "sky130":
        # the measured load against the hand sum of the access device's zero-bias junction
        hand = net_capacitance(schematic, "BL", gates=False)
        assert 0.5 <= load / hand <= 2, (load, hand)
    precharge, wave, floating = lumped_precharge(kit, timing)
    lumped = tmp_path / "lumped.sp"
    lumped.write_text(LUMPED.format(models=kit.models("tt"), cell=cell, vdd=vdd, wl_start=timing["wl_start"],
                                    wl_end=wl_end, wl_mid=wl_mid, pch_wave=wave, precharge=precharge, cbl=cbl,
                                    cblb=cblb, cpair=cpair, blb_start=" v(blb)={vdd}" if floating else "",
                                    step=timing["step_ps"], stop=stop, max_step=timing["max_step_ps"]))
    split_lumped = runner.parse(runner.simulate(lumped, tmp_path), {"split_ns": 1})["split_ns"][0]
    print(f"{kit.name}: cell {load * 1e15:.2f} fF, C_BL {cbl * 1e15:.1f} fF, C_BLB {cblb * 1e15:.1f} fF, "
          f"pair {cpair * 1e15:.1f} fF, array {split_array:.3f} ns, lumped {split_lumped:.3f} ns")
    assert 0 < split_array < 2 and 0 < split_lumped < 2
    assert 0.75 <= split_array / split_lumped <= 1.33, (split_array, split_lumped)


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

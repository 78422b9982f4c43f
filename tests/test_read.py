import subprocess
from pathlib import Path

import pytest

from howl import benches
from howl.benches import command

from extracted import net_capacitance

ROOT = Path(__file__).parent.parent
VDD = 1.8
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
let gap = abs(v(bl) - v(blb))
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
    read = benches.READ
    wl_end = read["wl_start"] + read["wl_edge_ps"] / 1000
    wl_mid = (read["wl_start"] + wl_end) / 2

    # the bench on the extracted array, column 0 of row 0 storing 1
    figures, _ = command.array_bench("read", tmp_path, "sky130", VDD, benches.standalone("sky130", "tt", 27),
                                     array.read_text(), "howl_q10p_16x16")
    split_array = figures["split_ns"][0]

    # one extracted cell on a bitline of lumped capacitance: wiring and the other fifteen cells' junctions
    # wiring and the junctions of the other fifteen cells; the read cell is in the lumped deck
    cbl, cblb = (net_capacitance(array, net, gates=False, skip="xr0c0_") for net in ("BL0", "BLB0"))
    assert 5e-15 < cbl < 200e-15 and 5e-15 < cblb < 200e-15, (cbl, cblb)
    lumped = tmp_path / "lumped.sp"
    lumped.write_text(LUMPED.format(models=benches.kits.get("sky130").models("tt"), cell=cell, vdd=VDD,
                                    wl_start=read["wl_start"], wl_end=wl_end, wl_mid=wl_mid,
                                    pch_start=read["pch_start"], pch_end=read["pch_start"] + read["pch_edge_ps"] / 1000,
                                    pch_w=read["pch_w"], pch_l=read["pch_l"], cbl=cbl, cblb=cblb,
                                    step=read["step_ps"], stop=read["stop_ns"], max_step=read["max_step_ps"]))
    split_lumped = benches.parse(benches.simulate(lumped, tmp_path), {"split_ns": 1})["split_ns"][0]
    print(f"C_BL {cbl * 1e15:.1f} fF, C_BLB {cblb * 1e15:.1f} fF, array {split_array:.3f} ns, lumped {split_lumped:.3f} ns")
    assert 0 < split_array < 2 and 0 < split_lumped < 2
    assert 0.5 <= split_array / split_lumped <= 2, (split_array, split_lumped)

import pytest

from howl.benches.array import trim
from howl.benches.runner import BenchError

ARRAY = """* a 2 x 2 array, flat
.subckt arr BL0 BL1 BLB0 BLB1 WL0 WL1 VDD VSS
X0 BL0 WL0 xr0c0_a VDD pfet w=1 l=0.2
X1 BL1 WL0 xr0c1_a VDD pfet w=1 l=0.2
X2 BL0 WL1 xr1c0_a VDD pfet w=1 l=0.2
X3 BL1 WL1 xr1c1_a VDD pfet w=1 l=0.2
X4 xr1c1_b xr1c1_a VSS VSS nfet w=1 l=0.2
C0 BL0 BL1 1f
C1 xr1c1_a xr1c0_a 2f
C2 WL0 VDD 3f
C3 xr1c1_a xr1c1_b 4f
.ends arr
"""


def test_kept_cells_and_redirected_loads():
    text, devices, capacitors = trim.trim(ARRAY, "arr", {(0, 0), (0, 1), (1, 0)}, {0, 1})
    lines = text.splitlines()
    assert [line.split()[0] for line in lines if line.startswith("X")] == ["X0", "X1", "X2"]
    # the load of a kept net on a dropped one goes to ground; one between dropped nets goes
    assert "C1 0 xr1c0_a 2f" in lines and "C2 WL0 VDD 3f" in lines
    assert not any(line.startswith("C3") for line in lines)
    assert (devices, capacitors) == (3, 3)
    assert lines[0].startswith(".subckt arr") and lines[-1].startswith(".ends")


def test_other_subcircuits_stay():
    text, _, _ = trim.trim(".subckt cell a b\nR1 a b 1k\n.ends cell\n" + ARRAY, "arr", {(0, 0)}, {0, 1})
    assert text.startswith(".subckt cell a b\nR1 a b 1k\n.ends cell\n.subckt arr")


def test_dropped_bitline_drops_its_devices():
    text, devices, _ = trim.trim(ARRAY, "arr", {(0, 0), (0, 1), (1, 0), (1, 1)}, {0})
    assert devices == 3 and "C0 BL0 0 1f" in text  # X0, X2 on BL0 and X4, on no bitline


@pytest.mark.parametrize("text", [ARRAY.replace("xr1c1_b xr1c1_a", "n17 xr1c1_a"), ARRAY.replace(".ends arr\n", ""),
                                  ARRAY.replace("subckt arr", "subckt other"), ARRAY.replace("C0 BL0", "R0 BL0")])
def test_garbled_netlist_fails(text):
    with pytest.raises(BenchError):
        trim.trim(text, "arr", {(0, 0), (0, 1), (1, 0), (1, 1)}, {0, 1})


def test_nothing_kept_fails():
    with pytest.raises(BenchError):
        trim.trim(ARRAY, "arr", set(), set())

import numpy as np
import pytest

from howl.benches import measure
from howl.benches.runner import BenchError

VDD = 1.0


def inverter(x, threshold, gain=200.0):
    """A falling transfer curve from VDD to 0 around threshold."""
    return VDD / (1 + np.exp(np.clip(gain * (np.asarray(x) - threshold), -50, 50)))


def ideal_lobes(first_threshold, second_threshold):
    # step inverters: the lobes are min(t1, 1 - t2) and min(1 - t1, t2)
    return min(first_threshold, VDD - second_threshold), min(VDD - first_threshold, second_threshold)


# NOISE LIMIT

def test_noise_limit_is_last_held_point():
    magnitude = np.arange(0, 0.5, 0.001)
    held = magnitude <= 0.2505
    limit = measure.noise_limit(magnitude, held)
    assert limit.volts == pytest.approx(0.250) and limit.lost


def test_noise_limit_just_past_the_first_point():
    limit = measure.noise_limit([0.0, 0.001, 0.002], [True, False, False])
    assert limit.volts == 0.0 and limit.lost


def test_noise_limit_takes_the_first_loss():
    # a state that comes back after it was lost still counts as lost at the first point
    limit = measure.noise_limit([0.0, 0.001, 0.002, 0.003], [True, True, False, True])
    assert limit.volts == pytest.approx(0.001)


def test_noise_limit_never_lost_says_so():
    limit = measure.noise_limit([0.0, 0.001, 0.002], [True, True, True])
    assert limit.volts == pytest.approx(0.002) and not limit.lost


def test_noise_limit_of_a_state_lost_without_noise_is_zero():
    limit = measure.noise_limit([0.0, 0.001, 0.002], [False, False, True])
    assert limit.volts == 0.0 and limit.lost


@pytest.mark.parametrize("magnitude, held", [
    ([0.001, 0.002], [True, True]),
    ([0.0, 0.002, 0.001], [True, True, True]),
    ([0.0], [True]),
    ([0.0, 0.001, 0.002], [True, True]),
])
def test_noise_limit_refuses(magnitude, held):
    with pytest.raises(BenchError):
        measure.noise_limit(magnitude, held)


# BUTTERFLY SQUARES

@pytest.mark.parametrize("first, second", [(0.5, 0.5), (0.4, 0.5), (0.5, 0.4), (0.3, 0.65)])
def test_squares_of_steep_inverters(first, second):
    sweep = np.linspace(0, VDD, 4001)
    lobes = measure.squares(sweep, inverter(sweep, first, 2000), inverter(sweep, second, 2000))
    expected = ideal_lobes(first, second)
    assert lobes.first == pytest.approx(expected[0], abs=0.01)
    assert lobes.second == pytest.approx(expected[1], abs=0.01)
    assert lobes.smaller == pytest.approx(min(expected), abs=0.01)


def test_unequal_lobes_in_both_orders():
    sweep = np.linspace(0, VDD, 2001)
    one = measure.squares(sweep, inverter(sweep, 0.4), inverter(sweep, 0.5))
    other = measure.squares(sweep, inverter(sweep, 0.5), inverter(sweep, 0.4))
    assert one.first < one.second and other.first > other.second
    assert one.smaller == pytest.approx(other.smaller, abs=1e-3)


def test_square_of_a_linear_butterfly():
    # y = 1.6 - 2x clipped to the rails, and its mirror. On the line y = x + c the side is c/3 up to
    # c = 0.7, where curve one reaches the rail, and (1.4 - c)/3 beyond, so the square is 0.7/3.
    sweep = np.linspace(0, VDD, 1001)
    curve = np.clip(1.6 - 2.0 * sweep, 0, VDD)
    lobes = measure.squares(sweep, curve, curve)
    assert lobes.first == pytest.approx(0.7 / 3, abs=1e-3)
    assert lobes.second == pytest.approx(0.7 / 3, abs=1e-3)


def test_monostable_butterfly_has_a_negative_lobe():
    sweep = np.linspace(0, VDD, 2001)
    lobes = measure.squares(sweep, inverter(sweep, 0.9), inverter(sweep, 0.9))
    assert lobes.smaller < 0.15
    crossed = measure.squares(sweep, 0.2 + 0.0 * sweep, inverter(sweep, 0.5))
    assert crossed.smaller <= 0


@pytest.mark.parametrize("sweep, first, second", [
    (np.linspace(0, 1, 10), np.linspace(1, 0, 10), np.linspace(1, 0, 9)),
    (np.linspace(1, 0, 10), np.linspace(1, 0, 10), np.linspace(1, 0, 10)),
    (np.linspace(0, 1, 10), np.linspace(0, 1, 10) * 2, np.linspace(1, 0, 10)),
    (np.linspace(0, 1, 2), np.linspace(1, 0, 2), np.linspace(1, 0, 2)),
])
def test_squares_refuse(sweep, first, second):
    with pytest.raises(BenchError):
        measure.squares(sweep, first, second)


@pytest.mark.parametrize("shift, passes", [(0.0009, True), (0.0011, False)])
def test_same_sweep_limit(shift, passes):
    up = np.linspace(1, 0, 11)
    down = up.copy()
    down[5] += shift
    if passes:
        assert measure.same_sweep(up, down) == pytest.approx(shift)
    else:
        with pytest.raises(BenchError, match="up and down"):
            measure.same_sweep(up, down)


# N-CURVE

def test_ncurve_points():
    voltage = np.linspace(0, 1, 1001)
    # zeros at 0.1, 0.5 and 0.9, positive lobe peak first, negative lobe after
    current = (voltage - 0.1) * (voltage - 0.5) * (voltage - 0.9) * -1e-3
    curve = measure.ncurve(voltage, current)
    assert curve.trips
    assert curve.crossings == pytest.approx((0.1, 0.5, 0.9), abs=1e-5)
    assert curve.svnm == pytest.approx(0.4, abs=1e-5)
    assert curve.wtv == pytest.approx(0.4, abs=1e-5)
    middle = np.linspace(0.1, 0.5, 10001)
    assert curve.sinm == pytest.approx(np.max(np.abs((middle - 0.1) * (middle - 0.5) * (middle - 0.9))) * 1e-3,
                                       rel=1e-3)


def test_ncurve_falling_sweep_and_unequal_lobes():
    voltage = np.linspace(1, 0, 1001)
    current = np.where(voltage > 0.6, (voltage - 0.8) * 1e-5, (0.6 - voltage) * (voltage - 0.3) * 4e-4)
    curve = measure.ncurve(voltage, current)
    assert curve.crossings == pytest.approx((0.8, 0.6, 0.3), abs=1e-3)
    assert curve.svnm == pytest.approx(0.2, abs=1e-3) and curve.wtv == pytest.approx(0.3, abs=1e-3)
    assert curve.sinm == pytest.approx(2e-6, rel=0.02) and curve.wti == pytest.approx(9e-6, rel=0.02)


def test_ncurve_with_one_crossing_does_not_trip():
    voltage = np.linspace(0, 1, 101)
    curve = measure.ncurve(voltage, voltage - 0.7)
    assert not curve.trips and len(curve.crossings) == 1
    assert (curve.svnm, curve.sinm, curve.wtv, curve.wti) == (-1.0, -1.0, -1.0, -1.0)


@pytest.mark.parametrize("voltage, current", [
    (np.linspace(0, 1, 5), np.zeros(4)),
    (np.array([0, 0.5, 0.4, 1.0]), np.array([0.0, 1.0, -1.0, 1.0])),
    (np.linspace(0, 1, 2), np.zeros(2)),
])
def test_ncurve_refuses(voltage, current):
    with pytest.raises(BenchError):
        measure.ncurve(voltage, current)


# DATA FILES

def test_table_reads_wrdata(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text(" 0.0 1.0 0.0 2.0\n 0.1 1.5 0.1 2.5\n")
    scale, columns = measure.table(path, ["a", "b"])
    assert list(scale) == [0.0, 0.1] and list(columns["a"]) == [1.0, 1.5] and list(columns["b"]) == [2.0, 2.5]


@pytest.mark.parametrize("text", [
    " 0.0 1.0 0.0 2.0\n 0.1 1.5 0.1\n",
    " 0.0 1.0 0.0 2.0\n 0.1 1.5 0.2 2.5\n",
    " 0.0 1.0 0.0 2.0\n 0.1 1,5 0.1 2.5\n",
    " 0.0 1.0 0.0 2.0\n 0.1 nan 0.1 2.5\n",
    " 0.0 1.0 0.0 2.0\n",
    "",
])
def test_table_refuses_garbled_data(tmp_path, text):
    path = tmp_path / "data.dat"
    path.write_text(text)
    with pytest.raises(BenchError):
        measure.table(path, ["a", "b"])


def test_table_refuses_missing_file(tmp_path):
    with pytest.raises(BenchError):
        measure.table(tmp_path / "absent.dat", ["a"])


def test_ncurve_ignores_leakage_flicker():
    voltage = np.linspace(1, 0, 1001)
    current = np.where(voltage > 0.7, (voltage - 0.8) * 1e-5, -1e-6)
    current[voltage < 0.1] = np.resize([1e-17, -1e-17], int(np.sum(voltage < 0.1)))
    curve = measure.ncurve(voltage, current)
    assert curve.crossings == pytest.approx((0.8, 0.1), abs=2e-3)
    assert not curve.trips


@pytest.mark.parametrize("peak, trips", [(2e-9, True), (0.5e-9, False)])
def test_ncurve_floor_limit(peak, trips):
    # a small negative lobe between 0.5 and 0.75 V, peaking just above or just under the floor
    # (1e-6 of the largest current, 1 mA)
    voltage = np.linspace(0, 1, 1001)
    current = np.where(voltage <= 0.5, 1e-3 * np.sin(2 * np.pi * voltage),
                       -peak * np.sin(np.pi * (voltage - 0.5) / 0.25))
    current[voltage > 0.75] = (voltage[voltage > 0.75] - 0.75) * 1e-3
    curve = measure.ncurve(voltage, current)
    assert curve.trips is trips


def test_ncurve_without_current_fails():
    with pytest.raises(BenchError):
        measure.ncurve(np.linspace(0, 1, 5), np.zeros(5))


def test_ncurve_hopping_between_solutions_is_not_a_trip():
    voltage = np.linspace(1, 0, 101)
    current = np.where(voltage > 0.8, (voltage - 0.9) * 1e-5, -1e-6)
    current[[50, 60, 70]] = 5e-6
    curve = measure.ncurve(voltage, current)
    assert len(curve.crossings) >= 3 and curve.jumps > 1 and not curve.trips
    assert curve.svnm == -1.0


def test_ncurve_one_jump_is_a_trip():
    voltage = np.linspace(0, 1, 101)
    current = np.where(voltage < 0.6, voltage * 1e-5, (voltage - 0.8) * 1e-5)
    curve = measure.ncurve(voltage, current)
    assert curve.jumps == 1 and curve.trips
    assert curve.crossings == pytest.approx((0.0, 0.6, 0.8), abs=0.006)

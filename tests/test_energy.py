import numpy as np
import pytest

from measure import MeasureError
from measure.energy import energy_per_pulse_pj, supply_energy

PERIOD = 100e-9
SUPPLY = 1.8
EDGE = 0.1e-9


def supply_current():
    # 1 mA plus a 3 mA pulse of 2 ns (half height) every period, as a pwl
    corners = [0.0]
    current = [1e-3]
    for k in range(12):
        start = 20e-9 + k * PERIOD
        corners += [start, start + EDGE, start + 2e-9, start + 2e-9 + EDGE]
        current += [1e-3, 4e-3, 4e-3, 1e-3]
    corners.append(12 * PERIOD + 50e-9)
    current.append(1e-3)

    # extra points on the lines, like a simulator's own steps
    rng = np.random.default_rng(3)
    t = np.union1d(corners, rng.uniform(0.0, corners[-1], 20000))
    return t, np.interp(t, corners, current)


def test_energy_per_pulse():
    t, i = supply_current()
    start = 73.37e-9
    expected = SUPPLY * (1e-3 * PERIOD + 3e-3 * 2e-9) * 1e12
    assert expected == pytest.approx(190.8)
    assert energy_per_pulse_pj(t, i, SUPPLY * np.ones_like(t), start, 10, PERIOD) == pytest.approx(
        expected, rel=0.005)
    assert energy_per_pulse_pj(t, i, SUPPLY, start, 10, PERIOD) == pytest.approx(expected, rel=0.005)


def test_window_ends_are_interpolated():
    t = np.array([0.0, 10e-9, 20e-9])
    i = np.array([0.0, 2e-3, 2e-3])
    energy = supply_energy(t, i, 1.0, 5e-9, 15e-9)
    assert energy == pytest.approx((1.5e-3 * 5e-9) + (2e-3 * 5e-9))


def test_ngspice_sign_raises():
    t, i = supply_current()
    with pytest.raises(MeasureError, match="negative"):
        energy_per_pulse_pj(t, -i, SUPPLY, 50e-9, 10, PERIOD)


def test_zero_current_raises():
    t, i = supply_current()
    with pytest.raises(MeasureError, match="zero"):
        energy_per_pulse_pj(t, 0 * i, SUPPLY, 50e-9, 10, PERIOD)


@pytest.mark.parametrize("start, periods", [(-1e-9, 10), (50e-9, 13), (50e-9, 0), (50e-9, 2.5), (50e-9, float("nan"))])
def test_bad_window_raises(start, periods):
    t, i = supply_current()
    with pytest.raises(MeasureError):
        energy_per_pulse_pj(t, i, SUPPLY, start, periods, PERIOD)

import numpy as np
import pytest

from measure import MeasureError
from model.drives import hold, pwl, recorded, thin

T = np.arange(0.0, 3e-9, 1e-12)


def falling_and_rising(t, fall=0.5e-9, rise=2e-9, edge=0.1e-9, vdd=1.8):
    # mid-swing at fall and at rise
    return vdd * np.clip(np.maximum((fall - t) / edge, (t - rise) / edge) + 0.5, 0, 1)


def test_thinning_keeps_the_edges_within_tolerance():
    v = falling_and_rising(T) + 1e-3 * np.sin(2 * np.pi * 5e9 * T)
    kept = thin(T, v, tolerance=2e-3)
    assert len(kept) < len(T) / 20
    assert np.max(np.abs(np.interp(T, T[kept], v[kept]) - v)) <= 2e-3
    # both edges keep their corners
    for corner in (0.45e-9, 0.55e-9, 1.95e-9, 2.05e-9):
        assert np.min(np.abs(T[kept] - corner)) < 20e-12


def test_hold_delays_the_rest_of_the_drive():
    v = falling_and_rising(T)
    th, vh = hold(T, v, 1.5e-9, 10e-9)
    assert np.interp(1.5e-9 + 9e-9, th, vh) == pytest.approx(0.0)
    # the rise moves from 2 ns to 12 ns
    assert np.interp(12e-9, th, vh) == pytest.approx(0.9, abs=0.02)
    assert np.interp(2e-9, th, vh) == pytest.approx(0.0)
    assert np.all(np.diff(th) >= 0)
    with pytest.raises(MeasureError, match="outside the drive"):
        hold(T, v, 5e-9, 10e-9)


def test_recorded_drive_must_return_to_idle():
    v = falling_and_rising(T, rise=10e-9)
    with pytest.raises(MeasureError, match="does not hold a whole burst"):
        recorded(T, v, 1.8)
    t, v = recorded(T, falling_and_rising(T), 1.8)
    assert v[0] == pytest.approx(1.8) and v[-1] == pytest.approx(1.8)


def test_pwl_source_text():
    piece = (np.array([1e-6, 1.1e-6]), np.array([1.8, 0.0]))
    later = (np.array([2e-6, 2.1e-6]), np.array([1.8, 0.0]))
    text = pwl("va", "a", [piece, later])
    assert text.splitlines()[0] == "va a 0 pwl("
    numbers = [float(x) for line in text.splitlines()[1:-1] for x in line[1:].split()]
    assert numbers[:4] == [0.0, 1.8, 1e-6, 1.8]
    assert numbers[-2:] == [2.1e-6, 0.0]
    with pytest.raises(MeasureError, match="overlap"):
        pwl("va", "a", [later, piece])

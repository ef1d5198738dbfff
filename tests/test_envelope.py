import numpy as np
import pytest

from measure import MeasureError
from measure.envelope import carrier_phase_deg, envelope, rise_fall

CARRIER = 4.2e9
TIME = np.arange(0.0, 12e-9, 0.5e-12)


def burst(tri, rise, fall, time=TIME):
    return 0.3 * tri(time, 4e-9, rise, fall) * np.cos(2 * np.pi * CARRIER * time + 0.4)


@pytest.mark.parametrize("rise, fall, ratio", [(0.5e-9, 1.0e-9, 0.5), (1.0e-9, 0.5e-9, 2.0)])
def test_asymmetric_triangle(tri, rise, fall, ratio):
    tu, env = envelope(TIME, burst(tri, rise, fall))
    assert np.max(env) == pytest.approx(0.3, rel=0.05)

    rise_s, fall_s, measured = rise_fall(tu, env)
    assert measured == pytest.approx(ratio, rel=0.05)
    assert rise_s == pytest.approx(0.8 * rise, rel=0.08)
    assert fall_s == pytest.approx(0.8 * fall, rel=0.08)


def test_envelope_of_steady_tone():
    v = 0.2 * np.cos(2 * np.pi * CARRIER * TIME)
    tu, env = envelope(TIME, v)
    middle = (tu > 2e-9) & (tu < 10e-9)
    assert np.allclose(env[middle], 0.2, rtol=0.01)


@pytest.mark.parametrize("phase_deg", [-150.0, 30.0, 170.0])
def test_carrier_phase(phase_deg):
    at = 5.3e-9
    v = np.cos(2 * np.pi * CARRIER * (TIME - at) + np.radians(phase_deg))
    assert carrier_phase_deg(TIME, v, at) == pytest.approx(phase_deg, abs=1.0)


def test_phase_outside_data_raises():
    with pytest.raises(MeasureError, match="outside the data"):
        carrier_phase_deg(TIME, np.cos(2 * np.pi * CARRIER * TIME), 13e-9)


def test_cut_decay_raises(tri):
    v = burst(tri, 1e-9, 1e-9)
    keep = TIME < 5.7e-9
    tu, env = envelope(TIME[keep], v[keep])
    with pytest.raises(MeasureError, match="never decays to 10%"):
        rise_fall(tu, env)


def test_cut_start_raises(tri):
    v = burst(tri, 1e-9, 1e-9)
    keep = TIME > 4.5e-9
    tu, env = envelope(TIME[keep], v[keep])
    with pytest.raises(MeasureError, match="starts inside the burst"):
        rise_fall(tu, env)


def test_zero_envelope_raises():
    with pytest.raises(MeasureError, match="zero"):
        rise_fall(TIME, np.zeros_like(TIME))

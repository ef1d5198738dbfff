import math

import numpy as np
import pytest

from measure import MeasureError
from measure.psd import MASK_DBM_MHZ, line_psd_dbm_mhz, mask_margin_db, train_psd_dbm_mhz

STEP = 1e-12
PRF = 10e6
CARRIER = 4.2e9
AMPLITUDE = 0.1
HALF_BASE = 1e-9
TIME = np.arange(0.0, 12e-9, 0.5e-12)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def triangle_burst(tri, amplitude=AMPLITUDE, carrier=CARRIER):
    return amplitude * tri(TIME, 4e-9, HALF_BASE, HALF_BASE) * np.cos(2 * np.pi * carrier * TIME)


def line_at(f, level, frequency):
    index = int(np.argmin(np.abs(f - frequency)))
    assert f[index] == pytest.approx(frequency, abs=1.0)
    return level[index]


def test_triangle_line_level(tri):
    f, level = line_psd_dbm_mhz(TIME, triangle_burst(tri), PRF)

    # |V(f0)| = A tau / 2 for a triangle of half base tau on a cosine, c = V / T, P = 2 |c|^2 / R
    coefficient = AMPLITUDE * HALF_BASE / 2 * PRF
    expected = dbm(2 * coefficient ** 2 / 100.0)
    assert expected == pytest.approx(-53.0, abs=0.1)
    assert line_at(f, level, CARRIER) == pytest.approx(expected, abs=0.1)

    # sinc^2 nulls 1 / tau from the carrier
    assert line_at(f, level, CARRIER + 1 / HALF_BASE) < expected - 40
    assert line_at(f, level, CARRIER + 0.5 / HALF_BASE) == pytest.approx(
        expected + 20 * math.log10(np.sinc(0.5) ** 2), abs=0.2)


def test_line_spacing_and_rate(tri):
    f, level = line_psd_dbm_mhz(TIME, triangle_burst(tri), PRF)
    assert np.diff(f) == pytest.approx(PRF)
    assert f[0] == pytest.approx(PRF)

    # twice the rate: lines twice as far apart and 6 dB higher
    f2, level2 = line_psd_dbm_mhz(TIME, triangle_burst(tri), 2 * PRF)
    assert np.diff(f2) == pytest.approx(2 * PRF)
    assert line_at(f2, level2, CARRIER) - line_at(f, level, CARRIER) == pytest.approx(6.02, abs=0.05)


def test_load_and_antenna_gain(tri):
    _, level = line_psd_dbm_mhz(TIME, triangle_burst(tri), PRF)
    _, level_50 = line_psd_dbm_mhz(TIME, triangle_burst(tri), PRF, r_ohm=50.0)
    _, level_gain = line_psd_dbm_mhz(TIME, triangle_burst(tri), PRF, antenna_gain_dbi=2.0)
    assert np.max(level_50) - np.max(level) == pytest.approx(3.01, abs=0.02)
    assert np.max(level_gain) - np.max(level) == pytest.approx(2.0, abs=1e-9)


def test_coherent_train_of_known_line_level():
    # a cosine on a line is a train of any rate whose coefficient is A / 2, so P = A^2 / (2 R)
    t = np.arange(0.0, 3 / PRF + STEP / 2, STEP)
    v = AMPLITUDE * np.cos(2 * np.pi * CARRIER * t)
    f, level = train_psd_dbm_mhz(t, v, PRF)
    assert line_at(f, level, CARRIER) == pytest.approx(dbm(AMPLITUDE ** 2 / 2 / 100.0), abs=0.01)
    assert line_at(f, level, CARRIER + PRF) < -200


def test_train_agrees_with_one_burst(tri):
    single = triangle_burst(tri)
    t = np.arange(0.0, 4 / PRF + STEP / 2, STEP)
    train = np.zeros_like(t)
    for start in range(4):
        train += np.interp(t - start / PRF, TIME, single, left=0.0, right=0.0)
    f, level = line_psd_dbm_mhz(TIME, single, PRF)
    f_train, level_train = train_psd_dbm_mhz(t, train, PRF)
    assert f_train == pytest.approx(f)
    near = np.abs(f - CARRIER) < 0.5e9
    assert level_train[near] == pytest.approx(level[near], abs=0.05)


@pytest.mark.parametrize("order", [(1.0, 0.5), (0.5, 1.0)])
def test_margin_takes_the_highest_line(tri, order):
    # second tone on the first one's fourth null
    v = triangle_burst(tri, order[0], 3.8e9) + triangle_burst(tri, order[1], 7.8e9)
    f, level = line_psd_dbm_mhz(TIME, v, PRF)
    strong = 3.8e9 if order[0] > order[1] else 7.8e9
    expected = dbm(2 * (HALF_BASE / 2 * PRF) ** 2 / 100.0)
    assert f[np.argmax(level)] == pytest.approx(strong, abs=PRF / 2)
    assert mask_margin_db(level) == pytest.approx(MASK_DBM_MHZ - expected, abs=0.1)


def test_burst_longer_than_period_fails():
    t = np.arange(0.0, 120e-9, 1e-12)
    with pytest.raises(MeasureError, match="does not fit in one period"):
        line_psd_dbm_mhz(t, np.sin(t * 1e9), PRF)


def test_cut_burst_fails(tri):
    v = triangle_burst(tri)
    keep = TIME < 4.5e-9
    with pytest.raises(MeasureError, match="cut"):
        line_psd_dbm_mhz(TIME[keep], v[keep], PRF)


@pytest.mark.parametrize("damage", ["nan", "reversed", "short", "zero"])
def test_garbled_waveform_fails(tri, damage):
    t, v = TIME.copy(), triangle_burst(tri)
    if damage == "nan":
        v[100] = np.nan
    elif damage == "reversed":
        t = t[::-1]
    elif damage == "short":
        t, v = t[:2], v[:2]
    else:
        v = np.zeros_like(v)
    with pytest.raises(MeasureError):
        line_psd_dbm_mhz(t, v, PRF)


def test_wide_resolution_bandwidth_fails(tri):
    with pytest.raises(MeasureError, match="resolution bandwidth"):
        line_psd_dbm_mhz(TIME, triangle_burst(tri), PRF, rbw_hz=20e6)


def test_train_of_part_periods_fails():
    t = np.arange(0.0, 2.5 / PRF, STEP)
    with pytest.raises(MeasureError, match="whole number"):
        train_psd_dbm_mhz(t, np.cos(2 * np.pi * CARRIER * t), PRF)



def test_silent_train_fails():
    # a dead transmitter would sit far under the mask, so a silent record is an error, not a margin
    t = np.linspace(0.0, 3 / PRF, int(round(3 / PRF / STEP)) + 1)
    with pytest.raises(MeasureError, match="zero everywhere"):
        train_psd_dbm_mhz(t, np.zeros_like(t), PRF)


def test_empty_levels_fail():
    with pytest.raises(MeasureError):
        mask_margin_db([])
    with pytest.raises(MeasureError):
        mask_margin_db([np.nan, -50.0])

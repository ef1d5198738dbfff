import math

import numpy as np
import pytest
from scipy.optimize import brentq

from measure import MeasureError
from measure.spectrum import band_edges, energy_spectral_density, sidelobe_suppression_db, spectrum_figures

CARRIER = 4.2e9
BASE = 2e-9
TIME = np.arange(0.0, 20e-9, 0.5e-12)

# first sidelobe of sinc, about -13.26 dB in power
SINC_SIDELOBE = brentq(lambda x: x * math.cos(x) - math.sin(x), 4.0, 4.6)
SINC_SIDELOBE_DB = 20 * math.log10(abs(math.sin(SINC_SIDELOBE) / SINC_SIDELOBE))


def sinc_root(power, level_db):
    return brentq(lambda x: abs(np.sinc(x)) ** power - 10 ** (level_db / 10), 1e-6, 0.999)


def triangle_burst(tri, carrier=CARRIER, phase=0.0):
    return tri(TIME, 5e-9, BASE / 2, BASE / 2) * np.cos(2 * np.pi * carrier * TIME + phase)


@pytest.mark.parametrize("phase", [0.0, 1.1])
def test_triangle_burst(tri, phase):
    figures = spectrum_figures(TIME, triangle_burst(tri, phase=phase))

    # triangle of base T has |V| of sinc^2(f T / 2), so the esd is sinc^4
    bandwidth = 2 * sinc_root(4, -10.0) / (BASE / 2)
    assert figures["bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.01)
    assert figures["fc_ghz"] == pytest.approx(CARRIER / 1e9, rel=0.002)
    assert figures["flo_ghz"] == pytest.approx((CARRIER - bandwidth / 2) / 1e9, rel=0.003)
    assert figures["fhi_ghz"] == pytest.approx((CARRIER + bandwidth / 2) / 1e9, rel=0.003)
    assert figures["sls_db"] == pytest.approx(-2 * SINC_SIDELOBE_DB, abs=0.3)
    assert figures["sls_db"] == pytest.approx(26.5, abs=0.3)


def test_rectangular_burst():
    # long burst, so the image at -fc barely touches the sidelobes
    width = 10e-9
    v = ((TIME > 5e-9) & (TIME < 5e-9 + width)) * np.cos(2 * np.pi * CARRIER * TIME)
    figures = spectrum_figures(TIME, v)

    bandwidth = 2 * sinc_root(2, -10.0) / width
    assert figures["bw_mhz"] == pytest.approx(bandwidth / 1e6, rel=0.01)
    assert figures["fc_ghz"] == pytest.approx(CARRIER / 1e9, rel=0.002)
    assert figures["sls_db"] == pytest.approx(-SINC_SIDELOBE_DB, abs=0.3)
    assert figures["sls_db"] == pytest.approx(13.3, abs=0.3)


@pytest.mark.parametrize("spur, level_db", [(2.2e9, -15.0), (6.2e9, -18.0)])
def test_worse_side_is_taken(tri, spur, level_db):
    # the spur sits on a null of the main burst and the main peak on a null of the spur
    amplitude = 10 ** (level_db / 20)
    v = tri(TIME, 5e-9, BASE / 2, BASE / 2) * (
        np.cos(2 * np.pi * CARRIER * TIME) + amplitude * np.cos(2 * np.pi * spur * TIME))
    figures = spectrum_figures(TIME, v)
    assert figures["sls_db"] == pytest.approx(-level_db, abs=0.3)
    assert figures["fc_ghz"] == pytest.approx(CARRIER / 1e9, rel=0.005)


def test_monotonic_fall_uses_range_edge():
    sigma = 0.13e-9
    t = np.arange(0.0, 4e-9, 1e-12)
    v = np.exp(-((t - 2e-9) ** 2) / (2 * sigma**2)) * np.cos(2 * np.pi * CARRIER * t)
    f, esd = energy_spectral_density(t, v)

    # gaussian esd falls as exp(-(2 pi df sigma)^2), lowest range edge is the nearer
    edge_db = 10 * math.log10(math.e) * (2 * math.pi * (CARRIER - 0.96e9) * sigma) ** 2
    assert sidelobe_suppression_db(f, esd) == pytest.approx(edge_db, abs=0.2)


@pytest.mark.parametrize("dip_db, expected_db", [(0.2, 25.0), (1.0, 3.0)])
def test_shallow_minimum_is_not_a_lobe_bound(dip_db, expected_db):
    # main lobe with a wiggle on its upper flank, then a null and a sidelobe at -25 dB
    corners_ghz = [0.0, 2.0, 4.0, 5.0, 5.5, 5.55, 5.6, 6.0, 6.3, 11.0]
    corners_db = [-60.0, -30.0, -40.0, 0.0, -3.0, -3.0 - dip_db, -3.0, -40.0, -25.0, -60.0]
    f = np.linspace(0.0, 11e9, 11001)
    esd = 10 ** (np.interp(f / 1e9, corners_ghz, corners_db) / 10)
    assert sidelobe_suppression_db(f, esd) == pytest.approx(expected_db, abs=0.01)


def test_esd_scale():
    # a 1 V, 1 ns rectangle has |V(0)|^2 = 1e-18 V^2 s^2
    t = np.arange(0.0, 10e-9, 1e-12)
    v = ((t > 4e-9) & (t < 5e-9)).astype(float)
    f, esd = energy_spectral_density(t, v)
    assert f[1] == pytest.approx(1 / (2**18 * 1e-12))
    assert esd[0] == pytest.approx(1e-18, rel=0.01)


def test_edges_must_cross():
    f = np.linspace(0.0, 10e9, 101)
    rising = np.linspace(0.1, 1.0, 101)
    with pytest.raises(MeasureError, match="never falls"):
        band_edges(f, rising)


def test_peak_outside_range_raises():
    f = np.linspace(0.0, 20e9, 2001)
    esd = np.exp(-(((f - 12e9) / 1e9) ** 2))
    with pytest.raises(MeasureError, match="not inside"):
        sidelobe_suppression_db(f, esd)


def test_cut_burst_raises(tri):
    v = triangle_burst(tri)
    keep = TIME < 5.5e-9
    with pytest.raises(MeasureError, match="cut"):
        spectrum_figures(TIME[keep], v[keep])


def test_zero_waveform_raises():
    with pytest.raises(MeasureError, match="zero"):
        spectrum_figures(TIME, np.zeros_like(TIME))


def test_nan_waveform_raises(tri):
    v = triangle_burst(tri)
    v[1000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        spectrum_figures(TIME, v)

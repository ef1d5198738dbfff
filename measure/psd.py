import math

import numpy as np

from measure import MeasureError
from measure.spectrum import EDGE_FRACTION, EDGE_SPAN
from measure.waves import check_series, uniform

MASK_DBM_MHZ = -41.3
F_MAX = 12e9


def _line_levels(coefficients, prf_hz, r_ohm, rbw_hz, antenna_gain_dbi):
    # one-sided line power 2 |c_k|^2 / R, each line alone in the resolution bandwidth
    if not (rbw_hz > 0 and rbw_hz < prf_hz):
        raise MeasureError(
            f"resolution bandwidth {rbw_hz:.3g} Hz must lie between 0 and the line spacing of {prf_hz:.3g} Hz")
    if not r_ohm > 0:
        raise MeasureError(f"load of {r_ohm} ohm is not positive")

    k = np.arange(1, len(coefficients))
    power = 2 * np.abs(coefficients[1:]) ** 2 / r_ohm
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(power / 1e-3) + antenna_gain_dbi
    keep = k * prf_hz <= F_MAX
    return k[keep] * prf_hz, np.maximum(level[keep], -300.0)


def _check_rate(prf_hz, step):
    if not (prf_hz > 0 and math.isfinite(prf_hz)):
        raise MeasureError(f"pulse rate {prf_hz} is not a positive number")
    period = 1 / prf_hz
    points = period / step
    if abs(points - round(points)) > 1e-6 * points:
        raise MeasureError(f"the period {period:.6g} s is not a whole number of {step:.3g} s steps")
    return period, int(round(points))


def line_psd_dbm_mhz(t, v, prf_hz=10e6, r_ohm=100.0, rbw_hz=1e6, antenna_gain_dbi=0.0, step=1e-12):
    """lines of one burst v(t) repeated coherently at prf_hz, in dBm per rbw_hz"""
    t, v = check_series(t, v, minimum=3)
    period, points = _check_rate(prf_hz, step)
    if t[-1] - t[0] >= period:
        raise MeasureError(f"burst record of {t[-1] - t[0]:.4g} s does not fit in one period of {period:.4g} s")

    tu, vu = uniform(t, v, step)
    peak = np.max(np.abs(vu))
    if peak == 0:
        raise MeasureError("waveform is zero everywhere, it holds no burst")
    edge = max(1, int(round(EDGE_SPAN / step)))
    for side, samples in (("start", vu[:edge]), ("end", vu[-edge:])):
        if np.max(np.abs(samples)) > EDGE_FRACTION * peak:
            raise MeasureError(f"waveform is above {EDGE_FRACTION:.0%} of its peak at the {side} of the window, "
                               "so the burst is cut")

    # one period of the train, Fourier coefficients at k prf
    coefficients = np.fft.rfft(vu, n=points) / points
    return _line_levels(coefficients, prf_hz, r_ohm, rbw_hz, antenna_gain_dbi)


def train_psd_dbm_mhz(t, v, prf_hz=10e6, r_ohm=100.0, rbw_hz=1e6, antenna_gain_dbi=0.0, step=1e-12):
    """lines of a recorded train of whole periods at prf_hz, in dBm per rbw_hz"""
    t, v = check_series(t, v, minimum=3)
    period, points = _check_rate(prf_hz, step)
    periods = (t[-1] - t[0]) / period
    whole = int(round(periods))
    if whole < 1 or abs(periods - whole) > 1e-3:
        raise MeasureError(f"record spans {periods:.4g} periods, a whole number is needed")

    # the record's last sample is the next period's first
    tu, vu = uniform(t, v, step, t[0], t[0] + whole * period)
    vu = vu[:whole * points]
    if np.max(np.abs(vu)) == 0:
        raise MeasureError("train record is zero everywhere, it holds no burst")
    spectrum = np.fft.rfft(vu) / (whole * points)
    coefficients = spectrum[::whole]
    return _line_levels(coefficients, prf_hz, r_ohm, rbw_hz, antenna_gain_dbi)


def mask_margin_db(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise MeasureError("no finite line levels to hold against the mask")
    return MASK_DBM_MHZ - float(np.max(levels))

import cmath
import math

import numpy as np
from scipy.fft import next_fast_len
from scipy.signal import hilbert

from measure import MeasureError
from measure.waves import check_series, uniform

LOW = 0.1
HIGH = 0.9


def analytic(t, v, step=1e-12):
    tu, vu = uniform(t, v, step)
    # pad with zeros so the tail does not wrap onto the start
    length = next_fast_len(2 * len(vu))
    return tu, hilbert(vu, N=length)[:len(vu)]


def envelope(t, v, step=1e-12):
    tu, signal = analytic(t, v, step)
    return tu, np.abs(signal)


def value_at(tu, signal, at):
    if not tu[0] <= at <= tu[-1]:
        raise MeasureError(f"time {at:.6g} s lies outside the data ({tu[0]:.6g} s to {tu[-1]:.6g} s)")
    return complex(np.interp(at, tu, signal.real), np.interp(at, tu, signal.imag))


def carrier_phase_deg(t, v, at, step=1e-12):
    tu, signal = analytic(t, v, step)
    value = value_at(tu, signal, at)
    if value == 0:
        raise MeasureError(f"signal is zero at {at:.6g} s, its phase is undefined")
    return math.degrees(cmath.phase(value))


def crossing(tu, env, before, after, level):
    share = (level - env[before]) / (env[after] - env[before])
    return tu[before] + share * (tu[after] - tu[before])


def rise_fall(tu, env):
    tu, env = check_series(tu, env, minimum=3)
    top = int(np.argmax(env))
    peak = env[top]
    if peak <= 0:
        raise MeasureError("envelope is zero everywhere")
    low, high = LOW * peak, HIGH * peak

    # leading edge
    below = np.flatnonzero(env[:top] < low)
    if below.size == 0:
        raise MeasureError("envelope never lies below 10% before its peak, the waveform starts inside the burst")
    start = below[-1]
    reached = start + 1 + np.flatnonzero(env[start + 1:top + 1] >= high)[0]
    t_low = crossing(tu, env, start, start + 1, low)
    t_high = crossing(tu, env, reached - 1, reached, high)
    rise = t_high - t_low

    # trailing edge
    below = np.flatnonzero(env[top + 1:] < low)
    if below.size == 0:
        raise MeasureError("envelope never decays to 10% after its peak, the waveform is cut")
    end = top + 1 + below[0]
    left = top + np.flatnonzero(env[top:end] >= high)[-1]
    t_high = crossing(tu, env, left, left + 1, high)
    t_low = crossing(tu, env, end - 1, end, low)
    fall = t_low - t_high

    if rise <= 0 or fall <= 0:
        raise MeasureError(f"rise {rise:.3g} s or fall {fall:.3g} s is not positive")
    return float(rise), float(fall), float(rise / fall)

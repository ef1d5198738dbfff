import math

import numpy as np
from scipy.optimize import least_squares

from measure import MeasureError
from measure.envelope import analytic
from measure.waves import check_series
from model.burst import Buffer
from model.envelope import growth

GROWTH_FROM = 0.1
DECAY_HIGH = 0.6
DECAY_LOW = 0.03
RING_FROM = 0.1
COMPRESSION_FROM = 0.02
DELAYS = np.arange(0.0, 150e-12, 5e-12)


def window(t, start, stop, *series):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than 10 samples from {start:.6g} s to {stop:.6g} s")
    return (t[inside], *(s[inside] for s in series))


def growth_fit(t, env, tail_on, tail_off):
    """kick, level and growth rate of the envelope while the tail conducts (equation 4)"""
    t, env = check_series(t, env, minimum=10)
    tw, ew = window(t, tail_on, tail_off, env)
    peak = ew.max()
    if peak <= 0:
        raise MeasureError("envelope is zero while the tail conducts")

    # from a tenth of the peak, above the kick's own transient
    start = np.flatnonzero(ew >= GROWTH_FROM * peak)[0]
    x, y = tw[start:] - tail_on, ew[start:]
    if len(x) < 10 or x[-1] - x[0] < 0.2e-9:
        raise MeasureError("the envelope reaches a tenth of its peak too late in the tail pulse to fit its growth")

    def residual(p):
        kick, level, sigma = math.exp(p[0]), math.exp(p[1]), p[2] * 1e9
        if kick >= level:
            return np.full_like(y, 1e3)
        return np.log(growth(x, kick, level, sigma)) - np.log(y)

    guess = [math.log(0.03 * peak), math.log(peak), 2.0]
    found = least_squares(residual, guess, bounds=([-30, -30, 0.05], [5, 5, 50]))
    if not found.success:
        raise MeasureError(f"growth fit did not converge ({found.message})")
    kick, level, sigma = math.exp(found.x[0]), math.exp(found.x[1]), found.x[2] * 1e9
    return kick, level, sigma


def decay_time(t, env, start):
    """time constant of the first decay after start, between 60% and 3% of the envelope there (equation 10)"""
    t, env = check_series(t, env, minimum=10)
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"decay start {start:.6g} s lies outside the data")
    height = np.interp(start, t, env)
    if height <= 0:
        raise MeasureError(f"envelope is zero at {start:.6g} s, so no decay follows")

    after = t > start
    high = np.flatnonzero(after & (env <= DECAY_HIGH * height))
    if high.size == 0:
        raise MeasureError(f"envelope never falls to {DECAY_HIGH:.0%} of its value at {start:.6g} s")
    first = high[0]
    low = np.flatnonzero(env[first:] <= DECAY_LOW * height)
    if low.size == 0:
        raise MeasureError(f"envelope never falls to {DECAY_LOW:.0%} of its value at {start:.6g} s, the run is cut")
    last = first + low[0]
    if last - first < 10:
        raise MeasureError("too few samples in the decay to fit its time constant")

    slope, _ = np.polyfit(t[first:last], np.log(env[first:last]), 1)
    if not slope < 0:
        raise MeasureError("envelope does not decay after the tail opens")
    return -1 / slope


def ring_frequency(t, v, start, stop, step=1e-12):
    """carrier frequency from the analytic phase from start to stop, where the envelope is above a tenth
    of its largest value there"""
    tu, signal = analytic(t, v, step)
    tu, signal = window(tu, start, stop, signal)
    env = np.abs(signal)
    strong = env >= RING_FROM * env.max()
    if np.count_nonzero(strong) < 10:
        raise MeasureError(f"too few strong samples from {start:.6g} s to {stop:.6g} s to fit the carrier")
    phase = np.unwrap(np.angle(signal))
    slope, _ = np.polyfit(tu[strong], phase[strong], 1)
    if not slope > 0:
        raise MeasureError("carrier phase does not advance")
    return slope / (2 * math.pi)


def capacitance(frequency, inductance):
    # f0 = 1 / (2 pi sqrt(L C))
    return 1 / (inductance * (2 * math.pi * frequency) ** 2)


def compression_fit(t, tank_env, out_env, start, stop):
    """buffer gain and saturation, out = V_sat tanh(g tank / V_sat), with the buffer's delay fitted"""
    t, tank_env, out_env = check_series(t, tank_env, out_env, minimum=10)
    tw, ew = window(t, start, stop, tank_env)
    used = ew >= COMPRESSION_FROM * ew.max()
    tw, ew = tw[used], ew[used]

    best = None
    for delay in DELAYS:
        out = np.interp(tw + delay, t, out_env)
        found = least_squares(lambda p: Buffer(*p)(ew) - out, [out.max() / ew.max(), 2 * out.max()],
                              bounds=([1e-4, 1e-4], [100, 100]))
        cost = np.sqrt(np.mean(found.fun ** 2))
        if best is None or cost < best[0]:
            best = (cost, found.x)
    if best[0] > 0.1 * out_env.max():
        raise MeasureError(f"buffer compression fits the output envelope only to {best[0]:.3g} V")
    return Buffer(*best[1])

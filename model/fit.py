import math

import numpy as np
from scipy.optimize import least_squares

from measure import MeasureError
from measure.envelope import analytic
from measure.waves import check_series
from model.burst import Buffer
from model.envelope import growth, tail_envelope

GROWTH_FROM = 0.1
DECAY_HIGH = 0.6
DECAY_LOW = 0.03
RING_FROM = 0.1
COMPRESSION_FROM = 0.02
DELAYS = np.arange(0.0, 150e-12, 5e-12)
SETTLED_SPAN = 0.3e-9
SETTLED_TOLERANCE = 0.02


def window(t, start, stop, *series):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"fewer than 10 samples from {start:.6g} s to {stop:.6g} s")
    return (t[inside], *(s[inside] for s in series))


def growth_window(t, env, tail_on, tail_off):
    """the envelope from tail-on to tail-off, from a tenth of its peak, above the kick's own transient"""
    t, env = check_series(t, env, minimum=10)
    tw, ew = window(t, tail_on, tail_off, env)
    peak = ew.max()
    if peak <= 0:
        raise MeasureError("envelope is zero while the tail conducts")
    start = np.flatnonzero(ew >= GROWTH_FROM * peak)[0]
    x, y = tw[start:] - tail_on, ew[start:]
    if len(x) < 10 or x[-1] - x[0] < 0.2e-9:
        raise MeasureError("the envelope reaches a tenth of its peak too late in the tail pulse to fit its growth")
    return x, y, peak


def growth_fit(t, env, tail_on, tail_off):
    """kick, limit and growth rate of the envelope while the tail conducts (equation 4)"""
    x, y, peak = growth_window(t, env, tail_on, tail_off)

    def residual(p):
        kick, limit, sigma = math.exp(p[0]), math.exp(p[1]), p[2] * 1e9
        if kick >= limit:
            return np.full_like(y, 1e3)
        return np.log(growth(x, kick, limit, sigma)) - np.log(y)

    guess = [math.log(0.03 * peak), math.log(peak), 2.0]
    found = least_squares(residual, guess, bounds=([-30, -30, 0.05], [5, 5, 50]))
    if not found.success:
        raise MeasureError(f"growth fit did not converge ({found.message})")
    kick, limit, sigma = math.exp(found.x[0]), math.exp(found.x[1]), found.x[2] * 1e9
    return kick, limit, sigma


def tail_fit(t, env, tail_on, tail_off, lvl_on, top_limit, tau_top):
    """kick, limit, growth rate and the handover's time after tail-on, for an envelope that grows on the
    growth current until the tail passes to the top current, no sooner than LVL, and then moves toward
    top_limit with tau_top; with no LVL (None) the growth runs to tail-off"""
    if lvl_on is None:
        return (*growth_fit(t, env, tail_on, tail_off), math.inf)
    if not tail_on < lvl_on < tail_off:
        raise MeasureError(f"LVL at {lvl_on:.6g} s lies outside the tail pulse ({tail_on:.6g} s to {tail_off:.6g} s)")
    if not (top_limit > 0 and tau_top > 0):
        raise MeasureError(f"top limit {top_limit:.4g} V and time constant {tau_top:.4g} s must be positive")
    x, y, peak = growth_window(t, env, tail_on, tail_off)
    earliest, latest = (lvl_on - tail_on) * 1e9, (tail_off - tail_on) * 1e9

    def residual(p):
        kick, limit, sigma, handover = math.exp(p[0]), math.exp(p[1]), p[2] * 1e9, p[3] * 1e-9
        if kick >= limit:
            return np.full_like(y, 1e3)
        return np.log(tail_envelope(x, kick, limit, sigma, handover, top_limit, tau_top)) - np.log(y)

    guess = [math.log(0.03 * peak), math.log(peak), 2.0, earliest]
    found = least_squares(residual, guess, bounds=([-30, -30, 0.05, earliest], [5, 5, 50, latest]))
    if not found.success:
        raise MeasureError(f"growth and handover fit did not converge ({found.message})")
    return math.exp(found.x[0]), math.exp(found.x[1]), found.x[2] * 1e9, found.x[3] * 1e-9


def first_crossing(t, env, start, stop, level):
    """first time after start at which the envelope rises through level, None if it does not by stop"""
    t, env = check_series(t, env, minimum=10)
    tw, ew = window(t, start, stop, env)
    above = np.flatnonzero(ew >= level)
    if above.size == 0:
        return None
    k = above[0]
    if k == 0:
        return tw[0]
    return tw[k - 1] + (level - ew[k - 1]) * (tw[k] - tw[k - 1]) / (ew[k] - ew[k - 1])


def lvl_delay(t, env, tail_on, tail_off, lvl_on, trip):
    """the comparator's delay, from the envelope's crossing of trip to LVL's rise"""
    crossed = first_crossing(t, env, tail_on, tail_off, trip)
    if crossed is None:
        raise MeasureError(f"LVL rises, but the envelope never reaches the trip point of {trip:.4g} V")
    return lvl_on - crossed


def settled_limit(t, env, stop, span=SETTLED_SPAN, tolerance=SETTLED_TOLERANCE):
    """the envelope's mean over span before stop, which must match the span before it within tolerance"""
    t, env = check_series(t, env, minimum=10)
    _, last = window(t, stop - span, stop, env)
    _, before = window(t, stop - 2 * span, stop - span, env)
    value = last.mean()
    if not value > 0:
        raise MeasureError(f"envelope is zero before {stop:.6g} s")
    if abs(before.mean() / value - 1) > tolerance:
        raise MeasureError(
            f"envelope moves from {before.mean():.4g} V to {value:.4g} V at the end of the long top, so it has "
            "not settled at its limit")
    return value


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

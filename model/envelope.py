import math

import numpy as np

from measure import MeasureError


def growth(t, kick, limit, sigma):
    # equation 4 with t0 placed by the kick's swing (equation 7), so small swings follow equation 5
    return limit / np.sqrt(1 + ((limit / kick) ** 2 - 1) * np.exp(-2 * sigma * t))


def crossing_time(kick, limit, sigma, level):
    """time after tail-on at which growth reaches level, infinite if it never does"""
    if level <= kick:
        return 0.0
    if level >= limit:
        return math.inf
    return math.log(((limit / kick) ** 2 - 1) / ((limit / level) ** 2 - 1)) / (2 * sigma)


def climb(t, start, limit, tau):
    # above the pair's small-signal range, 2C dV/dt = (4/pi) I_top - V / R_T
    return limit + (start - limit) * np.exp(-t / tau)


def decay(t, peak, tau):
    # equation 10
    return peak * np.exp(-t / tau)


def tail_envelope(t, kick, limit, sigma, handover, top_limit, tau_top):
    """envelope while the tail conducts, t = 0 at tail-on: growth on the growth current up to the handover,
    then the climb or fall toward the top current's own limit"""
    t = np.asarray(t, dtype=float)
    grown = growth(np.minimum(t, handover), kick, limit, sigma)
    if not math.isfinite(handover):
        return grown
    start = growth(handover, kick, limit, sigma)
    return np.where(t <= handover, grown, climb(np.maximum(t - handover, 0.0), start, top_limit, tau_top))


def burst_envelope(t, kick, limit, sigma, handover, top_limit, tau_top, tail, tau_open, gap, tau_fall):
    """tank envelope of one burst, with t = 0 where the tail starts to conduct"""
    if not 0 < kick < limit:
        raise MeasureError(f"kick of {kick:.4g} V must lie between zero and the growth limit of {limit:.4g} V")
    if not (sigma > 0 and tail > 0 and tau_open > 0 and tau_fall > 0 and gap >= 0):
        raise MeasureError(
            f"growth {sigma:.4g} /s, tail {tail:.4g} s, time constants {tau_open:.4g} s and {tau_fall:.4g} s "
            f"must be positive and the gap {gap:.4g} s not negative")
    if not (handover >= 0 and top_limit > 0 and tau_top > 0):
        raise MeasureError(
            f"top limit {top_limit:.4g} V and its time constant {tau_top:.4g} s must be positive and the "
            f"handover at {handover:.4g} s not negative")
    t = np.asarray(t, dtype=float)
    top = float(tail_envelope(tail, kick, limit, sigma, handover, top_limit, tau_top))
    closing = decay(gap, top, tau_open)

    # tail on, both switches open, SW1 closed
    env = np.zeros_like(t)
    on = (t >= 0) & (t <= tail)
    env[on] = tail_envelope(t[on], kick, limit, sigma, handover, top_limit, tau_top)
    open_ = (t > tail) & (t <= tail + gap)
    env[open_] = decay(t[open_] - tail, top, tau_open)
    closed = t > tail + gap
    env[closed] = decay(t[closed] - tail - gap, closing, tau_fall)
    return env

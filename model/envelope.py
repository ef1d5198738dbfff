import numpy as np

from measure import MeasureError


def growth(t, kick, level, sigma):
    # equation 4 with t0 placed by the kick's swing (equation 7), so small swings follow equation 5
    return level / np.sqrt(1 + ((level / kick) ** 2 - 1) * np.exp(-2 * sigma * t))


def decay(t, peak, tau):
    # equation 10
    return peak * np.exp(-t / tau)


def burst_envelope(t, kick, level, sigma, tail, tau_open, gap, tau_fall):
    """tank envelope of one burst, with t = 0 where the tail starts to conduct"""
    if not 0 < kick < level:
        raise MeasureError(f"kick of {kick:.4g} V must lie between zero and the level of {level:.4g} V")
    if not (sigma > 0 and tail > 0 and tau_open > 0 and tau_fall > 0 and gap >= 0):
        raise MeasureError(
            f"growth {sigma:.4g} /s, tail {tail:.4g} s, time constants {tau_open:.4g} s and {tau_fall:.4g} s "
            f"must be positive and the gap {gap:.4g} s not negative")
    t = np.asarray(t, dtype=float)
    top = growth(tail, kick, level, sigma)
    closing = decay(gap, top, tau_open)

    # tail on, both switches open, SW1 closed
    env = np.zeros_like(t)
    on = (t >= 0) & (t <= tail)
    env[on] = growth(t[on], kick, level, sigma)
    open_ = (t > tail) & (t <= tail + gap)
    env[open_] = decay(t[open_] - tail, top, tau_open)
    closed = t > tail + gap
    env[closed] = decay(t[closed] - tail - gap, closing, tau_fall)
    return env

import math

import numpy as np

from measure import MeasureError
from measure.waves import check_series


def supply_energy(t, i, v, start, stop):
    t, i = check_series(t, i)
    if np.ndim(v) == 0:
        v = np.full(t.shape, float(v))
    t, v = check_series(t, v)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"energy window {start:.6g} s to {stop:.6g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"energy window {start:.6g} s to {stop:.6g} s lies outside the data ({t[0]:.6g} s to {t[-1]:.6g} s)")

    # window with interpolated ends
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    current = np.interp(times, t, i)
    power = current * np.interp(times, t, v)
    if not np.any(current):
        raise MeasureError("supply current is zero over the whole window")

    energy = np.trapezoid(power, times)
    if energy < 0:
        raise MeasureError(
            f"supply energy {energy:.4g} J is negative, the current must be positive into the circuit")
    return float(energy)


def energy_per_pulse_pj(t, i, v, start, periods, period):
    if isinstance(periods, bool) or not float(periods).is_integer() or periods < 1:
        raise MeasureError(f"period count {periods} is not a positive integer")
    if not (period > 0 and math.isfinite(period)):
        raise MeasureError(f"period {period} is not a positive time")
    return supply_energy(t, i, v, start, start + periods * period) / periods * 1e12

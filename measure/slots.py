import cmath
import math

import numpy as np

from measure import MeasureError
from measure.envelope import analytic
from measure.waves import check_series

PRESENT_SHARE = 0.5
ABSENT_SHARE = 0.01
FLOOR_V = 1e-3
EDGE_GUARD = 0.1e-9


def _checked(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasureError("no values to compare")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"values hold NaN or inf: {values.tolist()}")
    return values


def spread_pct(values):
    values = _checked(values)
    mean = np.mean(values)
    if mean <= 0:
        raise MeasureError(f"mean {mean:.4g} is not positive, a relative spread is meaningless")
    return float((np.max(values) - np.min(values)) / mean * 100)


def spread_db(values):
    values = _checked(values)
    if np.any(values <= 0):
        raise MeasureError(f"values must be positive for a spread in dB: {values.tolist()}")
    return float(20 * math.log10(np.max(values) / np.min(values)))


def _wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def _burst(t, v, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    tu, signal = analytic(times, np.interp(times, t, v))
    env = np.abs(signal)
    top = int(np.argmax(env))
    return tu, signal, env, top


def _edge_phase_deg(tu, signal, env, top, edge):
    # carrier frequency from the phase slope over the half-peak span around the peak
    below = np.flatnonzero(env < env[top] / 2)
    before, after = below[below < top], below[below > top]
    low = before[-1] + 1 if before.size else 0
    high = after[0] - 1 if after.size else len(env) - 1
    if high - low < 2:
        raise MeasureError(f"the burst at {tu[top]:.6g} s is too narrow to give its carrier frequency")
    span = slice(low, high + 1)
    slope, _ = np.polyfit(tu[span], np.unwrap(np.angle(signal[span])), 1, w=env[span])
    frequency = slope / (2 * math.pi)
    if frequency <= 0:
        raise MeasureError(f"the burst at {tu[top]:.6g} s has no positive carrier frequency")

    # take off the carrier's own advance from the data edge to the peak
    at_peak = math.degrees(cmath.phase(complex(signal[top])))
    advance = 360.0 * frequency * (tu[top] - edge)
    return _wrap_deg(at_peak - advance), float(frequency)


def slot_errors(t, v, slots, bits, band_of_slot=None, tolerance_deg=20.0):
    t, v = check_series(t, v)
    slots = np.asarray(slots, dtype=float).ravel()
    bits = list(bits)
    bands = [0] * len(bits) if band_of_slot is None else list(band_of_slot)

    # arguments
    if slots.size == 0:
        raise MeasureError("no slots given")
    if len(bits) != slots.size or len(bands) != slots.size:
        raise MeasureError(
            f"{slots.size} slots, {len(bits)} bits and {len(bands)} band codes do not match")
    if any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"bits must be 0 or 1: {bits}")
    if 1 not in bits:
        raise MeasureError("the run holds no ones, so there is no peak to judge the slots against")
    if not np.all(np.isfinite(slots)) or np.any(np.diff(slots) <= 0):
        raise MeasureError("slot starts must be finite and increasing")
    if slots[0] < t[0] or slots[-1] + 2 * EDGE_GUARD >= t[-1]:
        raise MeasureError(
            f"slots {slots[0]:.6g} s to {slots[-1]:.6g} s do not fit in the data ({t[0]:.6g} s to {t[-1]:.6g} s)")
    stops = np.append(slots[1:], t[-1])

    # peak of every slot
    bursts = [_burst(t, v, start, stop) for start, stop in zip(slots, stops)]
    peaks = [float(env[top]) for _, _, env, top in bursts]
    median = float(np.median([peak for peak, bit in zip(peaks, bits) if bit == 1]))

    # a run whose ones are all absent would otherwise be judged against its own noise
    if median < FLOOR_V:
        raise MeasureError(
            f"the median peak of the ones is {median:.3g} V, under {FLOOR_V:.3g} V, so the run holds no bursts")

    # presence, then phase at the peak against the first burst of each code
    details = []
    references = {}
    errors = 0
    for start, stop, bit, band, peak, (tu, signal, env, top) in zip(slots, stops, bits, bands, peaks, bursts):
        detail = {"start": float(start), "bit": int(bit), "band": band, "peak": peak,
                  "share": peak / median, "peak_time": float(tu[top]), "frequency": None,
                  "phase": None, "phase_error": None, "reason": None}

        if bit == 0:
            if peak >= ABSENT_SHARE * median:
                detail["reason"] = "extra"
        elif peak < ABSENT_SHARE * median:
            detail["reason"] = "missing"
        elif peak < PRESENT_SHARE * median:
            detail["reason"] = "runt"
        else:
            if not start + EDGE_GUARD <= tu[top] <= stop - EDGE_GUARD:
                raise MeasureError(
                    f"the burst of the slot at {start:.6g} s peaks at the edge of its slot, so it is cut")
            phase, frequency = _edge_phase_deg(tu, signal, env, top, start)
            detail["phase"] = phase
            detail["frequency"] = frequency
            references.setdefault(band, phase)
            detail["phase_error"] = _wrap_deg(phase - references[band])
            if abs(detail["phase_error"]) > tolerance_deg:
                detail["reason"] = "phase"

        errors += detail["reason"] is not None
        details.append(detail)
    return errors, details

import cmath
import math

import numpy as np

from measure import MeasureError
from measure.envelope import analytic, value_at
from measure.waves import check_series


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


def slot_errors(t, v, slots, bits, band_of_slot=None, threshold_v=0.05, phase_delay=1e-9,
                tolerance_deg=20.0):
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
    if not np.all(np.isfinite(slots)) or np.any(np.diff(slots) <= 0):
        raise MeasureError("slot starts must be finite and increasing")
    if slots[0] < t[0] or slots[-1] + phase_delay >= t[-1]:
        raise MeasureError(
            f"slots {slots[0]:.6g} s to {slots[-1]:.6g} s do not fit in the data ({t[0]:.6g} s to {t[-1]:.6g} s)")
    stops = np.append(slots[1:], t[-1])
    if np.any(stops - slots <= phase_delay):
        raise MeasureError(f"a slot is shorter than the phase delay of {phase_delay:.3g} s")

    # peak and phase of each slot
    details = []
    references = {}
    errors = 0
    for start, stop, bit, band in zip(slots, stops, bits, bands):
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.interp(times, t, v)
        tu, signal = analytic(times, values)
        env = np.abs(signal)
        peak = float(np.max(env))
        at = start + phase_delay
        value = value_at(tu, signal, at)
        detail = {"start": float(start), "bit": int(bit), "band": band, "peak": peak,
                  "phase": None, "phase_error": None, "reason": None}

        if bit == 0:
            if peak > threshold_v:
                detail["reason"] = "extra"
        elif peak <= threshold_v:
            detail["reason"] = "missing"
        elif abs(value) <= threshold_v:
            detail["reason"] = "weak at phase point"
        else:
            phase = math.degrees(cmath.phase(value))
            detail["phase"] = phase
            references.setdefault(band, phase)
            detail["phase_error"] = _wrap_deg(phase - references[band])
            if abs(detail["phase_error"]) > tolerance_deg:
                detail["reason"] = "phase"

        errors += detail["reason"] is not None
        details.append(detail)
    return errors, details

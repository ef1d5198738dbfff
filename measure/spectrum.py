import numpy as np

from measure import MeasureError
from measure.waves import check_series, uniform

EDGE_FRACTION = 0.1
EDGE_SPAN = 0.2e-9
MIN_DIP_DB = 0.5
FLOOR_DB = -300.0


def energy_spectral_density(t, v, step=1e-12, pad_to=2**18):
    tu, vu = uniform(t, v, step)
    if len(vu) > pad_to:
        raise MeasureError(
            f"burst window of {len(vu)} points at {step:.3g} s exceeds the FFT length of {pad_to}")

    # window must hold the whole burst
    peak = np.max(np.abs(vu))
    if peak == 0:
        raise MeasureError("waveform is zero everywhere, it holds no burst")
    edge = max(1, int(round(EDGE_SPAN / step)))
    for side, samples in (("start", vu[:edge]), ("end", vu[-edge:])):
        if np.max(np.abs(samples)) > EDGE_FRACTION * peak:
            raise MeasureError(
                f"waveform is above {EDGE_FRACTION:.0%} of its peak at the {side} of the window, "
                "so the burst is cut")

    spectrum = step * np.fft.rfft(vu, n=pad_to)
    f = np.fft.rfftfreq(pad_to, step)
    return f, np.abs(spectrum) ** 2


def _relative_db(f, esd):
    f, esd = check_series(f, esd, minimum=3, axis="frequency")
    if np.any(esd < 0):
        raise MeasureError("energy spectral density is negative somewhere")
    peak = np.max(esd)
    if peak <= 0:
        raise MeasureError("energy spectral density is zero everywhere")
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(esd / peak)
    return f, np.maximum(level, FLOOR_DB), int(np.argmax(esd))


def _crossing(f, level, inside, outside, target):
    share = (target - level[inside]) / (level[outside] - level[inside])
    return f[inside] + share * (f[outside] - f[inside])


def band_edges(f, esd, level_db=-10.0):
    if not level_db < 0:
        raise MeasureError(f"edge level {level_db} dB must be below the peak")
    f, level, top = _relative_db(f, esd)

    below = np.flatnonzero(level[top + 1:] <= level_db)
    if below.size == 0:
        raise MeasureError(f"density never falls to {level_db} dB on the high side of the peak at {f[top]:.4g} Hz")
    outside = top + 1 + below[0]
    f_high = _crossing(f, level, outside - 1, outside, level_db)

    below = np.flatnonzero(level[:top] <= level_db)
    if below.size == 0:
        raise MeasureError(f"density never falls to {level_db} dB on the low side of the peak at {f[top]:.4g} Hz")
    outside = below[-1]
    f_low = _crossing(f, level, outside + 1, outside, level_db)

    return float(f_low), float(f_high)


def _side_level(level):
    # walk outward from the peak at index 0
    # a minimum bounds the lobe only when the next maximum outward stands at least
    # MIN_DIP_DB (0.5 dB) above it, which steps over the ripple of the padded FFT
    last = len(level) - 1
    i = 0
    while True:
        while i < last and level[i + 1] <= level[i]:
            i += 1
        if i == last:
            return level[last]
        j = i
        while j < last and level[j + 1] >= level[j]:
            j += 1
        if level[j] - level[i] >= MIN_DIP_DB:
            return np.max(level[i + 1:])
        i = j


def sidelobe_suppression_db(f, esd, f_min=0.96e9, f_max=10.6e9):
    f, level, top = _relative_db(f, esd)
    if not f[0] <= f_min < f_max <= f[-1]:
        raise MeasureError(
            f"sidelobe range {f_min:.4g} Hz to {f_max:.4g} Hz lies outside the spectrum")

    inside = np.flatnonzero((f >= f_min) & (f <= f_max))
    first, last = inside[0], inside[-1]
    if not first < top < last:
        raise MeasureError(
            f"spectral peak at {f[top]:.4g} Hz is not inside {f_min:.4g} Hz to {f_max:.4g} Hz")

    upper = _side_level(level[top:last + 1])
    lower = _side_level(level[first:top + 1][::-1])
    return float(-max(upper, lower))


def spectrum_figures(t, v):
    f, esd = energy_spectral_density(t, v)
    f_low, f_high = band_edges(f, esd)
    return {
        "fc_ghz": (f_low + f_high) / 2 / 1e9,
        "bw_mhz": (f_high - f_low) / 1e6,
        "flo_ghz": f_low / 1e9,
        "fhi_ghz": f_high / 1e9,
        "sls_db": sidelobe_suppression_db(f, esd),
    }

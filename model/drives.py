import numpy as np

from measure import MeasureError
from measure.bench import single_edge
from measure.waves import check_series, read_wrdata
from model import decks

TOLERANCE = 2e-3
IDLE_MATCH = 0.05


def thin(t, v, tolerance=TOLERANCE):
    """indices of the points that keep a linear interpolation within tolerance of every sample"""
    t, v = check_series(t, v, minimum=2)
    kept = [0]
    start = 0
    for end in range(2, len(t)):
        span = slice(start + 1, end)
        line = v[start] + (v[end] - v[start]) * (t[span] - t[start]) / (t[end] - t[start])
        if np.any(np.abs(v[span] - line) > tolerance):
            kept.append(end - 1)
            start = end - 1
    kept.append(len(t) - 1)
    return np.array(kept)


def hold(t, v, at, duration):
    """the waveform with its value at time at held for duration, and the rest delayed by it"""
    if not t[0] < at < t[-1]:
        raise MeasureError(f"hold at {at:.6g} s lies outside the drive ({t[0]:.6g} s to {t[-1]:.6g} s)")
    before = t < at
    value = np.interp(at, t, v)
    return (np.concatenate([t[before], [at, at + duration], t[~before] + duration]),
            np.concatenate([v[before], [value, value], v[~before]]))


def recorded(t, v, vdd):
    """a drive from a transistor run, which must start and end at the same idle level"""
    t, v = check_series(t, v, minimum=2)
    if abs(v[0] - v[-1]) > IDLE_MATCH * vdd:
        raise MeasureError(
            f"a drive starts at {v[0]:.3g} V and ends at {v[-1]:.3g} V, so the run does not hold a whole burst")
    keep = thin(t, v)
    return t[keep], v[keep]


def pwl(name, node, pieces):
    """an ngspice source from its idle level at time zero through each (time, value) piece in turn"""
    times = [0.0]
    values = [pieces[0][1][0]]
    for t, v in pieces:
        if t[0] <= times[-1]:
            raise MeasureError(f"{name}: pieces overlap at {t[0]:.6g} s")
        times.extend(t)
        values.extend(v)
    pairs = [f"{time:.9e} {value:.5f}" for time, value in zip(times, values)]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[first:first + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def fit_drives(path, vdd):
    """the transmitter run's switch drives, placed at each of the fit deck's bursts"""
    waves = read_wrdata(path, [f"xdut.{name}" for name in decks.DRIVES])
    t = waves["time"]
    opening = single_edge(t, waves["xdut.a"], vdd / 2, False, "SW1 drive")
    tail_on = single_edge(t, waves["xdut.b"], vdd / 2, True, "tail drive")
    tail_off = single_edge(t, waves["xdut.b"], vdd / 2, False, "tail drive")
    if not opening < tail_on < tail_off:
        raise MeasureError("the recorded drives do not open SW1, then start and end the tail, in that order")
    high = (vdd + decks.SUPPLY_STEP) / vdd

    sources = []
    for name in decks.DRIVES:
        tr, vr = recorded(t, waves[f"xdut.{name}"], vdd)
        pieces = []
        for start in decks.BURSTS:
            tk, vk = tr - opening + start, vr
            if start == decks.TOP_BURST:
                # every drive waits together inside the tail, so only the tail's length changes
                tk, vk = hold(tk, vk, (tail_on + tail_off) / 2 - opening + start, decks.TOP_HELD)
            if start == decks.OPEN_BURST and name in ("a", "ab"):
                tk, vk = hold(tk, vk, tail_off - opening + start, decks.SW1_HELD)
            if start == decks.STEPPED_BURST:
                vk = vk * high
            pieces.append((tk, vk))
        sources.append(pwl(f"v{name}", name, pieces))
    return sources

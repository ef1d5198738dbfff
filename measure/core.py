import math

import numpy as np

from measure import MeasureError
from measure.bench import edge_times, main, run_folder, supply
from measure.envelope import HIGH, LOW, crossing, envelope, rise_fall
from measure.spectrum import spectrum_figures
from measure.waves import check_series, read_wrdata

# coil model of cells/coil.spice: R_T = L / (R_S C), so (A_OL - 1) / (2 R_T C) = sigma gives
# A_OL = 1 + sigma 2 L / R_S whatever the band's capacitance
COIL_L = 2e-9
COIL_RS = 5.28

# growth is fitted below LVL's trip, so the top current does not enter it
GROW_LOW = 0.05
GROW_HIGH = 0.13
BEFORE = 0.5e-9
AFTER_CLOSED = 8e-9
AFTER_OPEN = 14e-9
B_ON = 0.9
GROW_VDSAT = "@m.xrep_grow.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
TOP_VDSAT = "@m.xrep_top.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
# internal nets as the schematic names them, and as signoff names them in the extracted core
INTERNAL = {
    "mgrow": ("xcore.xtail.mgrow", "xcore.xtail_mgrow"),
    "mtop": ("xcore.xtail.mtop", "xcore.xtail_mtop"),
    "bgrow": ("xcore.xtail.bgrow", "xcore.xtail_bgrow"),
    "btop": ("xcore.xtail.btop", "xcore.xtail_btop"),
}


def crossing_up(t, env, level, stop):
    # last upward crossing of level before index stop
    below = np.flatnonzero(env[:stop] < level)
    if below.size == 0:
        raise MeasureError(f"envelope never lies below {level:.3g} V before its peak")
    return crossing(t, env, below[-1], below[-1] + 1, level)


def growth_rate(tu, env):
    tu, env = check_series(tu, env, minimum=3)
    top = int(np.argmax(env))
    if env[top] <= GROW_HIGH:
        raise MeasureError(f"envelope stays below {GROW_HIGH} V, so no growth is seen")
    low = crossing_up(tu, env, GROW_LOW, top)
    high = crossing_up(tu, env, GROW_HIGH, top)
    if high <= low:
        raise MeasureError("envelope reaches the top of the growth window before its bottom")
    return math.log(GROW_HIGH / GROW_LOW) / (high - low)


def decay_time(tu, env, tail_off):
    # 90 to 10% of the envelope that SW2's opening leaves, so a top that sinks before the tail opens
    # does not count as fall
    tu, env = check_series(tu, env, minimum=3)
    start = int(np.searchsorted(tu, tail_off))
    if start >= len(tu) - 2:
        raise MeasureError("no samples after the tail opens")
    top = start + int(np.argmax(env[start:start + max(1, int(np.searchsorted(tu, tail_off + 0.2e-9)) - start)]))
    level = env[top]
    if level <= 0:
        raise MeasureError("envelope is zero when the tail opens")
    below_high = top + np.flatnonzero(env[top:] < HIGH * level)
    below_low = top + np.flatnonzero(env[top:] < LOW * level)
    if below_high.size == 0 or below_low.size == 0:
        raise MeasureError("envelope does not decay to 10% after the tail opens")
    return tu[below_low[0]] - tu[below_high[0]]


def open_loop_gain(sigma):
    return 1 + sigma * 2 * COIL_L / COIL_RS


def burst(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no samples from {start:.6g} s to {stop:.6g} s")
    return t[inside], v[inside]


def read_core(path):
    names = ["lp", "ln", "b", GROW_VDSAT, TOP_VDSAT]
    for schematic, extracted in INTERNAL.values():
        text = path.read_text() if path.is_file() else ""
        names.append(schematic if f"v({schematic})" in text.split("\n", 1)[0] else extracted)
    waves = read_wrdata(path, names)
    for key, (schematic, extracted) in INTERNAL.items():
        waves[key] = waves.pop(schematic) if schematic in waves else waves.pop(extracted)
    return waves


def margin(drain, vdsat, window):
    if not window.any():
        raise MeasureError("the mirror never conducts with B above 90% of its swing")
    return (drain - vdsat)[window].min()


def figures():
    waves = read_core(run_folder() / "core_tb.txt")
    t = waves["time"]
    tank = waves["lp"] - waves["ln"]
    half = supply() / 2
    rises = edge_times(t, waves["b"], half, True)
    falls = edge_times(t, waves["b"], half, False)
    if len(rises) != 2 or len(falls) != 2:
        raise MeasureError(f"expected two tail pulses, found {len(rises)} rising and {len(falls)} falling edges")

    # burst 1, SW1 closes as the tail opens
    tb, vb = burst(t, tank, rises[0] - BEFORE, falls[0] + AFTER_CLOSED)
    tu, env = envelope(tb, vb)
    sigma = growth_rate(tu, env)
    rise, _, _ = rise_fall(tu, env)
    fall = decay_time(tu, env, falls[0])
    found = spectrum_figures(tb, vb)

    # mirror margins over the whole first tail pulse with B above 90% of its swing, each mirror
    # while its half of SW2 conducts: the growth half from tail-on to LVL, the top half from LVL on
    swing = waves["b"].max()
    on = (t > rises[0] - BEFORE) & (t < falls[0] + BEFORE) & (waves["b"] > B_ON * swing)
    growing = on & (waves["bgrow"] > B_ON * swing)
    topping = on & (waves["btop"] > B_ON * swing)
    grow_margin = margin(waves["mgrow"], waves[GROW_VDSAT], growing)
    # a burst that LVL never reaches runs on the growth half alone, whose margin then covers it, but
    # only if that half still conducts when B's pulse ends
    if topping.any():
        top_margin = margin(waves["mtop"], waves[TOP_VDSAT], topping)
    elif growing.any() and growing[np.flatnonzero(on)[-1]]:
        top_margin = None
    else:
        raise MeasureError("the growth half opens inside the tail pulse and the top half never closes")

    # burst 2, SW1 held open through the decay
    tb2, vb2 = burst(t, tank, rises[1] - BEFORE, falls[1] + AFTER_OPEN)
    tu2, env2 = envelope(tb2, vb2)
    fall_open = decay_time(tu2, env2, falls[1])

    found = {
        "fc_ghz": found["fc_ghz"],
        "sigma_per_ns": sigma * 1e-9,
        "a_ol": open_loop_gain(sigma),
        "rise_ns": rise * 1e9,
        "fall_ns": fall * 1e9,
        "fall_open_ns": fall_open * 1e9,
        "fall_ratio": fall / fall_open,
        "tank_vpp_mv": (vb.max() - vb.min()) * 1e3,
        "grow_margin_mv": grow_margin * 1e3,
        "tail_margin_mv": (grow_margin if top_margin is None else min(grow_margin, top_margin)) * 1e3,
    }
    if top_margin is not None:
        found["top_margin_mv"] = top_margin * 1e3
    return found


if __name__ == "__main__":
    main(figures)

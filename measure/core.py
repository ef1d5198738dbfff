import math

import numpy as np

from measure import MeasureError
from measure.bench import edge_times, main, run_folder, supply
from measure.envelope import crossing, envelope, rise_fall
from measure.spectrum import spectrum_figures
from measure.waves import check_series, read_wrdata

# coil model of cells/coil.spice: R_T = L / (R_S C), so (A_OL - 1) / (2 R_T C) = sigma gives
# A_OL = 1 + sigma 2 L / R_S whatever the band's capacitance
COIL_L = 2e-9
COIL_RS = 5.28

GROW_LOW = 0.2
GROW_HIGH = 0.5
BEFORE = 0.5e-9
AFTER_CLOSED = 8e-9
AFTER_OPEN = 14e-9
SETTLE = 0.3e-9
MIRROR_VDSAT = "@m.xrep.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
# the mirror's drain as the schematic names it, and as signoff names it in the extracted core
MIRROR_DRAIN = ("xcore.xtail.mtail", "xcore.xtail_mtail")


def crossing_up(t, env, level, stop):
    # last upward crossing of level before index stop
    below = np.flatnonzero(env[:stop] < level)
    if below.size == 0:
        raise MeasureError(f"envelope never lies below {level:.3g} V before its peak")
    return crossing(t, env, below[-1], below[-1] + 1, level)


def growth_rate(tu, env):
    tu, env = check_series(tu, env, minimum=3)
    top = int(np.argmax(env))
    peak = env[top]
    if peak <= 0:
        raise MeasureError("envelope is zero everywhere")
    low = crossing_up(tu, env, GROW_LOW * peak, top)
    high = crossing_up(tu, env, GROW_HIGH * peak, top)
    if high <= low:
        raise MeasureError("envelope reaches half its peak before a fifth of it, so no growth is seen")
    return math.log(GROW_HIGH / GROW_LOW) / (high - low)


def open_loop_gain(sigma):
    return 1 + sigma * 2 * COIL_L / COIL_RS


def burst(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"no samples from {start:.6g} s to {stop:.6g} s")
    return t[inside], v[inside]


def read_core(path):
    last = None
    for drain in MIRROR_DRAIN:
        try:
            waves = read_wrdata(path, ["lp", "ln", "b", drain, MIRROR_VDSAT])
        except MeasureError as error:
            if "is absent" not in str(error):
                raise
            last = error
            continue
        waves["mtail"] = waves.pop(drain)
        return waves
    raise last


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
    rise, fall, _ = rise_fall(tu, env)
    found = spectrum_figures(tb, vb)

    # mirror margin while the tail conducts, after its first 0.3 ns
    settled = (t > rises[0] + SETTLE) & (t < falls[0])
    if not settled.any():
        raise MeasureError("the tail pulse is shorter than 0.3 ns, so the mirror never settles in it")
    margin = (waves["mtail"] - waves[MIRROR_VDSAT])[settled].min()

    # burst 2, SW1 held open through the decay
    tb2, vb2 = burst(t, tank, rises[1] - BEFORE, falls[1] + AFTER_OPEN)
    tu2, env2 = envelope(tb2, vb2)
    _, fall_open, _ = rise_fall(tu2, env2)

    return {
        "fc_ghz": found["fc_ghz"],
        "sigma_per_ns": sigma * 1e-9,
        "a_ol": open_loop_gain(sigma),
        "rise_ns": rise * 1e9,
        "fall_ns": fall * 1e9,
        "fall_open_ns": fall_open * 1e9,
        "fall_ratio": fall / fall_open,
        "tank_vpp_mv": (vb.max() - vb.min()) * 1e3,
        "tail_margin_mv": margin * 1e3,
    }


if __name__ == "__main__":
    main(figures)

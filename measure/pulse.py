
import numpy as np

from measure import MeasureError
from measure.bench import edge_times, main, run_folder, single_edge, supply
from measure.envelope import envelope, rise_fall
from measure.spectrum import spectrum_figures
from measure.waves import read_wrdata

# the level is the top current's own limit over the margin it is sized with
TOP_MARGIN = 1.2
LIMIT_WINDOW = 0.3e-9
RISE_SKIP = 0.1e-9
RISE_LEAST = 0.4e-9
FALL_WINDOW = 0.6e-9
WAVES = ["outp", "outn", "lp", "ln", "data", "xdut.a", "xdut.b", "xdut.lvl", "ref_lp", "ref_ln", "ref_b"]


def carrier_ghz(t, v, start, stop):
    # mean frequency from the first to the last rising zero crossing in the window
    inside = (t >= start) & (t <= stop)
    crossings = edge_times(t[inside], v[inside], 0.0, True)
    if len(crossings) < 2:
        raise MeasureError(f"fewer than two carrier periods from {start:.6g} s to {stop:.6g} s")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0]) * 1e-9


def top_limit(t, waves, half):
    # the reference core's envelope over the last 0.3 ns of its long top
    ref_off = single_edge(t, waves["ref_b"], half, False, "reference tail drive")
    tu, env = envelope(t, waves["ref_lp"] - waves["ref_ln"])
    late = (tu > ref_off - LIMIT_WINDOW) & (tu < ref_off)
    if not late.any():
        raise MeasureError("no samples at the end of the reference core's top")
    return env[late].mean()


def figures():
    waves = read_wrdata(run_folder() / "pulse.txt", WAVES)
    t = waves["time"]
    out = waves["outp"] - waves["outn"]
    tank = waves["lp"] - waves["ln"]
    half = supply() / 2

    # antenna
    found = spectrum_figures(t, out)
    tu, env = envelope(t, out)
    _, _, ratio = rise_fall(tu, env)

    # one burst for the data pulse, ended by LVL
    bursts = len(edge_times(t, waves["xdut.a"], half, False))
    tail_on = edge_times(t, waves["xdut.b"], half, True)[:1]
    tail_off = edge_times(t, waves["xdut.b"], half, False)[:1]
    if not tail_on or not tail_off:
        raise MeasureError("sw2 drive: no tail pulse")
    tail_on, tail_off = tail_on[0], tail_off[0]
    data_off = single_edge(t, waves["data"], half, False, "data")
    ends = edge_times(t, waves["xdut.a"], half, True)
    if not ends:
        raise MeasureError("sw1 drive: A never rises again, so the burst does not end")
    burst_end = ends[0]
    # a burst that LVL never reached prints no level figures, so their rows fail unmeasured
    lvl_rises = edge_times(t, waves["xdut.lvl"], half, True)
    lvl_on = lvl_rises[0] if lvl_rises else None

    # tank against the top current's limit
    level = top_limit(t, waves, half) / TOP_MARGIN
    tu, tank_env = envelope(t, tank)
    common = (waves["lp"] + waves["ln"]) / 2
    late = (t > tail_off - 0.5e-9) & (t < tail_off)
    if not late.any():
        raise MeasureError("no samples in the last 0.5 ns of the tail pulse")
    cm_err = np.interp(tail_on + 0.1e-9, t, common) - common[late].mean()

    # carrier in the rise and in the fall
    # the rise runs to LVL, or to the tail's end when LVL leaves under two periods before it
    rise_end = tail_off if lvl_on is None else max(lvl_on, tail_on + RISE_SKIP + RISE_LEAST)
    try:
        f_rise = carrier_ghz(t, tank, tail_on + RISE_SKIP, rise_end)
    except MeasureError:
        f_rise = carrier_ghz(t, tank, tail_on + RISE_SKIP, tail_off)
    f_fall = carrier_ghz(t, tank, tail_off + RISE_SKIP, tail_off + RISE_SKIP + FALL_WINDOW)

    found = {
        "fc_ghz": found["fc_ghz"],
        "bw_mhz": found["bw_mhz"],
        "flo_ghz": found["flo_ghz"],
        "sls_db": found["sls_db"],
        "rise_fall": ratio,
        "vpp_mv": (out.max() - out.min()) * 1e3,
        "tank_vpp_mv": (tank.max() - tank.min()) * 1e3,
        "level_mv": level * 1e3,
        "env_gate": np.interp(tail_off, tu, tank_env) / level,
        "lvl_end_ns": (data_off - burst_end) * 1e9,
        "bursts_per_data": bursts,
        "f_rise_ghz": f_rise,
        "f_fall_ghz": f_fall,
        "f_step_pct": (f_fall / f_rise - 1) * 100,
        "cm_err_mv": abs(cm_err) * 1e3,
    }
    if lvl_on is not None:
        found["lvl_env"] = np.interp(lvl_on, tu, tank_env) / level
        found["lvl_ns"] = (lvl_on - tail_on) * 1e9
    return found


if __name__ == "__main__":
    main(figures)

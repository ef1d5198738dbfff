import math
import os
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.bench import edge_times, main, run_folder, single_edge, supply
from measure.core import COIL_L
from measure.envelope import envelope
from measure.psd import MASK_DBM_MHZ, line_psd_dbm_mhz
from measure.spectrum import energy_spectral_density, spectrum_figures
from measure.pulse import TOP_MARGIN
from measure.waves import read_wrdata
from model import decks, spice
from model.burst import TRIP_SHARE, Level, Tank, Timing, model_burst
from model.drives import fit_drives
from model.fit import (capacitance, compression_fit, decay_time, lvl_delay, ring_frequency, settled_limit,
                       tail_fit)
from model.noise import jitter, read_echoed, thermal_rms

BEFORE = 0.5e-9
AFTER = 8e-9
BUFFER_HOLD = 2e-9
SWITCHING = 0.1e-9
DECAY_SPAN = 4
POLY_CHECK_F = 1e-12
POLY_CHECK_TOLERANCE = 0.1
PLOT_F_MAX = 12e9
ESD_EVERY = 2
PLOT_STEP = 5e-12


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set, so this is not a signoff run")
    return value


def temperature():
    try:
        return float(environment("SIGNOFF_TEMP"))
    except ValueError:
        raise MeasureError("SIGNOFF_TEMP is not a number") from None


def deck_files():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: missing")
    return header, netlist


def write_deck(folder, name, title, body):
    header, netlist = deck_files()
    kit = folder / f"{name}_kit.spice"
    kit.write_text(decks.kit_cells([body]))
    path = folder / f"{name}.sp"
    path.write_text(decks.deck(title, header, netlist, kit, body))
    return path


def edges(t, v, level, rising, count, what):
    found = edge_times(t, v, level, rising)
    if len(found) != count:
        raise MeasureError(f"{what}: expected {count} {'rising' if rising else 'falling'} edges, found {len(found)}")
    return found


def inside(t, start, stop, *series):
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"no samples from {start:.6g} s to {stop:.6g} s")
    return (t[keep], *(s[keep] for s in series))


def antenna_figures(t, out):
    found = spectrum_figures(t, out)
    _, env = envelope(t, out)
    return found["fc_ghz"] * 1e9, env.max()


def block_fit(path, vdd):
    waves = read_wrdata(path, ["lp", "ln", "outp", "outn", "a", "b", "lvl"])
    t = waves["time"]
    tank = waves["lp"] - waves["ln"]
    out = waves["outp"] - waves["outn"]
    count = len(decks.BURSTS)
    top, fit, held, stepped = (decks.BURSTS.index(start) for start in
                               (decks.TOP_BURST, decks.FIT_BURST, decks.OPEN_BURST, decks.STEPPED_BURST))
    on = edges(t, waves["b"], vdd / 2, True, count, "tail drive")
    off = edges(t, waves["b"], vdd / 2, False, count, "tail drive")
    closing = edges(t, waves["a"], vdd / 2, True, count, "SW1 drive")

    # SW1 held open after the tail
    t2, tank2 = inside(t, on[held] - BEFORE, closing[held], tank)
    tu2, env2 = envelope(t2, tank2)
    tau_open = decay_time(tu2, env2, off[held])

    # the long top, settled at the top current's own limit
    t4, tank4 = inside(t, on[top] - BEFORE, off[top] + AFTER, tank)
    tu4, env4 = envelope(t4, tank4)
    top_limit = settled_limit(tu4, env4, off[top])

    # the fit burst, SW1 closing after the tail
    t1, tank1, out1, lvl1 = inside(t, on[fit] - BEFORE, off[fit] + AFTER, tank, out, waves["lvl"])
    tu, env = envelope(t1, tank1)
    frequency = ring_frequency(t1, tank1, (on[fit] + off[fit]) / 2, off[fit])
    tau_fall = decay_time(tu, env, closing[fit])
    frequency_off = ring_frequency(t1, tank1, closing[fit] + SWITCHING, closing[fit] + DECAY_SPAN * tau_fall)
    c = capacitance(frequency, COIL_L)
    c_off = capacitance(frequency_off, COIL_L)
    rt = tau_open / (2 * c_off)

    # LVL only counts while the tail runs, because the level cell is off once B falls
    rises = [edge for edge in edge_times(t1, lvl1, vdd / 2, True) if on[fit] < edge < off[fit]]
    lvl_on = rises[0] if rises else None
    kick, limit, sigma, handover = tail_fit(tu, env, on[fit], off[fit], lvl_on, top_limit, 2 * rt * c)

    # One LVL edge cannot split the trip point from the comparator's delay, since every burst at a corner
    # crosses a given envelope at the same rate. The trip is put at the level cell's share of the fitted
    # level, and the delay carries the rest.
    level = Level(top_limit=top_limit, trip=TRIP_SHARE * top_limit / TOP_MARGIN, delay=math.inf, lag=0.0)
    if lvl_on is not None:
        level.delay = lvl_delay(tu, env, on[fit], off[fit], lvl_on, level.trip)
        level.lag = handover - (lvl_on - on[fit])

    _, out_env = envelope(t1, out1)
    buffer = compression_fit(tu, env, out_env, on[fit], off[fit] + BUFFER_HOLD)

    # the stepped supply against the fit burst
    t3, out3 = inside(t, on[stepped] - BEFORE, off[stepped] + AFTER, out)
    fc_low, peak_low = antenna_figures(t1, out1)
    fc_high, peak_high = antenna_figures(t3, out3)

    tank_model = Tank(
        inductance=COIL_L,
        capacitance=c,
        capacitance_off=c_off,
        rt=rt,
        rd=tau_fall / (2 * c_off),
        # sigma = (A_OL - 1) / (2 R_T C)
        a_ol=1 + 2 * sigma * rt * c,
        kick=kick,
        limit=limit,
    )
    pushing = {
        "pushing_mhz_per_v": (fc_high - fc_low) / decks.SUPPLY_STEP / 1e6,
        "peak_db_per_v": 20 * math.log10(peak_high / peak_low) / decks.SUPPLY_STEP,
    }
    lvl_ns = None if lvl_on is None else (lvl_on - on[fit]) * 1e9
    return tank_model, level, buffer, pushing, lvl_ns


def transmitter(path, vdd):
    waves = read_wrdata(path, ["outp", "outn", "xdut.a", "xdut.b"])
    t = waves["time"]
    tail_on = single_edge(t, waves["xdut.b"], vdd / 2, True, "tail drive")
    tail_off = single_edge(t, waves["xdut.b"], vdd / 2, False, "tail drive")
    closing = single_edge(t, waves["xdut.a"], vdd / 2, True, "SW1 drive")
    if closing < tail_off:
        raise MeasureError("SW1 closes before the tail opens, which the model does not cover")
    return t, waves["outp"] - waves["outn"], tail_on, Timing(tail=tail_off - tail_on, gap=closing - tail_off)


def jitter_estimate(log, tank, temp):
    noise = read_echoed(log, ["tank_noise_v", "poly_noise_v"])
    poly = noise["poly_noise_v"] / thermal_rms(temp, POLY_CHECK_F)
    if abs(poly - 1) > POLY_CHECK_TOLERANCE:
        raise MeasureError(
            f"a poly resistor across 1 pF gives {poly:.3g} times kT/C in .noise, so the kit leaves poly noise out "
            "and the tank's noise would read low")
    return noise["tank_noise_v"], jitter(noise["tank_noise_v"], tank.kick, tank.frequency)


def write_csv(path, header, columns):
    np.savetxt(path, np.column_stack(columns), delimiter=",", header=",".join(header), comments="", fmt="%.6g")


def write_plots(folder, model, tran, tail_on):
    (tm, vm), (tt, vt) = model, tran

    # psd lines of the coherent train
    f, model_psd = line_psd_dbm_mhz(tm, vm)
    _, tran_psd = line_psd_dbm_mhz(tt, vt)
    write_csv(folder / "model_psd.csv", ["f_ghz", "model_dbm_mhz", "transistors_dbm_mhz"],
              [f / 1e9, model_psd, tran_psd])

    # energy spectral density against the transistors' peak
    f, model_esd = energy_spectral_density(tm, vm)
    _, tran_esd = energy_spectral_density(tt, vt)
    keep = np.flatnonzero(f <= PLOT_F_MAX)[::ESD_EVERY]
    reference = tran_esd.max()
    write_csv(folder / "model_esd.csv", ["f_ghz", "model_db", "transistors_db"],
              [f[keep] / 1e9, 10 * np.log10(np.maximum(model_esd[keep] / reference, 1e-30)),
               10 * np.log10(np.maximum(tran_esd[keep] / reference, 1e-30))])

    # antenna envelopes from the tail's start
    tu, env_model = envelope(tm, vm)
    tv, env_tran = envelope(tt - tail_on, vt)
    grid = np.arange(max(tu[0], tv[0]), min(tu[-1], tv[-1]), PLOT_STEP)
    write_csv(folder / "model_envelope.csv", ["t_ns", "model_mv", "transistors_mv"],
              [grid * 1e9, np.interp(grid, tu, env_model) * 1e3, np.interp(grid, tv, env_tran) * 1e3])
    return model_psd, tran_psd


def write_sources(path, found, sources):
    """each printed figure with where it comes from"""
    lines = ["figure,value,source"]
    for name, value in found.items():
        lines.append(f"{name},{value:.6g},{sources[name]}")
    path.write_text("\n".join(lines) + "\n")


def figures():
    folder = run_folder()
    vdd = supply()
    temp = temperature()
    root = Path.cwd().resolve()

    # the transmitter first, whose switch drives the fit deck replays
    spice.run(write_deck(folder, "transmitter", "model transmitter: one 2 ns data pulse through the whole transmitter",
                         decks.transmitter_body(root)))
    drives = fit_drives(folder / "transmitter.txt", vdd)
    spice.run(write_deck(folder, "fit", "model fit: core with bias and buffer, driven as in the transmitter",
                         decks.fit_body(root, drives)))
    noise_log = spice.run(write_deck(folder, "noise", "model noise: idle core with SW1 on and the tail off",
                                     decks.noise_body(root)))

    tank, level, buffer, pushing, lvl_ns = block_fit(folder / "fit.txt", vdd)
    t, out, tail_on, timing = transmitter(folder / "transmitter.txt", vdd)
    tm, vm, _ = model_burst(tank, level, buffer, timing)
    v_noise, jitter_s = jitter_estimate(noise_log, tank, temp)

    found_model = spectrum_figures(tm, vm)
    found_tran = spectrum_figures(t, out)
    model_psd, tran_psd = write_plots(folder, (tm, vm), (t, out), tail_on)

    fitted = {
        "a_ol": tank.a_ol,
        "sigma_per_ns": tank.sigma * 1e-9,
        "rt_ohm": tank.rt,
        "rd_ohm": tank.rd,
        "rt_over_rsw1": tank.sw1_share,
        "c_pf": tank.capacitance * 1e12,
        "c_off_pf": tank.capacitance_off * 1e12,
        "kick_mv": tank.kick * 1e3,
        "growth_limit_mv": tank.limit * 1e3,
        "top_limit_mv": level.top_limit * 1e3,
        "level_mv": level.level * 1e3,
        "kick_level": tank.kick / level.level,
        "buf_gain": buffer.gain,
        "buf_vsat_mv": buffer.v_sat * 1e3,
        **pushing,
    }
    # where LVL never rose while the tail ran, the burst grows to its end and no handover is printed
    if lvl_ns is not None:
        fitted.update({
            "lvl_ns": lvl_ns,
            "lvl_delay_ns": level.delay * 1e9,
            "handover_lag_ns": level.lag * 1e9,
        })
    found = {
        "bw_err_pct": 100 * abs(found_model["bw_mhz"] - found_tran["bw_mhz"]) / found_tran["bw_mhz"],
        "psd_margin_db": MASK_DBM_MHZ - model_psd.max(),
        "psd_tran_margin_db": MASK_DBM_MHZ - tran_psd.max(),
        **fitted,
        "lvl_trip_mv": level.trip * 1e3,
        "tau_top_ns": tank.tau_top * 1e9,
        "tail_ns": timing.tail * 1e9,
        "sw1_gap_ns": timing.gap * 1e9,
        "bw_model_mhz": found_model["bw_mhz"],
        "bw_tran_mhz": found_tran["bw_mhz"],
        "fc_model_ghz": found_model["fc_ghz"],
        "fc_tran_ghz": found_tran["fc_ghz"],
        "sls_model_db": found_model["sls_db"],
        "sls_tran_db": found_tran["sls_db"],
        "tank_noise_uv_estimate": v_noise * 1e6,
        "ktc_noise_uv_estimate": thermal_rms(temp, tank.capacitance_off) * 1e6,
        "jitter_fs_estimate": jitter_s * 1e15,
    }
    if lvl_ns is not None:
        found["lvl_model_ns"] = level.lvl_time(tank) * 1e9

    sources = {name: "block fit" for name in fitted}
    sources.update({name: "transistors" for name in ("tail_ns", "sw1_gap_ns", "bw_tran_mhz", "fc_tran_ghz",
                                                     "sls_tran_db", "psd_tran_margin_db")})
    sources.update({name: "model" for name in ("bw_err_pct", "psd_margin_db", "bw_model_mhz", "fc_model_ghz",
                                               "sls_model_db", "lvl_model_ns")})
    sources.update({name: "estimate" for name in found if name.endswith("_estimate")})
    sources["lvl_trip_mv"] = f"block fit level times the trip share of {TRIP_SHARE}"
    sources["tau_top_ns"] = "block fit as 2 R_T C"
    write_sources(folder / "model_figures.csv", found, sources)
    return found


if __name__ == "__main__":
    main(figures)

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
from measure.waves import read_wrdata
from model import decks, spice
from model.burst import Tank, Timing, model_burst
from model.drives import fit_drives
from model.fit import capacitance, compression_fit, decay_time, growth_fit, ring_frequency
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
    waves = read_wrdata(path, ["lp", "ln", "outp", "outn", "a", "b"])
    t = waves["time"]
    tank = waves["lp"] - waves["ln"]
    out = waves["outp"] - waves["outn"]
    on = edges(t, waves["b"], vdd / 2, True, 3, "tail drive")
    off = edges(t, waves["b"], vdd / 2, False, 3, "tail drive")
    closing = edges(t, waves["a"], vdd / 2, True, 3, "SW1 drive")

    # burst 1, SW1 closing after the tail
    t1, tank1, out1 = inside(t, on[0] - BEFORE, off[0] + AFTER, tank, out)
    tu, env = envelope(t1, tank1)
    kick, level, sigma = growth_fit(tu, env, on[0], off[0])
    tau_fall = decay_time(tu, env, closing[0])
    frequency = ring_frequency(t1, tank1, (on[0] + off[0]) / 2, off[0])
    frequency_off = ring_frequency(t1, tank1, closing[0] + SWITCHING, closing[0] + DECAY_SPAN * tau_fall)
    _, out_env = envelope(t1, out1)
    buffer = compression_fit(tu, env, out_env, on[0], off[0] + BUFFER_HOLD)

    # burst 2, SW1 held open
    t2, tank2 = inside(t, on[1] - BEFORE, closing[1], tank)
    tu2, env2 = envelope(t2, tank2)
    tau_open = decay_time(tu2, env2, off[1])

    # burst 3 against burst 1, supply stepped up
    t3, out3 = inside(t, on[2] - BEFORE, off[2] + AFTER, out)
    fc_low, peak_low = antenna_figures(t1, out1)
    fc_high, peak_high = antenna_figures(t3, out3)

    c = capacitance(frequency, COIL_L)
    c_off = capacitance(frequency_off, COIL_L)
    rt = tau_open / (2 * c_off)
    tank_model = Tank(
        inductance=COIL_L,
        capacitance=c,
        capacitance_off=c_off,
        rt=rt,
        rd=tau_fall / (2 * c_off),
        # sigma = (A_OL - 1) / (2 R_T C)
        a_ol=1 + 2 * sigma * rt * c,
        kick=kick,
        level=level,
    )
    pushing = {
        "pushing_mhz_per_v": (fc_high - fc_low) / decks.SUPPLY_STEP / 1e6,
        "peak_db_per_v": 20 * math.log10(peak_high / peak_low) / decks.SUPPLY_STEP,
    }
    return tank_model, buffer, pushing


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

    tank, buffer, pushing = block_fit(folder / "fit.txt", vdd)
    t, out, tail_on, timing = transmitter(folder / "transmitter.txt", vdd)
    tm, vm, _ = model_burst(tank, buffer, timing)
    v_noise, jitter_s = jitter_estimate(noise_log, tank, temp)

    found_model = spectrum_figures(tm, vm)
    found_tran = spectrum_figures(t, out)
    model_psd, tran_psd = write_plots(folder, (tm, vm), (t, out), tail_on)

    return {
        "bw_err_pct": 100 * abs(found_model["bw_mhz"] - found_tran["bw_mhz"]) / found_tran["bw_mhz"],
        "psd_margin_db": MASK_DBM_MHZ - model_psd.max(),
        "psd_tran_margin_db": MASK_DBM_MHZ - tran_psd.max(),
        "a_ol": tank.a_ol,
        "sigma_per_ns": tank.sigma * 1e-9,
        "rt_ohm": tank.rt,
        "rd_ohm": tank.rd,
        "rt_over_rsw1": tank.sw1_share,
        "c_pf": tank.capacitance * 1e12,
        "c_off_pf": tank.capacitance_off * 1e12,
        "kick_mv": tank.kick * 1e3,
        "level_mv": tank.level * 1e3,
        "buf_gain": buffer.gain,
        "buf_vsat_mv": buffer.v_sat * 1e3,
        "tail_ns": timing.tail * 1e9,
        "sw1_gap_ns": timing.gap * 1e9,
        "bw_model_mhz": found_model["bw_mhz"],
        "bw_tran_mhz": found_tran["bw_mhz"],
        "fc_model_ghz": found_model["fc_ghz"],
        "fc_tran_ghz": found_tran["fc_ghz"],
        "sls_model_db": found_model["sls_db"],
        "sls_tran_db": found_tran["sls_db"],
        **pushing,
        "tank_noise_uv_estimate": v_noise * 1e6,
        "ktc_noise_uv_estimate": thermal_rms(temp, tank.capacitance_off) * 1e6,
        "jitter_fs_estimate": jitter_s * 1e15,
    }


if __name__ == "__main__":
    main(figures)

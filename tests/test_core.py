import math

import numpy as np
import pytest

from measure import MeasureError, core
from measure.envelope import envelope

STEP = 1e-12
CARRIER = 4.2e9


def shaped_burst(t, start, sigma, kick, gate, tau):
    # exponential growth from a kick into a hard level, then an exponential decay
    grow = np.where(t >= start, kick * np.exp(sigma * (t - start)), 0.0)
    level = np.minimum(grow, 1.0)
    end = start + gate
    top = min(1.0, kick * math.exp(sigma * gate))
    return np.where(t < end, level, top * np.exp(-(t - end) / tau))


def tank_run(folder, sigma=2.5e9, tau_closed=0.35e-9, tau_open=0.55e-9, vdd=1.8):
    t = np.arange(0.0, 60e-9, STEP)
    tails = [(5e-9, 7e-9), (40e-9, 42e-9)]
    b = np.zeros_like(t)
    tank = np.zeros_like(t)
    for (rise, fall), tau in zip(tails, (tau_closed, tau_open)):
        b[(t >= rise) & (t < fall)] = vdd
        tank += 0.5 * shaped_burst(t, rise, sigma, 0.03, fall - rise, tau) * np.cos(2 * np.pi * CARRIER * t)
    path = folder / "core_tb.txt"
    with open(path, "w") as stream:
        stream.write("time v(lp) v(ln) v(b) v(xcore.xtail.mgrow) v(xcore.xtail.mtop) v(xcore.xtail.bgrow) v(xcore.xtail.btop) "
                     "@m.xrep_grow.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xrep_top.msky130_fd_pr__nfet_01v8_lvt[vdsat]\n")
        # the growth half conducts for the first 0.6 ns of each tail pulse, its drain at 0.3 V, then
        # falls to 0 once its half of SW2 opens; the top half closes 0.5 ns into the pulse, its
        # mirror's drain at 0 before that, and drops to 0.2 V late in the first pulse
        bgrow = np.where((b > 0) & ((t - 5e-9) % 35e-9 < 0.6e-9), vdd, 0.0)
        btop = np.where((b > 0) & ((t - 5e-9) % 35e-9 > 0.5e-9), vdd, 0.0)
        mgrow = np.where(bgrow > 0, 0.3, 0.0)
        mtop = np.where(btop > 0, 0.25 - 0.05 * (t > 6e-9), 0.0)
        vdsat = np.full_like(t, 0.1)
        np.savetxt(stream, np.column_stack([t, 0.9 + tank / 2, 0.9 - tank / 2, b, mgrow, mtop, bgrow, btop, vdsat,
                                            vdsat]),
                   fmt="%.9e")
    return path


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def test_growth_rate_of_a_known_exponential():
    t = np.arange(0.0, 4e-9, STEP)
    tu, env = envelope(t, shaped_burst(t, 0.5e-9, 2.5e9, 0.02, 2.5e-9, 0.5e-9) * np.cos(2 * np.pi * CARRIER * t))
    assert core.growth_rate(tu, env) == pytest.approx(2.5e9, rel=0.03)


def test_open_loop_gain_from_the_coil():
    # sigma of (A_OL - 1) R_S / 2 L for A_OL of 2.7: 1.32 /ns times 1.7
    assert core.open_loop_gain(1.7 * 5.28 / 4e-9) == pytest.approx(2.7, rel=1e-9)
    assert core.open_loop_gain(0.0) == 1.0


def test_figures_of_a_synthetic_pair_of_bursts(run):
    tank_run(run)
    found = core.figures()
    assert found["fc_ghz"] == pytest.approx(4.2, rel=0.01)
    assert found["a_ol"] == pytest.approx(core.open_loop_gain(2.5e9), rel=0.03)
    # 10 to 90% of an exponential decay is tau ln 9
    assert found["fall_ns"] == pytest.approx(0.35 * math.log(9), rel=0.03)
    assert found["fall_open_ns"] == pytest.approx(0.55 * math.log(9), rel=0.03)
    assert found["fall_ratio"] == pytest.approx(0.35 / 0.55, rel=0.04)
    assert found["tank_vpp_mv"] == pytest.approx(1000, rel=0.02)
    # the top mirror drops to 0.2 V late in the first tail pulse against a 0.1 V vdsat; each mirror's
    # drain sits at 0 only while its half of SW2 is open, which its margin leaves out
    assert found["grow_margin_mv"] == pytest.approx(200, abs=1)
    assert found["top_margin_mv"] == pytest.approx(100, abs=1)
    assert found["tail_margin_mv"] == pytest.approx(100, abs=1)


def test_extracted_name_of_the_mirror_drain(run):
    path = tank_run(run)
    text = path.read_text().replace("v(xcore.xtail.mtop)", "v(xcore.xtail_mtop)", 1)
    path.write_text(text)
    assert core.figures()["tail_margin_mv"] == pytest.approx(100, abs=1)
    path.write_text(text.replace("v(xcore.xtail_mtop)", "v(xcore.mtop)", 1))
    with pytest.raises(MeasureError, match="absent"):
        core.figures()


def test_ratio_is_closed_over_open_not_the_reverse(run):
    tank_run(run, tau_closed=0.55e-9, tau_open=0.35e-9)
    assert core.figures()["fall_ratio"] == pytest.approx(0.55 / 0.35, rel=0.04)


def test_faster_growth_gives_a_larger_gain(run):
    tank_run(run, sigma=1.5e9)
    slow = core.figures()["a_ol"]
    tank_run(run, sigma=3.0e9)
    fast = core.figures()["a_ol"]
    assert fast > slow
    assert (fast - 1) / (slow - 1) == pytest.approx(2.0, rel=0.05)


def test_a_missing_tail_pulse_fails(run):
    path = tank_run(run)
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        if float(row[0]) > 30e-9:
            row[3:7] = ["0"] * 4
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(MeasureError, match="two tail pulses"):
        core.figures()


def test_a_missing_or_garbled_file_fails(run, cases):
    with pytest.raises(MeasureError, match="missing"):
        core.figures()
    (run / "core_tb.txt").write_text((cases / "wrdata_garbled_number.txt").read_text())
    with pytest.raises(MeasureError):
        core.figures()


def test_no_growth_window_fails():
    t = np.arange(0.0, 4e-9, STEP)
    env = np.full_like(t, 0.3)
    env[-1] = 0.0
    with pytest.raises(MeasureError, match="below"):
        core.growth_rate(t, env)


def test_coil_constants_match_the_coil_model():
    from conftest import ROOT
    lines = (ROOT / "cells" / "coil.spice").read_text().lower().split("\n")
    inductor = next(line.split() for line in lines if line.startswith("lcoil"))
    resistor = next(line.split() for line in lines if line.startswith("rcoil"))
    assert float(inductor[3].rstrip("n")) * 1e-9 == pytest.approx(core.COIL_L)
    assert float(resistor[3]) == pytest.approx(core.COIL_RS)


def test_fall_is_taken_from_the_tail_opening_not_the_peak():
    t = np.arange(0.0, 8e-9, STEP)
    # peak at 1 ns, a top that sinks slowly until the tail opens at 2 ns, then a 0.35 ns decay
    env = np.where(t < 1e-9, t / 1e-9, np.exp(-(t - 1e-9) / 5e-9))
    at_open = math.exp(-1e-9 / 5e-9)
    env = np.where(t < 2e-9, env, at_open * np.exp(-(t - 2e-9) / 0.35e-9))
    assert core.decay_time(t, env, 2e-9) == pytest.approx(0.35e-9 * math.log(9), rel=0.02)
    with pytest.raises(MeasureError, match="after the tail opens"):
        core.decay_time(t, env, 7.999e-9)


def test_a_burst_without_lvl_reads_the_growth_half_alone(run):
    # the top half never closes, its mirror at 0 V, which the margin must not read, and the growth
    # half conducts through the whole tail pulse
    path = tank_run(run)
    rows = np.loadtxt(path, skiprows=1)
    rows[:, 5] = 0.0
    rows[:, 7] = 0.0
    rows[:, 6] = np.where(rows[:, 3] > 0, 1.8, 0.0)
    rows[:, 4] = np.where(rows[:, 3] > 0, 0.3, 0.0)
    header = path.read_text().split("\n", 1)[0]
    np.savetxt(path, rows, fmt="%.9e", header=header, comments="")
    found = core.figures()
    assert "top_margin_mv" not in found
    assert found["tail_margin_mv"] == pytest.approx(200, abs=1)


def test_a_growth_half_that_opens_with_no_top_half_fails(run):
    # the growth half opens 0.6 ns into the first pulse and the top half never closes: the tail is open
    path = tank_run(run)
    rows = np.loadtxt(path, skiprows=1)
    rows[:, 7] = 0.0
    header = path.read_text().split("\n", 1)[0]
    np.savetxt(path, rows, fmt="%.9e", header=header, comments="")
    with pytest.raises(MeasureError, match="top half never closes"):
        core.figures()

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.envelope import envelope
from model.burst import Buffer, Tank
from model.envelope import burst_envelope, climb, crossing_time, growth, tail_envelope
from model.fit import (capacitance, compression_fit, decay_time, growth_fit, lvl_delay, ring_frequency, settled_limit,
                       tail_fit)

STEP = 1e-12
CARRIER = 4.2e9
T = np.arange(-1e-9, 9e-9, STEP)
TOP_LIMIT = 0.42
TAU_TOP = 0.6e-9


def tank_burst(sigma=2.5e9, kick=0.02, limit=0.8, handover=math.inf, tail=1.9e-9, tau_open=0.55e-9, gap=0.0,
               tau_fall=0.3e-9):
    env = burst_envelope(T, kick, limit, sigma, handover, TOP_LIMIT, TAU_TOP, tail, tau_open, gap, tau_fall)
    return env * np.cos(2 * math.pi * CARRIER * T + 0.3)


def test_growth_of_a_known_soft_limit():
    env = growth(T[T >= 0], 0.02, 0.8, 2.5e9)
    kick, limit, sigma = growth_fit(T[T >= 0], env, 0.0, 1.9e-9)
    assert sigma == pytest.approx(2.5e9, rel=0.01)
    assert kick == pytest.approx(0.02, rel=0.02)
    assert limit == pytest.approx(0.8, rel=0.01)


def test_growth_through_the_analytic_envelope():
    tu, env = envelope(T, tank_burst())
    kick, limit, sigma = growth_fit(tu, env, 0.0, 1.9e-9)
    assert sigma == pytest.approx(2.5e9, rel=0.05)
    assert kick == pytest.approx(0.02, rel=0.15)
    assert limit == pytest.approx(0.8, rel=0.03)


def test_growth_and_handover_through_the_analytic_envelope():
    # growth from 35 mV toward 0.9 V at 3 /ns, handed over 1.0 ns after tail-on, LVL 0.1 ns before it
    tu, env = envelope(T, tank_burst(sigma=3e9, kick=0.035, limit=0.9, handover=1.0e-9))
    kick, limit, sigma, handover = tail_fit(tu, env, 0.0, 1.9e-9, 0.9e-9, TOP_LIMIT, TAU_TOP)
    assert sigma == pytest.approx(3e9, rel=0.05)
    assert kick == pytest.approx(0.035, rel=0.15)
    assert limit == pytest.approx(0.9, rel=0.05)
    assert handover == pytest.approx(1.0e-9, abs=20e-12)


def test_handover_no_sooner_than_lvl():
    # the envelope hands over at 0.8 ns, but LVL at 1.0 ns bounds the fit
    tu, env = envelope(T, tank_burst(sigma=3e9, kick=0.035, limit=0.9, handover=0.8e-9))
    *_, handover = tail_fit(tu, env, 0.0, 1.9e-9, 1.0e-9, TOP_LIMIT, TAU_TOP)
    assert handover == pytest.approx(1.0e-9, abs=1e-12)


def test_no_lvl_grows_to_the_tail_end():
    tu, env = envelope(T, tank_burst())
    kick, limit, sigma, handover = tail_fit(tu, env, 0.0, 1.9e-9, None, TOP_LIMIT, TAU_TOP)
    assert handover == math.inf
    assert sigma == pytest.approx(2.5e9, rel=0.05)
    assert limit == pytest.approx(0.8, rel=0.03)


def test_lvl_outside_the_tail():
    tu, env = envelope(T, tank_burst())
    with pytest.raises(MeasureError, match="outside the tail pulse"):
        tail_fit(tu, env, 0.0, 1.9e-9, 2.5e-9, TOP_LIMIT, TAU_TOP)


def test_comparator_delay_from_the_trip_crossing():
    x = T[T >= 0]
    env = tail_envelope(x, 0.035, 0.9, 3e9, 1.0e-9, TOP_LIMIT, TAU_TOP)
    crossed = crossing_time(0.035, 0.9, 3e9, 0.21)
    assert lvl_delay(x, env, 0.0, 1.9e-9, crossed + 0.3e-9, 0.21) == pytest.approx(0.3e-9, abs=2e-12)
    # LVL ahead of the crossing gives a negative delay, not a swapped one
    assert lvl_delay(x, env, 0.0, 1.9e-9, crossed - 0.1e-9, 0.21) == pytest.approx(-0.1e-9, abs=2e-12)
    with pytest.raises(MeasureError, match="never reaches the trip point"):
        lvl_delay(x, env, 0.0, 1.9e-9, 1.0e-9, 0.95)


def test_settled_top_limit():
    x = T[T >= 0]
    env = climb(x, 0.8, TOP_LIMIT, TAU_TOP)
    assert settled_limit(x, env, 6e-9) == pytest.approx(TOP_LIMIT, rel=1e-3)
    # 1.2 ns in, the envelope is still falling toward the limit
    with pytest.raises(MeasureError, match="not settled"):
        settled_limit(x, env, 1.2e-9)
    with pytest.raises(MeasureError, match="fewer than 10 samples"):
        settled_limit(x, env, 20e-9)


def test_rise_and_fall_are_not_swapped():
    # a slow rise and a fast fall: the fall's time constant is under a third of the rise's 1 / sigma
    tu, env = envelope(T, tank_burst(sigma=1.5e9, tau_fall=0.2e-9))
    _, _, sigma = growth_fit(tu, env, 0.0, 1.9e-9)
    tau = decay_time(tu, env, 1.95e-9)
    assert sigma == pytest.approx(1.5e9, rel=0.05)
    assert tau == pytest.approx(0.2e-9, rel=0.05)


def test_decay_with_sw1_open_then_closed():
    tu, env = envelope(T, tank_burst(tau_open=0.55e-9, gap=0.3e-9, tau_fall=0.3e-9))
    assert decay_time(tu, env, 2.25e-9) == pytest.approx(0.3e-9, rel=0.03)

    tu, env = envelope(T, tank_burst(tau_open=0.55e-9, gap=5e-9, tau_fall=0.3e-9))
    assert decay_time(tu, env, 1.95e-9) == pytest.approx(0.55e-9, rel=0.03)


def test_decay_cut_by_the_window():
    tu, env = envelope(T, tank_burst())
    short = tu < 2.3e-9
    with pytest.raises(MeasureError, match="never falls to 3%"):
        decay_time(tu[short], env[short], 1.95e-9)


def test_carrier_and_capacitance():
    assert ring_frequency(T, tank_burst(), 1e-9, 1.9e-9) == pytest.approx(CARRIER, rel=1e-3)
    assert ring_frequency(T, tank_burst(), 2e-9, 3e-9) == pytest.approx(CARRIER, rel=1e-3)
    # 0.718 pF with 2 nH rings at 4.2 GHz
    assert capacitance(4.2e9, 2e-9) == pytest.approx(0.718e-12, rel=2e-3)


def test_buffer_compression_with_its_delay():
    tu, env = envelope(T, tank_burst())
    delay = 30e-12
    out = Buffer(0.3, 0.15)(np.interp(tu - delay, tu, env))
    found = compression_fit(tu, env, out, 0.0, 3.5e-9)
    assert found.gain == pytest.approx(0.3, rel=0.03)
    assert found.v_sat == pytest.approx(0.15, rel=0.05)


def test_tank_equations():
    tank = Tank(inductance=2e-9, capacitance=0.718e-12, capacitance_off=0.65e-12, rt=500.0, rd=250.0, a_ol=2.5,
                kick=0.02, limit=0.8)
    # growth and the top's climb with the tail's capacitance, decays with the capacitance after it
    assert tank.sigma == pytest.approx(1.5 / (2 * 500 * 0.718e-12))
    assert tank.tau_top == pytest.approx(2 * 500 * 0.718e-12)
    assert tank.tau_open == pytest.approx(2 * 500 * 0.65e-12)
    assert tank.tau_fall == pytest.approx(2 * 250 * 0.65e-12)
    assert tank.frequency == pytest.approx(4.2e9, rel=2e-3)
    assert tank.frequency_off == pytest.approx(4.2e9 * (0.718 / 0.65) ** 0.5, rel=2e-3)
    assert tank.sw1_share == pytest.approx(1.0)


def test_growth_without_a_tail_pulse():
    tu, env = envelope(T, tank_burst())
    with pytest.raises(MeasureError, match="fewer than 10 samples"):
        growth_fit(tu, env, 20e-9, 21e-9)

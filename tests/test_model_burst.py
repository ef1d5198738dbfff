import math

import numpy as np
import pytest

from measure import MeasureError
from measure.spectrum import spectrum_figures
from model.burst import Buffer, Level, Tank, Timing, model_burst
from model.envelope import burst_envelope, climb, crossing_time, decay, growth

L = 2e-9
C = 0.718e-12
NEVER = Level(top_limit=0.42, trip=0.21, delay=math.inf, lag=0.0)


def test_growth_starts_at_the_kick_and_ends_at_the_limit():
    assert growth(0.0, 0.02, 0.8, 2e9) == pytest.approx(0.02)
    assert growth(20e-9, 0.02, 0.8, 2e9) == pytest.approx(0.8, rel=1e-6)
    # small swings grow as exp(sigma t)
    assert growth(1e-9, 1e-6, 1.0, 2e9) == pytest.approx(1e-6 * math.exp(2), rel=1e-6)


def test_crossing_time_of_the_growth():
    # far below the limit, 1 uV to 1 mV at 2 /ns takes ln(1000) / 2 ns
    assert crossing_time(1e-6, 1e3, 2e9, 1e-3) == pytest.approx(math.log(1000) / 2e9, rel=1e-6)
    at = crossing_time(0.035, 0.9, 3e9, 0.21)
    assert growth(at, 0.035, 0.9, 3e9) == pytest.approx(0.21, rel=1e-9)
    assert crossing_time(0.035, 0.9, 3e9, 0.02) == 0.0
    assert crossing_time(0.035, 0.9, 3e9, 0.95) == math.inf


def test_climb_toward_the_top_limit():
    assert climb(0.0, 0.2, 0.42, 0.6e-9) == pytest.approx(0.2)
    # one time constant covers 1 - 1/e of the way, from below and from above
    assert climb(0.6e-9, 0.2, 0.42, 0.6e-9) == pytest.approx(0.42 - 0.22 / math.e)
    assert climb(0.6e-9, 0.8, 0.42, 0.6e-9) == pytest.approx(0.42 + 0.38 / math.e)


def test_envelope_pieces():
    kick, limit, sigma, handover, top_limit, tau_top = 0.035, 0.9, 3e9, 0.8e-9, 0.42, 0.6e-9
    t = np.array([-0.1e-9, 0.0, 0.5e-9, 1.2e-9, 1.6e-9, 1.8e-9, 2.2e-9])
    env = burst_envelope(t, kick, limit, sigma, handover, top_limit, tau_top, 1.6e-9, 0.5e-9, 0.2e-9, 0.25e-9)
    start = growth(handover, kick, limit, sigma)
    top = climb(0.8e-9, start, top_limit, tau_top)
    assert env[0] == 0
    assert env[1] == pytest.approx(kick)
    assert env[2] == pytest.approx(growth(0.5e-9, kick, limit, sigma))
    assert env[3] == pytest.approx(climb(0.4e-9, start, top_limit, tau_top))
    assert env[4] == pytest.approx(top)
    # SW1 open for the gap, then closed
    assert env[5] == pytest.approx(decay(0.2e-9, top, 0.5e-9))
    assert env[6] == pytest.approx(decay(0.4e-9, decay(0.2e-9, top, 0.5e-9), 0.25e-9))


def test_no_handover_grows_to_the_end():
    t = np.linspace(0, 1.6e-9, 50)
    env = burst_envelope(t, 0.035, 0.9, 3e9, math.inf, 0.42, 0.6e-9, 1.6e-9, 0.5e-9, 0.0, 0.25e-9)
    assert env == pytest.approx(growth(t, 0.035, 0.9, 3e9))


def test_kick_above_the_limit():
    with pytest.raises(MeasureError, match="kick"):
        burst_envelope(np.zeros(3), 1.0, 0.8, 3e9, 1e-9, 0.42, 0.6e-9, 1e-9, 0.5e-9, 0.0, 0.25e-9)


def test_negative_top_limit():
    with pytest.raises(MeasureError, match="top limit"):
        burst_envelope(np.zeros(3), 0.03, 0.8, 3e9, 1e-9, -0.42, 0.6e-9, 1e-9, 0.5e-9, 0.0, 0.25e-9)


def test_lvl_and_handover_times():
    tank = Tank(inductance=L, capacitance=C, capacitance_off=C, rt=400.0, rd=200.0, a_ol=1 + 3e9 * 800 * C,
                kick=0.035, limit=0.9)
    level = Level(top_limit=0.42, trip=0.21, delay=0.3e-9, lag=0.1e-9)
    crossed = crossing_time(0.035, 0.9, 3e9, 0.21)
    # 0.606 ns to the trip point at 3 /ns from a 35 mV kick toward 0.9 V
    assert crossed == pytest.approx(0.6063e-9, rel=1e-3)
    assert level.level == pytest.approx(0.35)
    assert level.lvl_time(tank) == pytest.approx(crossed + 0.3e-9)
    assert level.handover(tank) == pytest.approx(crossed + 0.4e-9)
    assert NEVER.handover(tank) == math.inf


def test_bandwidth_of_a_two_sided_exponential():
    # growth at sigma from far below a distant limit, then a fall with tau = 1 / sigma, gives
    # exp(-|t| / tau), whose energy spectrum 1 / (1 + (2 pi df tau)^2)^2 is 10 dB down at
    # 2 pi df tau = sqrt(sqrt(10) - 1), so bw = sqrt(sqrt(10) - 1) / (pi tau) = 936.1 MHz for 0.5 ns
    tau = 0.5e-9
    sigma = 1 / tau
    tail = math.log(1e4) / sigma
    rt = 500.0
    tank = Tank(inductance=L, capacitance=C, capacitance_off=C, rt=rt, rd=tau / (2 * C), a_ol=1 + sigma * 2 * rt * C,
                kick=1e-4, limit=1e3)
    assert tank.sigma == pytest.approx(sigma)
    t, v, env = model_burst(tank, NEVER, Buffer(1.0, 1e4), Timing(tail=tail, gap=0.0))
    found = spectrum_figures(t, v)
    assert found["bw_mhz"] == pytest.approx(math.sqrt(math.sqrt(10) - 1) / (math.pi * tau) / 1e6, rel=0.01)
    assert found["fc_ghz"] == pytest.approx(4.2, rel=0.005)


def test_handover_holds_the_peak_at_the_top_limit():
    # a long tail after the handover settles at the top limit whatever the growth limit
    tank = Tank(inductance=L, capacitance=C, capacitance_off=C, rt=400.0, rd=200.0, a_ol=2.7, kick=0.035, limit=2.0)
    level = Level(top_limit=0.42, trip=0.21, delay=0.2e-9, lag=0.05e-9)
    _, _, env = model_burst(tank, level, Buffer(1.0, 100.0), Timing(tail=6e-9, gap=0.05e-9))
    assert env[int((0.5e-9 + 6e-9) / 1e-12)] == pytest.approx(0.42, rel=0.01)
    _, _, grown = model_burst(tank, NEVER, Buffer(1.0, 100.0), Timing(tail=6e-9, gap=0.05e-9))
    assert grown.max() == pytest.approx(2.0, rel=0.01)


def test_compression_limits_the_antenna():
    tank = Tank(inductance=L, capacitance=C, capacitance_off=C, rt=400.0, rd=200.0, a_ol=2.7, kick=0.03, limit=0.8)
    _, linear, _ = model_burst(tank, NEVER, Buffer(0.25, 100.0), Timing(tail=1.9e-9, gap=0.05e-9))
    _, limited, _ = model_burst(tank, NEVER, Buffer(0.25, 0.1), Timing(tail=1.9e-9, gap=0.05e-9))
    assert np.max(linear) == pytest.approx(0.25 * 0.8, rel=0.02)
    assert np.max(limited) == pytest.approx(0.1 * math.tanh(0.25 * 0.8 / 0.1), rel=0.02)


def test_carrier_moves_to_the_decay_frequency():
    from model.fit import ring_frequency
    tank = Tank(inductance=L, capacitance=C, capacitance_off=0.9 * C, rt=400.0, rd=200.0, a_ol=2.7, kick=0.03,
                limit=0.8)
    t, v, _ = model_burst(tank, NEVER, Buffer(0.25, 100.0), Timing(tail=1.9e-9, gap=0.05e-9))
    assert ring_frequency(t, v, 1e-9, 1.9e-9) == pytest.approx(4.2e9, rel=2e-3)
    assert ring_frequency(t, v, 2.1e-9, 3e-9) == pytest.approx(4.2e9 / math.sqrt(0.9), rel=2e-3)
    # no phase step where the tail opens
    step = np.flatnonzero(t > 1.9e-9)[0]
    assert abs(v[step] - v[step - 1]) < 0.25 * 0.8 * 2 * math.pi * 4.5e9 * 1e-12 * 1.5

import math
from dataclasses import dataclass

import numpy as np

from measure.pulse import TOP_MARGIN
from model.envelope import burst_envelope, crossing_time

# the comparator's trip as a share of the level, as the level cell is sized
TRIP_SHARE = 0.6


@dataclass
class Tank:
    """the tank with the tail conducting (capacitance) and after it (capacitance_off); the growth runs from
    the kick toward limit, the limit of the growth and top currents together"""
    inductance: float
    capacitance: float
    capacitance_off: float
    rt: float
    rd: float
    a_ol: float
    kick: float
    limit: float

    @property
    def sigma(self):
        return (self.a_ol - 1) / (2 * self.rt * self.capacitance)

    @property
    def tau_top(self):
        return 2 * self.rt * self.capacitance

    @property
    def tau_open(self):
        return 2 * self.rt * self.capacitance_off

    @property
    def tau_fall(self):
        return 2 * self.rd * self.capacitance_off

    @property
    def frequency(self):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance))

    @property
    def frequency_off(self):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance_off))

    @property
    def sw1_share(self):
        # R_D = R_T || R_SW1, so R_T / R_SW1 = R_T / R_D - 1
        return self.rt / self.rd - 1


@dataclass
class Level:
    """the handover: LVL rises delay after the envelope crosses trip, and the tail passes to the top
    current lag after LVL; delay is infinite where LVL never rose in the block run"""
    top_limit: float
    trip: float
    delay: float
    lag: float

    @property
    def level(self):
        return self.top_limit / TOP_MARGIN

    def lvl_time(self, tank):
        return max(crossing_time(tank.kick, tank.limit, tank.sigma, self.trip) + self.delay, 0.0)

    def handover(self, tank):
        return self.lvl_time(tank) + self.lag


@dataclass
class Buffer:
    gain: float
    v_sat: float

    def __call__(self, env):
        return self.v_sat * np.tanh(self.gain * np.asarray(env) / self.v_sat)


@dataclass
class Timing:
    tail: float
    gap: float


def model_burst(tank, level, buffer, timing, step=1e-12, lead=0.5e-9, floor=1e-5):
    """differential antenna voltage of one burst, on a uniform grid that starts lead before the tail"""
    end = timing.tail + timing.gap + tank.tau_fall * math.log(1 / floor)
    t = np.arange(-lead, end, step)
    env = burst_envelope(t, tank.kick, tank.limit, tank.sigma, level.handover(tank), level.top_limit, tank.tau_top,
                         timing.tail, tank.tau_open, timing.gap, tank.tau_fall)

    # the carrier moves to the decay's frequency when the tail opens, with no phase step
    phase = 2 * math.pi * np.where(t <= timing.tail, tank.frequency * t,
                                   tank.frequency * timing.tail + tank.frequency_off * (t - timing.tail))
    return t, buffer(env) * np.cos(phase), env

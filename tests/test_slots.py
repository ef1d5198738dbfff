import math

import numpy as np
import pytest

from measure import MeasureError
from measure.slots import slot_errors, spread_db, spread_pct

SLOT = 20e-9
DELAY = 0.3e-9
PHASE_DELAY = 1e-9
CARRIERS = {0: 3.8e9, 2: 4.6e9}


def train(tri, bursts, phases, carriers=None):
    # each burst is 0.2 V peak, 0.3 ns late, with its carrier phase set at the phase point
    count = len(bursts)
    t = np.arange(0.0, count * SLOT + 10e-9, 0.5e-12)
    v = np.zeros_like(t)
    slots = [5e-9 + k * SLOT for k in range(count)]
    carriers = carriers or [4.2e9] * count
    for start, present, phase, carrier in zip(slots, bursts, phases, carriers):
        if present:
            at = start + PHASE_DELAY
            shape = 0.2 * tri(t, start + DELAY, 1e-9, 1e-9)
            v += shape * np.cos(2 * np.pi * carrier * (t - at) + math.radians(phase))
    return t, v, slots


def test_clean_train(tri):
    bits = [1, 0, 1, 1, 0, 1, 1, 1]
    t, v, slots = train(tri, bits, [30.0] * 8)
    errors, details = slot_errors(t, v, slots, bits)
    assert errors == 0
    assert [detail["reason"] for detail in details] == [None] * 8
    assert details[0]["peak"] == pytest.approx(0.2, rel=0.05)
    assert details[1]["peak"] < 0.05
    assert details[2]["phase"] == pytest.approx(30.0, abs=2.0)


def test_missing_extra_and_shifted(tri):
    bits = [1, 0, 1, 1, 0, 1, 1, 1]
    bursts = [1, 0, 0, 1, 1, 1, 1, 1]
    phases = [30.0, 30.0, 30.0, 30.0, 30.0, 70.0, 30.0, 15.0]
    t, v, slots = train(tri, bursts, phases)
    errors, details = slot_errors(t, v, slots, bits)
    assert errors == 3
    assert [detail["reason"] for detail in details] == [
        None, None, "missing", None, "extra", "phase", None, None]
    assert details[5]["phase_error"] == pytest.approx(40.0, abs=2.0)
    assert details[7]["phase_error"] == pytest.approx(-15.0, abs=2.0)


def test_phase_difference_wraps(tri):
    bits = [1, 1, 1]
    t, v, slots = train(tri, bits, [175.0, 190.0, 150.0])
    errors, details = slot_errors(t, v, slots, bits)
    assert errors == 1
    assert details[1]["phase_error"] == pytest.approx(15.0, abs=2.0)
    assert details[2]["reason"] == "phase"
    assert details[2]["phase_error"] == pytest.approx(-25.0, abs=2.0)


def test_band_change_takes_its_own_reference(tri):
    bits = [1, 1, 0, 1, 1, 1]
    bands = [0, 0, 0, 2, 2, 2]
    phases = [10.0, 10.0, 10.0, 120.0, 120.0, 120.0]
    carriers = [CARRIERS[band] for band in bands]
    t, v, slots = train(tri, bits, phases, carriers)

    errors, details = slot_errors(t, v, slots, bits, band_of_slot=bands)
    assert errors == 0
    assert details[4]["phase"] == pytest.approx(120.0, abs=2.0)

    errors, details = slot_errors(t, v, slots, bits)
    assert errors == 3
    assert [detail["reason"] for detail in details[3:]] == ["phase"] * 3


def test_slot_arguments_are_checked(tri):
    bits = [1, 1]
    t, v, slots = train(tri, bits, [0.0, 0.0])
    with pytest.raises(MeasureError, match="do not match"):
        slot_errors(t, v, slots, [1, 1, 0])
    with pytest.raises(MeasureError, match="0 or 1"):
        slot_errors(t, v, slots, [1, 2])
    with pytest.raises(MeasureError, match="increasing"):
        slot_errors(t, v, slots[::-1], bits)
    with pytest.raises(MeasureError, match="do not fit"):
        slot_errors(t, v, [slots[0], t[-1] + 1e-9], bits)


def test_spread_ignores_order():
    values = [1.0, 1.1, 0.9]
    assert spread_pct(values) == pytest.approx(20.0)
    assert spread_pct(values[::-1]) == pytest.approx(20.0)
    assert spread_db(values) == pytest.approx(20 * math.log10(1.1 / 0.9))
    assert spread_db(values[::-1]) == pytest.approx(spread_db(values))
    assert spread_pct([4.2e9]) == 0.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [1.0, float("inf")]])
def test_spread_of_bad_values_raises(values):
    with pytest.raises(MeasureError):
        spread_pct(values)
    with pytest.raises(MeasureError):
        spread_db(values)


@pytest.mark.parametrize("values", [[0.0, 1.0], [-1.0, 1.0]])
def test_spread_db_needs_positive_values(values):
    with pytest.raises(MeasureError, match="positive"):
        spread_db(values)

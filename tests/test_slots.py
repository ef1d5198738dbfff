import math

import numpy as np
import pytest

from measure import MeasureError
from measure.slots import slot_errors, spread_db, spread_pct

SLOT = 20e-9
DELAY = 0.3e-9
CARRIERS = {0: 3.8e9, 2: 4.6e9}


def train(tri, bursts, phases, carriers=None, scales=None, envelope_shifts=None, burst_shifts=None):
    # each burst is 0.2 V peak times its scale, 0.3 ns late, with its carrier phase set at the data edge
    # an envelope shift moves the envelope alone, a burst shift moves envelope and carrier together
    count = len(bursts)
    t = np.arange(0.0, count * SLOT + 10e-9, 0.5e-12)
    v = np.zeros_like(t)
    slots = [5e-9 + k * SLOT for k in range(count)]
    carriers = carriers or [4.2e9] * count
    scales = scales or [1.0] * count
    envelope_shifts = envelope_shifts or [0.0] * count
    burst_shifts = burst_shifts or [0.0] * count
    for start, present, phase, carrier, scale, envelope_shift, burst_shift in zip(
            slots, bursts, phases, carriers, scales, envelope_shifts, burst_shifts):
        if present:
            shape = 0.2 * scale * tri(t, start + DELAY + envelope_shift + burst_shift, 1e-9, 1e-9)
            v += shape * np.cos(2 * np.pi * carrier * (t - start - burst_shift) + math.radians(phase))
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


def test_runt_is_one_error(tri):
    bits = [1, 1, 1, 1, 1, 1]
    scales = [1.0, 1.0, 1.0, 1 / 3, 1.0, 0.6]
    t, v, slots = train(tri, bits, [30.0] * 6, scales=scales)
    errors, details = slot_errors(t, v, slots, bits)
    assert errors == 1
    assert [detail["reason"] for detail in details] == [None, None, None, "runt", None, None]
    assert details[3]["share"] == pytest.approx(1 / 3, rel=0.05)
    assert details[5]["share"] == pytest.approx(0.6, rel=0.05)


def test_runt_is_judged_against_the_ones_alone(tri):
    # zeros outnumber the ones here, so a median over every slot would be zero
    bits = [1, 0, 0, 0, 0, 1, 1]
    scales = [1.0, 1.0, 1.0, 1.0, 1.0, 1 / 3, 1.0]
    t, v, slots = train(tri, bits, [30.0] * 7, scales=scales)
    errors, details = slot_errors(t, v, slots, bits)
    assert errors == 1
    assert details[5]["reason"] == "runt"


def test_zero_is_judged_at_one_percent_of_the_median(tri):
    bursts = [1, 1, 1, 1, 1]
    bits = [1, 0, 1, 0, 1]
    scales = [1.0, 0.02, 1.0, 0.005, 1.0]
    t, v, slots = train(tri, bursts, [30.0] * 5, scales=scales)
    errors, details = slot_errors(t, v, slots, bits)
    assert errors == 1
    assert [detail["reason"] for detail in details] == [None, "extra", None, None, None]


def test_phase_slip_is_one_error(tri):
    bits = [1, 1, 1, 1, 1, 1]
    phases = [-60.0, -60.0, -60.0, -20.0, -60.0, -60.0]
    t, v, slots = train(tri, bits, phases)
    errors, details = slot_errors(t, v, slots, bits)
    assert errors == 1
    assert [detail["reason"] for detail in details] == [None, None, None, "phase", None, None]
    assert details[3]["phase_error"] == pytest.approx(40.0, abs=2.0)
    assert details[2]["frequency"] == pytest.approx(4.2e9, rel=0.01)


def test_late_envelope_with_a_coherent_carrier_is_no_error(tri):
    # 20 ps of peak time is 30 degrees of carrier at 4.2 GHz, which the edge reference takes off
    bits = [1, 1, 1]
    t, v, slots = train(tri, bits, [30.0] * 3, envelope_shifts=[0.0, 20e-12, -20e-12])
    errors, details = slot_errors(t, v, slots, bits)
    assert errors == 0
    assert details[1]["peak_time"] - slots[1] - (details[0]["peak_time"] - slots[0]) == pytest.approx(20e-12, abs=2e-12)
    assert details[1]["phase_error"] == pytest.approx(0.0, abs=2.0)
    assert details[2]["phase_error"] == pytest.approx(0.0, abs=2.0)


def test_late_burst_is_a_phase_error(tri):
    # envelope and carrier 20 ps late on the data edge lag by 30.2 degrees at 4.2 GHz
    bits = [1, 1, 1]
    t, v, slots = train(tri, bits, [30.0] * 3, burst_shifts=[0.0, 20e-12, 0.0])
    errors, details = slot_errors(t, v, slots, bits)
    assert errors == 1
    assert details[1]["reason"] == "phase"
    assert details[1]["phase_error"] == pytest.approx(-30.24, abs=2.0)


def test_run_without_ones_fails(tri):
    bits = [0, 0, 0]
    t, v, slots = train(tri, bits, [0.0] * 3)
    with pytest.raises(MeasureError, match="no ones"):
        slot_errors(t, v, slots, bits)


def test_run_without_bursts_fails(tri):
    t, v, slots = train(tri, [0, 0, 0], [0.0] * 3)
    with pytest.raises(MeasureError, match="no bursts"):
        slot_errors(t, v, slots, [1, 0, 1])


def test_nan_fails(tri):
    bits = [1, 1, 1]
    t, v, slots = train(tri, bits, [0.0] * 3)
    v[len(v) // 2] = float("nan")
    with pytest.raises(MeasureError, match="NaN"):
        slot_errors(t, v, slots, bits)
    t, v, slots = train(tri, bits, [0.0] * 3)
    with pytest.raises(MeasureError, match="finite"):
        slot_errors(t, v, [slots[0], float("nan"), slots[2]], bits)


def test_slots_outside_the_data_fail(tri):
    bits = [1, 1, 1]
    t, v, slots = train(tri, bits, [0.0] * 3)
    with pytest.raises(MeasureError, match="do not fit"):
        slot_errors(t, v, [t[0] - 1e-9] + slots[1:], bits)
    with pytest.raises(MeasureError, match="do not fit"):
        slot_errors(t, v, slots[:2] + [t[-1]], bits)


def test_burst_cut_by_the_end_of_the_data_fails(tri):
    bits = [1, 1, 1]
    t, v, slots = train(tri, bits, [0.0] * 3)
    keep = t < slots[2] + DELAY + 0.8e-9
    with pytest.raises(MeasureError, match="cut"):
        slot_errors(t[keep], v[keep], slots, bits)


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

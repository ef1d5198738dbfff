import math

import numpy as np
import pytest

from measure import MeasureError, train, tx

STEP = 5e-12
CARRIERS = {0: 3.8e9, 2: 4.6e9}


def write_wrdata(path, columns):
    names = list(columns)
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.column_stack([columns[name] for name in names]), fmt="%.9e")


def burst(t, tri, start, scale=1.0, carrier=4.2e9, phase=0.0):
    shape = 0.1 * scale * tri(t, start + 0.5e-9, 1.0e-9, 1.0e-9)
    return shape * np.sin(2 * np.pi * carrier * (t - start) + math.radians(phase))


def run_train(folder, tri, scales):
    t = np.arange(1.99e-6, 3.41e-6, STEP)
    out = np.zeros_like(t)
    for slot, bit in enumerate(train.BITS):
        if bit:
            out += burst(t, tri, train.FIRST + slot * train.PERIOD, scales.get(slot, 1.0))
    current = np.full_like(t, 0.3e-3)
    write_wrdata(folder / "train.txt", {"time": t, "v(outp)": out / 2, "v(outn)": -out / 2, "i(vsup)": -current})


def run_tx(folder, tri, phases, pulses=len(tx.BITS)):
    # data pulses 40 ns apart, each one's burst on its own code's carrier
    t = np.arange(0.0, 40e-9 * (len(tx.BITS) + 1), STEP)
    out = np.zeros_like(t)
    data = np.zeros_like(t)
    for slot, (bit, band) in enumerate(zip(tx.BITS, tx.BANDS)):
        start = 20e-9 + 40e-9 * slot
        if slot < pulses:
            data[(t >= start) & (t < start + 2e-9)] = 1.8
        if bit:
            out += burst(t, tri, start, carrier=CARRIERS[band], phase=phases.get(slot, 0.0))
    write_wrdata(folder / "tx.txt", {"time": t, "v(outp)": out / 2, "v(outn)": -out / 2, "v(data)": data})


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return tmp_path


def test_train_counts_a_runt(bench, tri):
    # a runt of 33 mV, far above any fixed presence floor of a few mV
    run_train(bench, tri, {7: 1 / 3})
    assert train.figures()["errors"] == 1


def test_train_of_full_bursts_is_clean(bench, tri):
    run_train(bench, tri, {7: 0.6})
    assert train.figures()["errors"] == 0


def test_tx_counts_a_phase_slip_on_its_own_code(bench, tri):
    run_tx(bench, tri, {5: 40.0})
    assert tx.figures()["errors"] == 1


def test_tx_takes_a_reference_for_each_code(bench, tri):
    # code 2 runs 90 degrees from code 0, which is no error
    run_tx(bench, tri, {4: 90.0, 5: 90.0, 6: 90.0, 8: 90.0, 9: 90.0})
    assert tx.figures()["errors"] == 0


def test_tx_needs_every_data_pulse(bench, tri):
    run_tx(bench, tri, {}, pulses=len(tx.BITS) - 1)
    with pytest.raises(MeasureError, match="data pulses found"):
        tx.figures()

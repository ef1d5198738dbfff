import math

import numpy as np
import pytest

from measure import MeasureError
from model import decks
from model.bench import block_fit, transmitter
from model.burst import Buffer
from model.drives import fit_drives
from model.envelope import burst_envelope
from model.noise import jitter, read_echoed, thermal_rms
from model.spice import check_log

STEP = 2e-12
VDD = 1.8
CARRIER = 4.2e9
SIGMA = 2.6e9
KICK = 0.025
LEVEL = 0.75
TAU_OPEN = 0.55e-9
TAU_FALL = 0.3e-9
BUFFER = Buffer(0.28, 0.2)


def drive(t, edges, high=True):
    # a logic drive that toggles at each of edges, starting high or low
    level = np.full_like(t, VDD if high else 0.0)
    for k, edge in enumerate(edges):
        level[t >= edge] = 0.0 if (k % 2 == 0) == high else VDD
    return level


def fit_run(path, shift=20e6, gain=1.1, decay_shift=200e6):
    t = np.arange(0.0, 66e-9, STEP)
    tank = np.zeros_like(t)
    out = np.zeros_like(t)
    a_edges, b_edges = [], []
    for start, hold, frequency, scale in ((3e-9, 0.06e-9, CARRIER, 1.0), (25e-9, 10e-9, CARRIER, 1.0),
                                          (47e-9, 0.06e-9, CARRIER + shift, gain)):
        tail = 1.98e-9
        a_edges += [start - 0.12e-9, start + tail + hold]
        b_edges += [start, start + tail]
        x = t - start
        env = burst_envelope(x, KICK, LEVEL, SIGMA, tail, TAU_OPEN, hold, TAU_FALL)
        # the decay rings decay_shift above the burst from the tail's end
        phase = np.where(x <= tail, frequency * x, frequency * tail + (frequency + decay_shift) * (x - tail))
        carrier = np.cos(2 * math.pi * phase)
        tank += env * carrier
        out += scale * BUFFER(np.interp(x - 20e-12, x, env)) * carrier
    with open(path, "w") as stream:
        stream.write("time v(lp) v(ln) v(outp) v(outn) v(a) v(b)\n")
        columns = [t, 1.1 + tank / 2, 1.1 - tank / 2, 1.5 + out / 2, 1.5 - out / 2,
                   drive(t, a_edges, high=True), drive(t, b_edges, high=False)]
        np.savetxt(stream, np.column_stack(columns), fmt="%.9e")
    return path


def test_block_fit_of_known_parameters(tmp_path):
    tank, buffer, pushing = block_fit(fit_run(tmp_path / "fit.txt"), VDD)
    c = 1 / (2e-9 * (2 * math.pi * CARRIER) ** 2)
    c_off = 1 / (2e-9 * (2 * math.pi * (CARRIER + 200e6)) ** 2)
    assert tank.capacitance == pytest.approx(c, rel=0.005)
    assert tank.capacitance_off == pytest.approx(c_off, rel=0.005)
    assert tank.rt == pytest.approx(TAU_OPEN / (2 * c_off), rel=0.04)
    assert tank.rd == pytest.approx(TAU_FALL / (2 * c_off), rel=0.04)
    assert tank.a_ol == pytest.approx(1 + SIGMA * TAU_OPEN * c / c_off, rel=0.04)
    assert tank.kick == pytest.approx(KICK, rel=0.15)
    assert tank.level == pytest.approx(LEVEL, rel=0.03)
    assert buffer.gain == pytest.approx(BUFFER.gain, rel=0.05)
    assert pushing["pushing_mhz_per_v"] == pytest.approx(200, rel=0.05)
    assert pushing["peak_db_per_v"] == pytest.approx(20 * math.log10(1.1) / 0.1, rel=0.05)


def test_block_fit_of_a_truncated_run(cases):
    with pytest.raises(MeasureError, match="truncated"):
        block_fit(cases / "model_fit_truncated.txt", VDD)


def test_block_fit_of_a_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        block_fit(tmp_path / "fit.txt", VDD)


def transmitter_run(path, names="time v(outp) v(outn) v(xdut.a) v(xdut.ab) v(xdut.b) v(xdut.bb) v(xdut.buf_en)"):
    t = np.arange(0.0, 12e-9, STEP)
    env = burst_envelope(t - 2e-9, KICK, LEVEL, SIGMA, 1.9e-9, TAU_OPEN, 0.1e-9, TAU_FALL)
    out = BUFFER(env) * np.cos(2 * math.pi * CARRIER * t)
    a = drive(t, [1.9e-9, 4.0e-9], high=True)
    b = drive(t, [2e-9, 3.9e-9], high=False)
    buf_en = drive(t, [1.8e-9, 7e-9], high=False)
    with open(path, "w") as stream:
        stream.write(names + "\n")
        np.savetxt(stream, np.column_stack([t, out / 2, -out / 2, a, VDD - a, b, VDD - b, buf_en]), fmt="%.9e")
    return path


def test_transmitter_timing(tmp_path):
    t, out, tail_on, timing = transmitter(transmitter_run(tmp_path / "transmitter.txt"), VDD)
    assert tail_on == pytest.approx(2e-9, abs=2e-12)
    assert timing.tail == pytest.approx(1.9e-9, abs=4e-12)
    assert timing.gap == pytest.approx(0.1e-9, abs=4e-12)
    assert np.max(out) == pytest.approx(BUFFER(LEVEL), rel=0.02)


def test_transmitter_drives_replayed_at_each_burst(tmp_path):
    sources = fit_drives(transmitter_run(tmp_path / "transmitter.txt"), VDD)
    assert [source.split()[0] for source in sources] == [f"v{name}" for name in decks.DRIVES]
    a = np.array([float(x) for line in sources[0].splitlines()[1:-1] for x in line[1:].split()])
    t, v = a[0::2], a[1::2]
    opening, hold, high = decks.BURSTS[0], decks.BURSTS[1], decks.BURSTS[2]
    # SW1 opens at each burst, closes 2.1 ns later, and 2.1 ns plus the hold later in burst 2
    assert np.interp(opening - 0.05e-9, t, v) == pytest.approx(VDD)
    assert np.interp(opening + 0.05e-9, t, v) == pytest.approx(0.0)
    assert np.interp(opening + 2.2e-9, t, v) == pytest.approx(VDD)
    assert np.interp(hold + 2.2e-9, t, v) == pytest.approx(0.0)
    assert np.interp(hold + 2.2e-9 + decks.SW1_HELD, t, v) == pytest.approx(VDD)
    assert np.interp(high + 2.2e-9, t, v) == pytest.approx(VDD + decks.SUPPLY_STEP)


def test_transmitter_without_the_sw1_drive(tmp_path):
    path = transmitter_run(tmp_path / "transmitter.txt",
                           "time v(outp) v(outn) v(lp) v(xdut.ab) v(xdut.b) v(xdut.bb) v(xdut.buf_en)")
    with pytest.raises(MeasureError, match="xdut.a is absent"):
        transmitter(path, VDD)


def test_noise_log(cases):
    found = read_echoed(cases / "model_noise_good.log", ["tank_noise_v", "poly_noise_v"])
    assert found == {"tank_noise_v": pytest.approx(7.766326e-05), "poly_noise_v": pytest.approx(6.433679e-05)}


@pytest.mark.parametrize("name, message", [
    ("model_noise_stopped.log", "poly_noise_v not printed"),
    ("model_noise_garbled.log", "tank_noise_v not printed"),
    ("model_noise_absent.log", "simulation log is missing"),
])
def test_noise_log_that_cannot_give_a_figure(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        read_echoed(cases / name, ["tank_noise_v", "poly_noise_v"])


def test_simulation_errors_in_the_log(cases):
    check_log(cases / "model_noise_good.log")
    with pytest.raises(MeasureError, match="line 4: Error: unknown subckt"):
        check_log(cases / "model_ngspice_error.log")


def test_kt_over_c_and_jitter():
    # 1 pF at 27 C holds 64.4 uV
    assert thermal_rms(27.0, 1e-12) == pytest.approx(64.36e-6, rel=1e-3)
    # 77.7 uV against a 21.3 mV kick at 4.19 GHz: 3.65 mrad, 138.5 fs
    assert jitter(77.7e-6, 21.3e-3, 4.19e9) == pytest.approx(138.5e-15, rel=0.005)
    with pytest.raises(MeasureError, match="must be positive"):
        jitter(77.7e-6, 0.0, 4.19e9)


def test_pulse_deck_taken_with_absolute_includes(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "pulse.sp").write_text(
        "pulse: title\n.param vdd=1.8 band=0\n.include cells/meaflick.spice\nxdut a b meaflick\n.end\n")
    body = decks.transmitter_body(tmp_path)
    assert "pulse: title" not in body
    assert f".include {tmp_path / 'cells' / 'meaflick.spice'}" in body
    assert "wrdata transmitter.txt v(outp) v(outn) v(xdut.a) v(xdut.ab) v(xdut.b) v(xdut.bb) v(xdut.buf_en)" in body
    assert ".end\n" not in body


def test_pulse_deck_missing(tmp_path):
    with pytest.raises(MeasureError, match="pulse bench's deck is missing"):
        decks.transmitter_body(tmp_path)


def test_corner_parameters_win_over_deck_defaults(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.spice\n.param vdd=1.62\n.param band=2.0\n")
    text = decks.deck("title", header, tmp_path / "cells.spice", tmp_path / "kit.spice", ".param vdd=1.8 band=0\n")
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines.index(".param vdd=1.62") > lines.index(".param vdd=1.8 band=0")
    assert lines[-1] == ".end"

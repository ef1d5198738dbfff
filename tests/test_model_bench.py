import math
import sys

import numpy as np
import pytest

from measure import MeasureError
from model import decks
from model.bench import block_fit, transmitter
from model.burst import Buffer
from model.drives import fit_drives
from model.envelope import burst_envelope, crossing_time, growth
from model.fit import capacitance
from model.noise import jitter, read_echoed, thermal_rms
from model.spice import check_log

STEP = 2e-12
VDD = 1.8
CARRIER = 4.2e9
SIGMA = 3e9
KICK = 0.035
LIMIT = 0.9
TOP_LIMIT = 0.42
TAU_OPEN = 0.55e-9
TAU_FALL = 0.3e-9
DELAY = 0.3e-9
LAG = 0.1e-9
TAIL = 1.98e-9
BUFFER = Buffer(0.28, 0.2)

# the synthetic fit run's bursts, in the fit deck's order: recorded, SW1 held open, stepped supply, long top
FIT_BURSTS = ((3e-9, 0.06e-9, 0.0, False), (25e-9, 10e-9, 0.0, False), (47e-9, 0.06e-9, 0.0, True),
              (66e-9, 0.06e-9, 4e-9, False))


def drive(t, edges, high=True):
    # a logic drive that toggles at each of edges, starting high or low
    level = np.full_like(t, VDD if high else 0.0)
    for k, edge in enumerate(edges):
        level[t >= edge] = 0.0 if (k % 2 == 0) == high else VDD
    return level


def off_capacitance(decay_shift=200e6):
    return 1 / (2e-9 * (2 * math.pi * (CARRIER + decay_shift)) ** 2)


def fit_run(path, shift=20e6, gain=1.1, decay_shift=200e6, lvl=True, names=None):
    t = np.arange(0.0, 90e-9, STEP)
    tank = np.zeros_like(t)
    out = np.zeros_like(t)
    a_edges, b_edges, lvl_edges = [], [], []
    c = capacitance(CARRIER, 2e-9)
    tau_top = TAU_OPEN * c / off_capacitance(decay_shift)
    handover = crossing_time(KICK, LIMIT, SIGMA, 0.5 * TOP_LIMIT) + DELAY + LAG
    for start, hold, longer, stepped in FIT_BURSTS:
        frequency, scale = (CARRIER + shift, gain) if stepped else (CARRIER, 1.0)
        tail = TAIL + longer
        a_edges += [start - 0.12e-9, start + tail + hold]
        b_edges += [start, start + tail]
        lvl_edges += [start + handover - LAG, start + tail + hold]
        x = t - start
        env = burst_envelope(x, KICK, LIMIT, SIGMA, handover if lvl else math.inf, TOP_LIMIT, tau_top, tail,
                             TAU_OPEN, hold, TAU_FALL)
        # the decay rings decay_shift above the burst from the tail's end
        phase = np.where(x <= tail, frequency * x, frequency * tail + (frequency + decay_shift) * (x - tail))
        carrier = np.cos(2 * math.pi * phase)
        tank += env * carrier
        out += scale * BUFFER(np.interp(x - 20e-12, x, env)) * carrier
    with open(path, "w") as stream:
        stream.write((names or "time v(lp) v(ln) v(outp) v(outn) v(a) v(b) v(lvl)") + "\n")
        columns = [t, 1.1 + tank / 2, 1.1 - tank / 2, 1.5 + out / 2, 1.5 - out / 2,
                   drive(t, a_edges, high=True), drive(t, b_edges, high=False),
                   drive(t, lvl_edges if lvl else [], high=False)]
        np.savetxt(stream, np.column_stack(columns), fmt="%.9e")
    return path


def test_block_fit_of_known_parameters(tmp_path):
    tank, level, buffer, pushing, lvl_ns = block_fit(fit_run(tmp_path / "fit.txt"), VDD)
    c = capacitance(CARRIER, 2e-9)
    c_off = off_capacitance()
    assert tank.capacitance == pytest.approx(c, rel=0.005)
    assert tank.capacitance_off == pytest.approx(c_off, rel=0.005)
    assert tank.rt == pytest.approx(TAU_OPEN / (2 * c_off), rel=0.04)
    assert tank.rd == pytest.approx(TAU_FALL / (2 * c_off), rel=0.04)
    assert tank.a_ol == pytest.approx(1 + SIGMA * TAU_OPEN * c / c_off, rel=0.05)
    assert tank.kick == pytest.approx(KICK, rel=0.15)
    assert tank.limit == pytest.approx(LIMIT, rel=0.05)
    assert buffer.gain == pytest.approx(BUFFER.gain, rel=0.05)
    assert pushing["pushing_mhz_per_v"] == pytest.approx(200, rel=0.05)
    assert pushing["peak_db_per_v"] == pytest.approx(20 * math.log10(1.1) / 0.1, rel=0.05)

    # the long top's limit, the level under it, and the handover
    assert level.top_limit == pytest.approx(TOP_LIMIT, rel=0.01)
    assert level.level == pytest.approx(0.35, rel=0.01)
    assert level.trip == pytest.approx(0.21, rel=0.01)
    assert level.delay == pytest.approx(DELAY, abs=25e-12)
    assert level.lag == pytest.approx(LAG, abs=25e-12)
    assert lvl_ns == pytest.approx((crossing_time(KICK, LIMIT, SIGMA, 0.21) + DELAY) * 1e9, abs=0.005)
    assert level.lvl_time(tank) == pytest.approx(lvl_ns * 1e-9, abs=25e-12)


def test_block_fit_where_lvl_never_rises(tmp_path):
    tank, level, _, _, lvl_ns = block_fit(fit_run(tmp_path / "fit.txt", lvl=False), VDD)
    assert lvl_ns is None
    assert level.handover(tank) == math.inf
    assert tank.limit == pytest.approx(LIMIT, rel=0.05)


def test_block_fit_with_a_top_too_short_to_settle(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "FIT_BURSTS", FIT_BURSTS[:3] + ((66e-9, 0.06e-9, 0.5e-9, False),))
    with pytest.raises(MeasureError, match="not settled"):
        block_fit(fit_run(tmp_path / "fit.txt"), VDD)


def test_block_fit_with_a_burst_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "FIT_BURSTS", FIT_BURSTS[:3])
    with pytest.raises(MeasureError, match="expected 4 rising edges, found 3"):
        block_fit(fit_run(tmp_path / "fit.txt"), VDD)


def test_block_fit_of_a_truncated_run(tmp_path):
    path = fit_run(tmp_path / "fit.txt")
    text = path.read_text()
    path.write_text(text[:len(text) // 2].rstrip("\n").rsplit(" ", 3)[0] + "\n")
    with pytest.raises(MeasureError, match="the last row is truncated"):
        block_fit(path, VDD)


def test_block_fit_of_a_run_without_lvl(cases):
    # a fit run from before the handover, whose deck did not write LVL
    with pytest.raises(MeasureError, match="column lvl is absent"):
        block_fit(cases / "model_fit_truncated.txt", VDD)


def test_block_fit_with_a_garbled_lvl(tmp_path):
    path = fit_run(tmp_path / "fit.txt")
    lines = path.read_text().splitlines()
    fields = lines[3000].split()
    lines[3000] = " ".join(fields[:-1] + ["1.8e+00x"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 3001 holds '1.8e\\+00x'"):
        block_fit(path, VDD)


def test_block_fit_of_a_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        block_fit(tmp_path / "fit.txt", VDD)


def transmitter_run(path, names="time v(outp) v(outn) v(xdut.a) v(xdut.ab) v(xdut.b) v(xdut.bb) v(xdut.buf_en)"):
    t = np.arange(0.0, 12e-9, STEP)
    env = burst_envelope(t - 2e-9, KICK, LIMIT, SIGMA, math.inf, TOP_LIMIT, TAU_OPEN, 1.9e-9, TAU_OPEN, 0.1e-9,
                         TAU_FALL)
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
    assert np.max(out) == pytest.approx(BUFFER(growth(1.9e-9, KICK, LIMIT, SIGMA)), rel=0.02)


def source_points(source):
    numbers = np.array([float(x) for line in source.splitlines()[1:-1] for x in line[1:].split()])
    return numbers[0::2], numbers[1::2]


def test_transmitter_drives_replayed_at_each_burst(tmp_path):
    sources = fit_drives(transmitter_run(tmp_path / "transmitter.txt"), VDD)
    assert [source.split()[0] for source in sources] == [f"v{name}" for name in decks.DRIVES]
    t, a = source_points(sources[0])
    tb, b = source_points(sources[2])
    fit, held, top, high = decks.FIT_BURST, decks.OPEN_BURST, decks.TOP_BURST, decks.STEPPED_BURST
    # SW1 opens at each burst, closes 2.1 ns later, and 2.1 ns plus the hold later in the open burst
    for start in decks.BURSTS:
        assert np.interp(start - 0.05e-9, t, a) == pytest.approx(VDD * (1 + (start == high) * decks.SUPPLY_STEP / VDD))
        assert np.interp(start + 0.05e-9, t, a) == pytest.approx(0.0)
    assert np.interp(fit + 2.2e-9, t, a) == pytest.approx(VDD)
    assert np.interp(held + 2.2e-9, t, a) == pytest.approx(0.0)
    assert np.interp(held + 2.2e-9 + decks.SW1_HELD, t, a) == pytest.approx(VDD)
    assert np.interp(high + 2.2e-9, t, a) == pytest.approx(VDD + decks.SUPPLY_STEP)
    # the tail runs 0.1 to 2.0 ns, and the long top's runs on for TOP_HELD with SW1 open behind it
    assert np.interp(fit + 1.95e-9, tb, b) == pytest.approx(VDD)
    assert np.interp(fit + 2.05e-9, tb, b) == pytest.approx(0.0)
    assert np.interp(top + 1.95e-9 + decks.TOP_HELD, tb, b) == pytest.approx(VDD)
    assert np.interp(top + 2.05e-9 + decks.TOP_HELD, tb, b) == pytest.approx(0.0)
    assert np.interp(top + 2.05e-9 + decks.TOP_HELD, t, a) == pytest.approx(0.0)
    assert np.interp(top + 2.2e-9 + decks.TOP_HELD, t, a) == pytest.approx(VDD)


def test_transmitter_drives_out_of_order(tmp_path):
    path = transmitter_run(tmp_path / "transmitter.txt",
                           "time v(outp) v(outn) v(xdut.b) v(xdut.ab) v(xdut.a) v(xdut.bb) v(xdut.buf_en)")
    with pytest.raises(MeasureError, match="in that order"):
        fit_drives(path, VDD)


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


def test_gmin_fallback_that_completes_passes_and_one_that_fails_does_not(cases):
    # dynamic gmin stepping failed, true gmin stepping solved the operating point
    check_log(cases / "model_gmin_fallback.log")
    # every fallback failed: the first failure is reported
    with pytest.raises(MeasureError, match="line 7: Warning: Dynamic gmin stepping failed"):
        check_log(cases / "model_gmin_failed.log")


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

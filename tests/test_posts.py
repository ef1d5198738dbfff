import numpy as np
import pytest

from measure import MeasureError
from measure.bench import edge_times, emit, run_folder, single_edge
from measure import bandchange, energy_split, pulse, train

STEP = 2e-12


def square(t, edges):
    level = np.zeros_like(t)
    for rise, fall in edges:
        level[(t >= rise) & (t < fall)] = 1.8
    return level


def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, rows, fmt="%.9e")


def test_edges_in_both_directions():
    t = np.arange(0.0, 10e-9, STEP)
    drive = square(t, [(2e-9, 4e-9), (6e-9, 7e-9)])
    assert edge_times(t, drive, 0.9, True) == pytest.approx([2e-9, 6e-9], abs=STEP)
    assert edge_times(t, drive, 0.9, False) == pytest.approx([4e-9, 7e-9], abs=STEP)
    with pytest.raises(MeasureError, match="found 2"):
        single_edge(t, drive, 0.9, True, "drive")
    with pytest.raises(MeasureError, match="found 0"):
        single_edge(t, np.zeros_like(t), 0.9, False, "drive")


def test_emit_refuses_nan(capsys):
    emit({"fc_ghz": 4.2})
    assert capsys.readouterr().out == "fc_ghz = 4.2\n"
    with pytest.raises(MeasureError, match="not a finite"):
        emit({"bw_mhz": float("nan")})


def test_run_folder_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        run_folder()


def pulse_run(folder, tri, carrier=4.2e9, fall_carrier=None, a_falls=((1.35e-9, 2.76e-9),), lvl_at=2.2e-9,
              quiet_until=0.0):
    t = np.arange(0.0, 13e-9, STEP)
    # carrier phase runs on through a step from the rise's frequency to the fall's at tail-off
    fall_carrier = carrier if fall_carrier is None else fall_carrier
    phase = 2 * np.pi * np.where(t < 2.7e-9, carrier * t, carrier * 2.7e-9 + fall_carrier * (t - 2.7e-9))
    out = 0.1 * tri(t, 1.5e-9, 1.2e-9, 0.6e-9) * np.sin(phase) * (t >= quiet_until)
    tank = 6 * out
    # the reference core holds 0.48 V from 2.3 ns to its tail's end at 7 ns
    ref = 0.48 * np.clip((t - 1.8e-9) / 0.5e-9, 0, 1) * (t < 7e-9) * np.sin(2 * np.pi * carrier * t)
    write_wrdata(folder / "pulse.txt", {
        "time": t, "v(outp)": out / 2 + 1.5, "v(outn)": -out / 2 + 1.5, "v(lp)": tank / 2 + 1.1,
        "v(ln)": -tank / 2 + 1.1, "v(data)": square(t, [(1.0e-9, 3.0e-9)]),
        "v(xdut.a)": 1.8 - square(t, a_falls), "v(xdut.b)": square(t, [(1.5e-9, 2.7e-9)]),
        "v(xdut.lvl)": square(t, [(lvl_at, 2.8e-9)]), "v(ref_lp)": ref / 2 + 1.1, "v(ref_ln)": -ref / 2 + 1.1,
        "v(ref_b)": square(t, [(1.8e-9, 7e-9)]),
    })


def pulse_figures(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return pulse.figures()


def test_pulse_figures_of_a_known_burst(tmp_path, monkeypatch, tri):
    pulse_run(tmp_path, tri)
    found = pulse_figures(tmp_path, monkeypatch)
    assert found["fc_ghz"] == pytest.approx(4.2, rel=0.01)
    assert found["rise_fall"] == pytest.approx(2.0, rel=0.05)
    # the carrier need not peak with the envelope
    assert 180 < found["vpp_mv"] <= 200
    assert 1080 < found["tank_vpp_mv"] <= 1200
    assert found["cm_err_mv"] == pytest.approx(0, abs=1)


def test_pulse_level_figures_of_a_known_burst(tmp_path, monkeypatch, tri):
    pulse_run(tmp_path, tri)
    found = pulse_figures(tmp_path, monkeypatch)
    # level 0.48 V / 1.2; the tank is 0.6 V when SW2 opens and 0.35 V when LVL rises, 0.7 ns after tail-on
    assert found["level_mv"] == pytest.approx(400, rel=0.02)
    assert found["env_gate"] == pytest.approx(1.5, rel=0.04)
    assert found["lvl_env"] == pytest.approx(0.875, rel=0.04)
    assert found["lvl_ns"] == pytest.approx(0.7, abs=0.01)
    # A rises at 2.76 ns, DATA falls at 3.0 ns
    assert found["lvl_end_ns"] == pytest.approx(0.24, abs=0.01)
    assert found["bursts_per_data"] == 1
    assert found["f_step_pct"] == pytest.approx(0, abs=0.3)


def test_pulse_sees_the_carrier_step_up_in_the_fall(tmp_path, monkeypatch, tri):
    pulse_run(tmp_path, tri, carrier=4.0e9, fall_carrier=4.2e9)
    found = pulse_figures(tmp_path, monkeypatch)
    assert found["f_rise_ghz"] == pytest.approx(4.0, rel=0.01)
    assert found["f_fall_ghz"] == pytest.approx(4.2, rel=0.01)
    assert found["f_step_pct"] == pytest.approx(5.0, abs=0.5)


def test_pulse_counts_a_second_burst_and_an_end_after_data(tmp_path, monkeypatch, tri):
    pulse_run(tmp_path, tri, a_falls=((1.35e-9, 2.76e-9), (3.2e-9, 3.3e-9)))
    assert pulse_figures(tmp_path, monkeypatch)["bursts_per_data"] == 2
    pulse_run(tmp_path, tri, a_falls=((1.35e-9, 3.2e-9),))
    assert pulse_figures(tmp_path, monkeypatch)["lvl_end_ns"] == pytest.approx(-0.2, abs=0.01)


def test_pulse_without_lvl_prints_no_level_figures(tmp_path, monkeypatch, tri):
    pulse_run(tmp_path, tri, lvl_at=20e-9)
    found = pulse_figures(tmp_path, monkeypatch)
    assert "lvl_env" not in found and "lvl_ns" not in found
    assert found["fc_ghz"] == pytest.approx(4.2, rel=0.01)


def test_pulse_fails_on_a_cut_file(tmp_path, monkeypatch, tri):
    pulse_run(tmp_path, tri)
    lines = (tmp_path / "pulse.txt").read_text().split("\n")
    (tmp_path / "pulse.txt").write_text("\n".join(lines[: len(lines) // 3]) + "\n1.0e-9 0.5")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError):
        pulse.figures()


def train_run(folder, tri, missing=None, lag_deg=None, up_db=None):
    # ones of 0.1 V at 4.2 GHz; slot `missing` left out, slot 5 lagged by lag_deg, slot 8 raised by up_db
    t = np.arange(1.99e-6, 3.41e-6, 5e-12)
    out = np.zeros_like(t)
    for slot, bit in enumerate(train.BITS):
        start = train.FIRST + slot * train.PERIOD
        lag = lag_deg / 360 / 4.2e9 if lag_deg and slot == 5 else 0.0
        scale = 10 ** (up_db / 20) if up_db and slot == 8 else 1.0
        if bit and slot != missing:
            out += 0.1 * scale * tri(t, start + 0.5e-9, 1.0e-9, 1.0e-9) * np.sin(2 * np.pi * 4.2e9 * (t - start - lag))
    write_wrdata(folder / "train.txt", {"time": t, "v(outp)": out / 2, "v(outn)": -out / 2,
                                        "i(vsup)": -np.full_like(t, 0.3e-3)})


def train_figures(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    return train.figures()


def test_train_counts_a_missing_burst_and_the_energy(tmp_path, monkeypatch, tri):
    train_run(tmp_path, tri, missing=6)
    found = train_figures(tmp_path, monkeypatch)
    assert found["errors"] == 1
    # 0.3 mA at 1.8 V for 100 ns
    assert found["epp_pj"] == pytest.approx(54.0, rel=0.005)
    assert found["phase_spread_deg"] == pytest.approx(0, abs=1)
    assert found["peak_spread_db"] == pytest.approx(0, abs=0.05)


def test_train_spreads_of_a_late_and_a_large_one(tmp_path, monkeypatch, tri):
    train_run(tmp_path, tri, lag_deg=10, up_db=2)
    found = train_figures(tmp_path, monkeypatch)
    assert found["errors"] == 0
    assert found["phase_spread_deg"] == pytest.approx(10, abs=1)
    assert found["peak_spread_db"] == pytest.approx(2, abs=0.1)


def energy_run(folder, currents, source=None):
    t = np.arange(1.95e-6, 3.1e-6, 1e-10)
    total = sum(currents.values()) if source is None else source
    columns = {"time": t, "v(vdd)": np.full_like(t, 1.8), "i(vsup)": -np.full_like(t, total)}
    for block, amps in currents.items():
        columns[f"i(vm_{block})"] = np.full_like(t, amps)
    write_wrdata(folder / "energy.txt", columns)


CURRENTS = {"drv": 0.05e-3, "bias": 0.05e-3, "core": 0.08e-3, "buf": 0.12e-3}


def test_energy_split_of_known_currents(tmp_path, monkeypatch):
    energy_run(tmp_path, CURRENTS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = energy_split.figures()
    # 0.3 mA at 1.8 V for 100 ns, and each block its share
    assert found["epp_pj"] == pytest.approx(54.0, rel=0.005)
    assert found["epp_buf_pj"] == pytest.approx(21.6, rel=0.005)
    assert found["epp_drv_pj"] == pytest.approx(9.0, rel=0.005)


def test_energy_split_fails_when_the_blocks_do_not_add_up(tmp_path, monkeypatch):
    # the source gives more than the four ammeters carry, as if one were left out
    energy_run(tmp_path, CURRENTS, source=0.42e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="ammeter"):
        energy_split.figures()


def test_energy_split_fails_on_a_reversed_ammeter(tmp_path, monkeypatch):
    energy_run(tmp_path, {**CURRENTS, "core": -0.08e-3}, source=0.3e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        energy_split.figures()


def test_energy_split_fails_on_a_missing_column(tmp_path, monkeypatch):
    t = np.arange(1.95e-6, 3.1e-6, 1e-10)
    write_wrdata(tmp_path / "energy.txt", {"time": t, "v(vdd)": np.full_like(t, 1.8), "i(vsup)": -np.full_like(t, 3e-4)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        energy_split.figures()


def test_band_change_figures_of_a_known_burst(tmp_path, monkeypatch, tri):
    t = np.arange(0.0, 13e-9, STEP)
    out = 0.1 * tri(t, 1.5e-9, 1.2e-9, 0.6e-9) * np.sin(2 * np.pi * 4.6e9 * t)
    write_wrdata(tmp_path / "bandchange.txt", {"time": t, "v(outp)": out / 2 + 1.5, "v(outn)": -out / 2 + 1.5})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    found = bandchange.figures()
    assert found["fc_ghz"] == pytest.approx(4.6, rel=0.01)
    assert 180 < found["vpp_mv"] <= 200


def test_band_change_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        bandchange.figures()


def test_pulse_rise_frequency_over_the_tail_when_lvl_comes_early(tmp_path, monkeypatch, tri):
    # LVL 50 ps after tail-on on a tank still quiet, so the rise is read over the whole tail pulse
    pulse_run(tmp_path, tri, carrier=4.0e9, fall_carrier=4.2e9, lvl_at=1.55e-9, quiet_until=2.0e-9)
    found = pulse_figures(tmp_path, monkeypatch)
    assert found["f_rise_ghz"] == pytest.approx(4.0, rel=0.02)

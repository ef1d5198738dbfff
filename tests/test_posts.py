import numpy as np
import pytest

from measure import MeasureError
from measure.bench import edge_times, emit, run_folder, single_edge
from measure import energy_split, pulse, train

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


def pulse_run(folder, tri, carrier=4.2e9):
    t = np.arange(0.0, 13e-9, STEP)
    out = 0.1 * tri(t, 1.5e-9, 1.2e-9, 0.6e-9) * np.sin(2 * np.pi * carrier * t)
    tank = 6 * out
    b = square(t, [(1.5e-9, 2.7e-9)])
    write_wrdata(folder / "pulse.txt", {
        "time": t, "v(outp)": out / 2 + 1.5, "v(outn)": -out / 2 + 1.5, "v(lp)": tank / 2 + 1.1,
        "v(ln)": -tank / 2 + 1.1, "v(xdut.b)": b,
    })


def test_pulse_figures_of_a_known_burst(tmp_path, monkeypatch, tri):
    pulse_run(tmp_path, tri)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    found = pulse.figures()
    assert found["fc_ghz"] == pytest.approx(4.2, rel=0.01)
    assert found["rise_fall"] == pytest.approx(2.0, rel=0.05)
    # the carrier need not peak with the envelope
    assert 180 < found["vpp_mv"] <= 200
    assert 1080 < found["tank_vpp_mv"] <= 1200
    assert found["cm_err_mv"] == pytest.approx(0, abs=1)


def test_pulse_fails_on_a_cut_file(tmp_path, monkeypatch, tri):
    pulse_run(tmp_path, tri)
    lines = (tmp_path / "pulse.txt").read_text().split("\n")
    (tmp_path / "pulse.txt").write_text("\n".join(lines[: len(lines) // 3]) + "\n1.0e-9 0.5")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError):
        pulse.figures()


def test_train_counts_a_missing_burst_and_the_energy(tmp_path, monkeypatch, tri):
    t = np.arange(1.99e-6, 3.41e-6, 5e-12)
    out = np.zeros_like(t)
    for slot, bit in enumerate(train.BITS):
        start = train.FIRST + slot * train.PERIOD
        if bit and slot != 6:
            out += 0.1 * tri(t, start + 0.5e-9, 1.0e-9, 1.0e-9) * np.sin(2 * np.pi * 4.2e9 * (t - start))
    current = np.full_like(t, 0.3e-3)
    write_wrdata(tmp_path / "train.txt", {"time": t, "v(outp)": out / 2, "v(outn)": -out / 2, "i(vsup)": -current})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    found = train.figures()
    assert found["errors"] == 1
    # 0.3 mA at 1.8 V for 100 ns
    assert found["epp_pj"] == pytest.approx(54.0, rel=0.005)


def energy_run(folder, currents, source=None):
    t = np.arange(1.45e-6, 2.6e-6, 1e-10)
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
    t = np.arange(1.45e-6, 2.6e-6, 1e-10)
    write_wrdata(tmp_path / "energy.txt", {"time": t, "v(vdd)": np.full_like(t, 1.8), "i(vsup)": -np.full_like(t, 3e-4)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        energy_split.figures()

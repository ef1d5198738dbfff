import numpy as np
import pytest

from measure import MeasureError
from measure.waves import read_wrdata, uniform

NAMES = ["v(outp)", "v(outn)", "i(vdd)"]


def test_valid_file(cases):
    data = read_wrdata(cases / "wrdata_valid.txt", NAMES)
    assert sorted(data) == ["i(vdd)", "outn", "outp", "time"]
    assert len(data["time"]) == 120
    assert data["time"][1] == pytest.approx(10e-12)
    assert data["outp"][0] == pytest.approx(0.9)
    assert np.allclose(data["outp"] + data["outn"], 1.8)
    assert np.all(data["i(vdd)"] < 0)


def test_names_are_normalised(cases):
    wrapped = read_wrdata(cases / "wrdata_valid.txt", NAMES)
    bare = read_wrdata(cases / "wrdata_bare_names.txt", ["outp", "OUTN", "i(vdd)"])
    for name in ("time", "outp", "outn", "i(vdd)"):
        assert np.array_equal(wrapped[name], bare[name])


def test_duplicate_time_keeps_last(cases):
    data = read_wrdata(cases / "wrdata_duplicate_time.txt", ["outp"])
    assert len(data["time"]) == 120
    assert np.all(np.diff(data["time"]) > 0)
    assert data["outp"][39] == pytest.approx(0.5)


@pytest.mark.parametrize("case, names, message", [
    ("wrdata_missing.txt", ["outp"], "missing"),
    ("wrdata_empty.txt", ["outp"], "empty"),
    ("wrdata_header_only.txt", ["outp"], "no data rows"),
    ("wrdata_truncated_row.txt", ["outp"], r"line 121 has 2 fields, 4 expected, the last row is truncated"),
    ("wrdata_garbled_number.txt", ["outp"], r"line 59 holds '9\.4O12345e-01', which is not a number"),
    ("wrdata_nan.txt", ["outp"], r"line 82 holds a non-finite value 'nan'"),
    ("wrdata_inf.txt", ["outp"], r"line 83 holds a non-finite value '-inf'"),
    ("wrdata_too_few_rows.txt", ["outp"], "only 50 time points"),
    ("wrdata_decreasing_time.txt", ["outp"], "time decreases at line 63"),
    ("wrdata_no_names.txt", ["outp"], "not vector names"),
    ("wrdata_valid.txt", ["outp", "v(antp)"], "column antp is absent"),
])
def test_broken_file_raises(cases, case, names, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(cases / case, names)


def test_uniform_resamples_linearly():
    t = np.array([0.0, 1e-9, 1.5e-9, 4e-9])
    y = 2.0 * t / 1e-9 + 1.0
    tu, yu = uniform(t, y, 0.5e-9, start=0.25e-9, stop=3.75e-9)
    assert len(tu) == 8
    assert tu[0] == pytest.approx(0.25e-9)
    assert tu[-1] == pytest.approx(3.75e-9)
    assert np.allclose(yu, 2.0 * tu / 1e-9 + 1.0)


@pytest.mark.parametrize("start, stop", [(-1e-9, 2e-9), (1e-9, 5e-9), (2e-9, 1e-9)])
def test_uniform_window_outside_raises(start, stop):
    t = np.linspace(0.0, 4e-9, 50)
    with pytest.raises(MeasureError, match="window"):
        uniform(t, np.sin(t), 1e-12, start=start, stop=stop)

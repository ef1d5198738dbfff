import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError

MIN_ROWS = 100

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
NUMBER_TOKEN = re.compile(NUMBER)
NON_FINITE_TOKEN = re.compile(r"[+-]?(?:nan|inf|infinity)(?:\(\w*\))?", re.IGNORECASE)


def vector_name(token):
    name = token.strip().lower()
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def check_series(t, *values, minimum=2, axis="time"):
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < minimum:
        raise MeasureError(f"{axis} holds {t.size} points, at least {minimum} are needed")
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"{axis} holds NaN or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError(f"{axis} decreases")
    if t[-1] <= t[0]:
        raise MeasureError(f"{axis} spans no interval")

    arrays = []
    for value in values:
        value = np.asarray(value, dtype=float)
        if value.shape != t.shape:
            raise MeasureError(f"a series of {value.size} points does not match {axis} of {t.size}")
        if not np.all(np.isfinite(value)):
            raise MeasureError(f"a series along {axis} holds NaN or inf")
        arrays.append(value)
    return t, *arrays


def _bad_row(path, number, line, width, last):
    fields = line.split()
    if len(fields) != width:
        hint = ", the last row is truncated" if last else ""
        raise MeasureError(f"{path}: line {number} has {len(fields)} fields, {width} expected{hint}")
    for field in fields:
        if NON_FINITE_TOKEN.fullmatch(field):
            raise MeasureError(f"{path}: line {number} holds a non-finite value {field!r} (NaN or inf)")
        if not NUMBER_TOKEN.fullmatch(field):
            raise MeasureError(f"{path}: line {number} holds {field!r}, which is not a number")
    raise MeasureError(f"{path}: line {number} cannot be read")


def read_wrdata(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: waveform file is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: waveform file cannot be read ({error})") from error

    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path}: waveform file is empty")

    # header
    header_number = next(number for number, line in enumerate(lines) if line.strip())
    columns = [vector_name(token) for token in lines[header_number].split()]
    if any(NUMBER_TOKEN.fullmatch(token) for token in columns):
        raise MeasureError(f"{path}: first line holds numbers, not vector names (wr_vecnames unset?)")
    if columns[0] != "time":
        raise MeasureError(f"{path}: first column is {columns[0]!r}, not time")
    if len(set(columns)) != len(columns):
        raise MeasureError(f"{path}: vector names repeat in {columns}")

    if isinstance(names, str):
        names = [names]
    wanted = [vector_name(name) for name in names]
    absent = [name for name in wanted if name not in columns]
    if absent:
        raise MeasureError(f"{path}: column {', '.join(absent)} is absent, the file holds {columns}")

    # rows
    width = len(columns)
    row = re.compile(rf"\s*{NUMBER}(?:\s+{NUMBER}){{{width - 1}}}\s*")
    rows = []
    numbers = []
    last = max(number for number, line in enumerate(lines, start=1) if line.strip())
    for number, line in enumerate(lines[header_number + 1:], start=header_number + 2):
        if not line.strip():
            continue
        if not row.fullmatch(line):
            _bad_row(path, number, line, width, number == last)
        rows.append(line)
        numbers.append(number)
    if not rows:
        raise MeasureError(f"{path}: waveform file holds no data rows")

    data = np.loadtxt(rows, dtype=float, ndmin=2)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: waveform holds a value too large to be finite")

    # time order
    time = data[:, 0]
    step = np.diff(time)
    if np.any(step < 0):
        first = int(np.argmax(step < 0))
        raise MeasureError(
            f"{path}: time decreases at line {numbers[first + 1]} "
            f"({time[first]:.6g} s to {time[first + 1]:.6g} s)")
    keep = np.append(step > 0, True)
    data = data[keep]
    if len(data) < MIN_ROWS:
        raise MeasureError(f"{path}: only {len(data)} time points, at least {MIN_ROWS} are needed")

    result = {"time": data[:, 0]}
    for name in wanted:
        result[name] = data[:, columns.index(name)]
    return result


def uniform(t, y, step, start=None, stop=None):
    t, y = check_series(t, y)
    if not (step > 0 and math.isfinite(step)):
        raise MeasureError(f"resampling step {step} is not a positive number")
    start = t[0] if start is None else float(start)
    stop = t[-1] if stop is None else float(stop)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s is empty")

    slack = 1e-6 * step
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(
            f"window {start:.6g} s to {stop:.6g} s lies outside the data ({t[0]:.6g} s to {t[-1]:.6g} s)")

    count = int(math.floor((stop - start) / step + 1e-6)) + 1
    if count < 2:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s is shorter than one step")
    tu = start + step * np.arange(count)
    return tu, np.interp(tu, t, y)

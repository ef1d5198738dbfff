import os
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is missing or not a number") from None


def edge_times(t, v, level, rising):
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = [k for k in index if above[k + 1] == rising]
    return [t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]) for k in index]


def single_edge(t, v, level, rising, what):
    found = edge_times(t, v, level, rising)
    if len(found) != 1:
        raise MeasureError(f"{what}: expected one {'rising' if rising else 'falling'} edge, found {len(found)}")
    return found[0]


def emit(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")


def main(measure):
    try:
        emit(measure())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

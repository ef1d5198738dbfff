import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def triangle(t, start, rise, fall):
    return np.clip(np.minimum((t - start) / rise, (start + rise + fall - t) / fall), 0.0, None)


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def tri():
    return triangle

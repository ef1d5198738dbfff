import math
import re
from pathlib import Path

from measure import MeasureError
from measure.waves import NUMBER

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
LINE = re.compile(rf"^\s*(\w+) = ({NUMBER})\s*$")


def read_echoed(path, names):
    """values that a deck echoed as 'name = number', each exactly once"""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: simulation log is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise MeasureError(f"{path}: {match.group(1)} is printed twice")
            found[match.group(1)] = float(match.group(2))
    absent = [name for name in names if name not in found]
    if absent:
        raise MeasureError(f"{path}: {', '.join(absent)} not printed, the run stopped or its output is garbled")
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
    return found


def thermal_rms(temp_c, capacitance):
    # kT/C across a lossy tank whose every loss is thermal
    return math.sqrt(BOLTZMANN * (temp_c + ZERO_CELSIUS) / capacitance)


def jitter(v_noise, kick, frequency):
    """start-phase jitter of a burst whose phase is set by the kick against the tank's noise"""
    if not (v_noise > 0 and kick > 0 and frequency > 0):
        raise MeasureError(f"noise {v_noise:.4g} V, kick {kick:.4g} V and frequency {frequency:.4g} Hz must be positive")
    sigma_phase = v_noise / kick
    return sigma_phase / (2 * math.pi * frequency)

import numpy as np

from measure import MeasureError
from measure.bench import main, run_folder, supply
from measure.energy import energy_per_pulse_pj
from measure.slots import slot_errors
from measure.waves import read_wrdata

FIRST = 2e-6
PERIOD = 100e-9
BITS = [1, 0, 1, 1] + [1] * 10


def figures():
    waves = read_wrdata(run_folder() / "train.txt", ["outp", "outn", "i(vsup)"])
    t = waves["time"]
    slots = FIRST + PERIOD * np.arange(len(BITS))
    errors, details = slot_errors(t, waves["outp"] - waves["outn"], slots, BITS)

    # over the ones: carrier phase at the peak against the first one, and peak over the median
    ones = [detail for detail in details if detail["bit"] == 1 and detail["phase_error"] is not None]
    if len(ones) < 2:
        raise MeasureError("fewer than two ones carry a phase, so there is no spread to give")
    phases = [detail["phase_error"] for detail in ones]
    peaks = [detail["peak"] for detail in ones]

    # the ten ones, each period opening 10 ns ahead of its data edge
    start = slots[4] - 10e-9
    energy = energy_per_pulse_pj(t, -waves["i(vsup)"], supply(), start, 10, PERIOD)
    return {
        "errors": errors,
        "epp_pj": energy,
        "phase_spread_deg": max(phases) - min(phases),
        "peak_spread_db": 20 * np.log10(max(peaks) / min(peaks)),
    }


if __name__ == "__main__":
    main(figures)

import numpy as np

from measure.bench import main, run_folder
from measure.slots import spread_db, spread_pct
from measure.spectrum import spectrum_figures
from measure.waves import read_wrdata

FIRST = 2e-6
PERIOD = 100e-9
BURSTS = 10


def figures():
    waves = read_wrdata(run_folder() / "ripple.txt", ["outp", "outn"])
    t = waves["time"]
    out = waves["outp"] - waves["outn"]
    centres, peaks = [], []
    for start in FIRST + PERIOD * np.arange(BURSTS):
        inside = (t > start - 1e-9) & (t < start + 20e-9)
        centres.append(spectrum_figures(t[inside], out[inside])["fc_ghz"])
        peaks.append(np.ptp(out[inside]))
    return {"fc_spread_pct": spread_pct(centres), "vpp_spread_db": spread_db(peaks)}


if __name__ == "__main__":
    main(figures)

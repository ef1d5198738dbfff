import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from measure import MeasureError
from measure.spectrum import band_edges, energy_spectral_density
from measure.waves import read_wrdata


def netlist(source):
    # a signoff run folder holds cells/core/flat.spice when the core was extracted
    for folder in Path(source).resolve().parents:
        if (folder / "spec").is_dir():
            return "core extracted" if (folder / "cells" / "core" / "flat.spice").is_file() else "schematic"
    return "netlist unknown"


def plot(source, target):
    waves = read_wrdata(source, ["outp", "outn"])
    t, out = waves["time"], waves["outp"] - waves["outn"]
    f, esd = energy_spectral_density(t, out)
    f_low, f_high = band_edges(f, esd)
    level = 10 * np.log10(np.maximum(esd / esd.max(), 1e-30))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5))
    upper.plot((t - t[0]) * 1e9, out * 1e3, linewidth=0.6)
    upper.set_xlabel("time (ns)")
    upper.set_ylabel("OUTP - OUTN (mV)")
    upper.set_title(f"pulse bench, {netlist(source)}, {source}", fontsize=8)
    upper.grid(alpha=0.3)

    lower.plot(f / 1e9, level, linewidth=0.8)
    lower.axhline(-10, color="grey", linewidth=0.5)
    for edge in (f_low, f_high):
        lower.axvline(edge / 1e9, color="red", linewidth=0.5)
    lower.set_xlim(0.96, 10.6)
    lower.set_ylim(-60, 3)
    lower.set_xlabel("frequency (GHz)")
    lower.set_ylabel("energy spectral density (dB)")
    lower.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(target, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python -m measure.plot PULSE_TXT PNG")
    try:
        plot(sys.argv[1], sys.argv[2])
    except MeasureError as error:
        sys.exit(f"error: {error}")

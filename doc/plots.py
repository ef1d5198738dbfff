"""Writes the datasheet's plots from a finished sign-off run.

python3 doc/plots.py [RUN_FOLDER]   (default build/signoff/meaflick)
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.envelope import envelope
from measure.plot import plot
from measure.psd import MASK_DBM_MHZ, line_psd_dbm_mhz
from measure.spectrum import energy_spectral_density
from measure.waves import read_wrdata

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = (0, 1, 2)
DPI = 80


def pulse(run, corner, code):
    path = run / "spec" / "pulse" / f"{corner}_band_{code}" / "pulse.txt"
    waves = read_wrdata(path, ["outp", "outn"])
    return waves["time"], waves["outp"] - waves["outn"]


def source(run):
    return "core extracted" if (run / "cells" / "core" / "flat.spice").is_file() else "schematic"


def bursts(run, target):
    figure, axes = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    for axis, corner in zip(axes, CORNERS):
        t, v = pulse(run, corner, 1)
        tu, env = envelope(t, v)
        axis.plot((t - t[0]) * 1e9, v * 1e3, linewidth=0.5)
        axis.plot((tu - t[0]) * 1e9, env * 1e3, color="black", linewidth=0.8)
        axis.set_ylabel(f"{corner} (mV)")
        axis.grid(alpha=0.3)
    axes[0].set_title(f"OUTP - OUTN and envelope, code 1, pulse bench, {source(run)}", fontsize=8)
    axes[-1].set_xlabel("time from 1 ns before DATA (ns)")
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def spectra(run, target):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for code in CODES:
        t, v = pulse(run, "tt", code)
        f, esd = energy_spectral_density(t, v)
        axis.plot(f / 1e9, 10 * np.log10(np.maximum(esd / esd.max(), 1e-30)), linewidth=0.8, label=f"code {code}")
    axis.axhline(-10, color="grey", linewidth=0.5)
    axis.set_xlim(0.96, 10.6)
    axis.set_ylim(-60, 3)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("energy spectral density (dB)")
    axis.set_title(f"one burst at the antenna, tt, pulse bench, {source(run)}", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


def lines(run, target):
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for code in CODES:
        t, v = pulse(run, "ff_hot", code)
        f, level = line_psd_dbm_mhz(t, v)
        axis.plot(f / 1e9, level, linewidth=0.6, label=f"code {code}, margin {MASK_DBM_MHZ - level.max():.1f} dB")
    axis.axhline(MASK_DBM_MHZ, color="red", linewidth=0.8, label="-41.3 dBm/MHz")
    axis.set_xlim(0.96, 10.6)
    axis.set_ylim(-100, -35)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("line level (dBm/MHz, 0 dBi)")
    axis.set_title(f"coherent 10 MHz train of one burst, 1 MHz RBW, ff_hot, pulse bench, {source(run)}", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


if __name__ == "__main__":
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/meaflick")
    bursts(run, "doc/bursts.png")
    spectra(run, "doc/spectra.png")
    lines(run, "doc/train_psd.png")
    plot(run / "spec" / "pulse" / "tt_band_1" / "pulse.txt", "doc/burst.png")
    print("plots: doc/bursts.png doc/spectra.png doc/train_psd.png doc/burst.png")

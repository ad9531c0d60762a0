"""Plots of the model for the datasheet: the output spectrum at -3 dBFS in each band, and SNDR against
input level in the 22.05 kHz band, of the bitstream and of the 2-1 cascade's Y.

Usage: python3 doc/plot_model.py RUN_FOLDER
RUN_FOLDER is a `model` bench run folder (build/signoff/modulator/.../model/CORNER); the script reads
its model_params.json (the parameters that run fitted) and runs the model again with the bench's own
stimulus, seeds and SNDR code, so the plots show that run's figures. Writes doc/model_spectrum.png and
doc/model_sndr_level.png.
"""

import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench  # noqa: E402


def main(folder):
    with open(os.path.join(folder, "model_params.json")) as handle:
        saved = json.load(handle)
    modes = {int(key): value for key, value in saved["modes"].items()}
    chopped = saved["chopped"]
    corner = saved["corner"]

    fig, axes = plt.subplots(2, 1, figsize=(6.4, 5.6))
    for ax, speed, band, seed in ((axes[0], 0, bench.BAND_SLOW, bench.SEED_RUN),
                                  (axes[1], 1, 2 * bench.BAND_SLOW, bench.SEED_RUN + 1)):
        fs = bench.FS_SLOW * (1 + speed)
        result, _, _ = bench.model_sndr(modes[speed], fs, band, bench.LEVEL_DBFS, seed, chopped)
        ax.semilogx(result.freqs_hz[1:], result.spectrum_dbfs[1:], lw=0.5, color="tab:blue")
        ax.axvline(band, color="0.4", lw=0.8, ls="--")
        ax.set_xlim(fs / len(result.freqs_hz) / 2, fs / 2)
        ax.set_ylim(-180, 5)
        ax.set_ylabel("dBFS per bin")
        ax.set_title(f"model at {corner}, {fs / 1e6:.4f} MHz clock, -3 dBFS at 1.419 kHz: "
                     f"SNDR {result.sndr_db:.1f} dB in {band / 1e3:.2f} kHz", fontsize=8)
        ax.grid(True, which="both", lw=0.3)
    axes[1].set_xlabel("frequency (Hz)")
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "model_spectrum.png"), dpi=90)

    dr, slope, levels, values = bench.dynamic_range(modes[0], bench.FS_SLOW, bench.BAND_SLOW, chopped)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.plot(levels, values, "o-", color="tab:blue", label=f"second-order mode (CASCADE low): range {dr:.1f} dB")
    line = np.array([-dr, -20.0])
    ax.plot(line, slope * line + slope * dr, "--", color="0.4", lw=0.8)
    if "int3" in modes[0]:
        dr3, slope3, levels3, values3 = bench.dynamic_range(modes[0], bench.FS_SLOW, bench.BAND_SLOW, chopped,
                                                            cascade=True)
        ax.plot(levels3, values3, "s-", color="tab:orange", label=f"2-1 cascade's Y (CASCADE high): range {dr3:.1f} dB")
        line3 = np.array([-dr3, -20.0])
        ax.plot(line3, slope3 * line3 + slope3 * dr3, "--", color="0.4", lw=0.8)
    ax.set_xlabel("input level (dBFS)")
    ax.set_ylabel("SNDR (dB)")
    ax.set_title(f"model at {corner}, 5.6448 MHz clock, 1.419 kHz; dashed: the lines the ranges are fitted on", fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "doc", "model_sndr_level.png"), dpi=90)


if __name__ == "__main__":
    main(sys.argv[1])

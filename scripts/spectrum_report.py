"""SNDR of the transistor spectrum run (make spectrum): its bitstream through the SNDR code.

Reads the spectrum bench's run folder (run.log and spectrum.txt), samples the flip-flop output once a
cycle as the bitstream bench does (three quarters into each cycle, after the falling-edge capture: the
decision of the same cycle),
writes the record in the bitstream file format (bitstream.txt beside the waveforms), and prints SNDR,
the signal level, the largest harmonic in the band and the peaks of y1 and y2 over the record.

With a second argument, the model_params.json of a `model` bench run in fast mode's corner, it also
runs the model on the same stimulus (the same tone, bin, warm-up and record length) and prints its
SNDR and largest harmonic beside the transistors'.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import blocks, loop, sndr  # noqa: E402

SAMPLE_PHASE = 0.75


def model_same_stimulus(params_path, fs, nwarm, nfft, kbin, amp, seed=2000):
    """The model at the same stimulus: amp sin(2 pi kbin k / nfft) from cycle 1, record after nwarm."""
    import json
    with open(params_path) as handle:
        saved = json.load(handle)
    p = saved["modes"]["1"]
    k = np.arange(nwarm + nfft)
    x = amp * np.sin(2 * np.pi * kbin * k / nfft)
    v, _, _ = loop.simulate(x, fs, p, seed, saved["chopped"])
    return sndr.analyse(v[nwarm:], fs, fs / 256), saved["corner"]


def main(folder, params_path=None, vdd=1.8):
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    value = blocks.figures(log, ["t0_s", "tclk_s", "nwarm", "nfft", "kbin", "amp_fs"], "run.log")
    t0, period = value["t0_s"], value["tclk_s"]
    nwarm, nfft, kbin = int(value["nwarm"]), int(value["nfft"]), int(value["kbin"])
    cols = blocks.read_columns(os.path.join(folder, "spectrum.txt"))
    time = cols["time"]
    # the decision of cycle k is on q through cycle k + 1
    cycles = np.arange(nwarm + 1, nwarm + nfft + 1)
    times = t0 + (cycles + SAMPLE_PHASE) * period
    if times[-1] > time[-1]:
        raise sndr.SpectrumError(f"the run ends at {time[-1]:.4g} s, before its last cycle is sampled")
    q = np.interp(times, time, cols["v(q)"])
    if np.any(np.abs(q - vdd / 2) < 0.1 * vdd):
        raise sndr.SpectrumError("a sampled bit sits between 0 and 1")
    bits = np.where(q > vdd / 2, 1, 0)
    fs = 1 / period
    sndr.write_bitstream(os.path.join(folder, "bitstream.txt"), bits, fs,
                         comment=f"transistor spectrum run, cycles {nwarm + 1} to {nwarm + nfft}, written by "
                                 "scripts/spectrum_report.py")
    record, fs_read = sndr.read_bitstream(os.path.join(folder, "bitstream.txt"))
    band = fs_read / 256
    result = sndr.analyse(record, fs_read, band)
    window = (time >= t0 + nwarm * period) & (time <= t0 + (nwarm + nfft) * period)
    print("\n".join(sndr.report(result)))
    print(f"expected_bin = {kbin}")
    print(f"y1_peak_v = {np.max(np.abs(cols['y1'][window])):.4f}")
    print(f"y2_peak_v = {np.max(np.abs(cols['y2'][window])):.4f}")
    if params_path:
        model, corner = model_same_stimulus(params_path, fs_read, nwarm, nfft, kbin, value["amp_fs"])
        print(f"model_corner: {corner}")
        print("\n".join(sndr.report(model, prefix="model_")))


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
    except (sndr.SpectrumError, blocks.BlockError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"spectrum_report: {error}", file=sys.stderr)
        sys.exit(1)

"""SNDR of the transistor spectrum run (make spectrum): DOUT at each capture edge through the SNDR code."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bitstream_mean as capture  # noqa: E402
from model import blocks, loop, sndr  # noqa: E402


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


def main(folder, params_path=None):
    """Print SNDR and the capture's figures; with a model_params.json, the model's SNDR beside them.

    The record is DOUT at CLK's fall in cycles nwarm + 1 to nwarm + nfft (cycle k starts at
    t0 + (k - 1) T, as in the bitstream bench), held to the bitstream bench's window check; a DOUT
    window error fails the report after its figures.
    """
    with open(os.path.join(folder, "run.log")) as handle:
        log = handle.read()
    value = blocks.figures(log, ["t0_s", "tclk_s", "vdd_v", "nwarm", "nfft", "kbin", "amp_fs"], "run.log")
    t0, period, vdd = value["t0_s"], value["tclk_s"], value["vdd_v"]
    nwarm, nfft, kbin = int(value["nwarm"]), int(value["nfft"]), int(value["kbin"])
    waves = capture.read_waveforms(os.path.join(folder, "spectrum.txt"))
    capture.require(waves, ("time", "v(q)", "v(clk)", "v(dout)", "v(xdut.d)", "y1", "y2"), "spectrum.txt")
    time = waves["time"]
    cycles, decision, bits, wrong = capture.dout_capture(time, waves["v(clk)"], waves["v(dout)"],
                                                         waves["v(xdut.d)"], t0, period, vdd)
    if cycles[-1] < nwarm + nfft:
        raise sndr.SpectrumError(f"the run captures cycles 1 to {cycles[-1]}, short of cycle {nwarm + nfft}")
    record = bits[nwarm:nwarm + nfft]
    load_wrong = capture.load_q_wrong(time, waves["v(q)"], cycles, decision, t0, period, vdd)
    fs = 1 / period
    sndr.write_bitstream(os.path.join(folder, "bitstream.txt"), record, fs,
                         comment=f"transistor spectrum run, DOUT at CLK's fall in cycles {nwarm + 1} to "
                                 f"{nwarm + nfft}, written by scripts/spectrum_report.py")
    recorded, fs_read = sndr.read_bitstream(os.path.join(folder, "bitstream.txt"))
    result = sndr.analyse(recorded, fs_read, fs_read / 256)
    window = (time >= t0 + nwarm * period) & (time <= t0 + (nwarm + nfft) * period)
    print("\n".join(sndr.report(result)))
    print(f"expected_bin = {kbin}")
    print(f"y1_peak_v = {np.max(np.abs(waves['y1'][window])):.4f}")
    print(f"y2_peak_v = {np.max(np.abs(waves['y2'][window])):.4f}")
    print(f"dout_errors = {int(wrong.sum())}")
    capture.listed("dout_errors", cycles[wrong])
    print(f"dout_cycles_counted = {len(cycles)}")
    # the load's Q is information only, not a figure of the IP
    print(f"load_q_errors = {len(load_wrong)}")
    if params_path:
        model, corner = model_same_stimulus(params_path, fs_read, nwarm, nfft, kbin, value["amp_fs"])
        print(f"model_corner: {corner}")
        print("\n".join(sndr.report(model, prefix="model_")))
    if wrong.any():
        raise sndr.SpectrumError(f"DOUT left its decision's level around the capture edge (dout_errors "
                                 f"{int(wrong.sum())}), so the record is not the IP's output")


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
    except (sndr.SpectrumError, blocks.BlockError, capture.BitstreamError, OSError, KeyError, ValueError,
            IndexError) as error:
        print(f"spectrum_report: {error}", file=sys.stderr)
        sys.exit(1)

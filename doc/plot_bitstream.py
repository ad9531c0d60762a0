"""y1, y2 and DOUT over a bitstream run: doc/bitstream_tt.png from the run folder of the tt, fast-mode run.

Usage: python3 doc/plot_bitstream.py [RUN_FOLDER] [OUTPUT_PNG]
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from bitstream_mean import read_log_value, read_waveforms  # noqa: E402

DEFAULT_RUN = "build/signoff/modulator/spec/bitstream/tt_speed_1"


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else DEFAULT_RUN)
    output = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/bitstream_tt.png")
    waves = read_waveforms(run / "bitstream.txt")
    log = (run / "run.log").read_text()
    t0 = read_log_value(log, "t0_s")
    period = read_log_value(log, "tclk_s")

    # the last 40 cycles, in units of the clock period
    start = t0 + 260 * period
    keep = waves["time"] >= start
    cycles = (waves["time"][keep] - t0) / period

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 4.5))
    axes[0].plot(cycles, waves["y1"][keep], linewidth=0.8)
    axes[0].set_ylabel("y1 (V)")
    axes[1].plot(cycles, waves["y2"][keep], linewidth=0.8, color="tab:orange")
    axes[1].set_ylabel("y2 (V)")
    axes[2].plot(cycles, waves["v(dout)"][keep], linewidth=0.8, color="tab:green")
    axes[2].set_ylabel("DOUT (V)")
    axes[2].set_xlabel("clock cycle")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle("First integrator extracted, tt, fast mode, +0.3 FS DC: integrator outputs and the bitstream",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()

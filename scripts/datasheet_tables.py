"""Write the datasheet's tables (doc/datasheet_tables.rst) from one `signoff run` of the modulator.

Usage: python3 scripts/datasheet_tables.py RUN_FOLDER COMMIT > doc/datasheet_tables.rst
RUN_FOLDER is signoff's folder of that run (build/signoff/modulator); COMMIT names the commit that the
run checked. The first table holds every row of the specification and the project's own rows at every
corner, slow mode then fast mode where a row holds in both, from spec/values.csv. The second holds the
model's fitted parameters at each corner, from each model and replay run's command.log. The third holds DOUT's
timing against CLK in each bitstream run, and DOUT2's in the fast-mode runs, from its post script's log. Each table says where its
figures come from.
"""

import csv
import os
import re
import sys
import tomllib
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]

# what each row's bench simulates: the drawn cells extracted (the first integrator's two, stage 2's
# capacitor array), the rest schematic
SOURCE = {
    "bitstream": "transistors, drawn cells extracted",
    "settling": "transistors, first integrator extracted",
    "ota1_loop": "transistors, OTA1 and its network extracted",
    "ota2_loop": "transistors, stage 2's array extracted",
    "ota3_loop": "transistors, stage 2's array extracted",
    "stage2_off": "transistors, stage 2's array extracted",
    "comparator_offset": "transistors, schematic, 30 mismatch samples",
    "power": "transistors, drawn cells extracted",
    "power_cascade_low": "transistors, drawn cells extracted",
    "model": "model, its parameters from block runs at the corner (drawn cells extracted)",
    "replay": "model against its own transistor replay, drawn cells extracted",
}
SCHEMATIC = "transistors, schematic"

MODEL_PARAMETERS = [
    ("int1_s1_loop_gain_db", "OTA1 loop gain in the integration phase, fast mode (dB)"),
    ("int1_s1_tau_ns", "first integrator's settling time constant, fast mode (ns)"),
    ("int1_s1_slew_v_per_us", "first integrator's differential slew rate, fast mode (V/us)"),
    ("int1_s1_clip_high_v", "OTA1 output clip level, differential (V)"),
    ("chop_loss_pct", "first integrator's loss at each chopper swap, model's 40-cycle run (% of y1)"),
    ("replay.chop_loss_pct", "the same, fitted over the 297-cycle replay (% of y1)"),
    ("chop_loss_decision_mv", "loss at each chopper swap per unit of decision, 40-cycle run (mV)"),
    ("int2_s1_loop_gain_db", "OTA2 loop gain in the integration phase, fast mode (dB)"),
    ("ota1_s0_sampled_white_uv_estimate", "OTA1 sampled white noise, slow mode, .noise estimate (uV rms)"),
    ("ota1_s0_noise_1k_nv_per_rthz_estimate", "OTA1 input noise at 1 kHz, slow mode, .noise estimate (nV/rtHz)"),
    ("ota2_s0_sampled_white_uv_estimate", "OTA2 sampled white noise, slow mode, .noise estimate (uV rms)"),
    ("cs1_pf", "Cs1 with wiring, extracted (pF)"),
    ("ci1_pf", "Ci1 with wiring, extracted (pF)"),
    ("comparator_offset_mv", "comparator offset, nominal devices (mV)"),
    ("sndr_22k_unchopped_db", "SNDR, 22.05 kHz band, if OTA1 were not chopped (dB)"),
    ("sndr_22k_comparator_10mv_db", "SNDR, 22.05 kHz band, with 10 mV of comparator offset (dB)"),
    ("y1_peak_22k_v", "y1 peak at -3 dBFS, slow mode (V, differential)"),
    ("y2_peak_22k_v", "y2 peak at -3 dBFS, slow mode (V, differential)"),
    ("y1_peak_44k_v", "y1 peak at -3 dBFS, fast mode (V, differential)"),
    ("y2_peak_44k_v", "y2 peak at -3 dBFS, fast mode (V, differential)"),
    ("int3_s1_loop_gain_db", "OTA3 loop gain in the integration phase, fast mode (dB)"),
    ("int3_y2_path_error_pct", "stage 2's y2 path against its D2 path, integrator3's deck (%)"),
    ("int3_d1_path_error_pct", "stage 2's D1 path against an eighth of its D2 path, integrator3's deck (%)"),
    ("y3_peak_22k_m1dbfs_v", "y3 peak at -1 dBFS, slow mode (V, differential)"),
    ("x2_peak_22k_m1dbfs", "stage 2's input x2 peak at -1 dBFS, slow mode (units of VREF)"),
]


# DOUT's change after CLK's rise, and the margins of its capture at CLK's falling edge: from DOUT's
# latest change to the edge, and from the edge to DOUT's next earliest change; DOUT2's the same in the
# fast mode (CASCADE high)
DOUT_TIMING = ["dout_change_earliest_ns", "dout_change_latest_ns", "capture_setup_ns", "capture_hold_ns"]
DOUT2_TIMING = ["dout2_change_earliest_ns", "dout2_change_latest_ns", "capture2_setup_ns", "capture2_hold_ns"]


def fmt(value):
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.3g}" if abs(value) < 10 else f"{value:.2f}"
    return f"{value:.3g}"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = " ".join("=" * width for width in widths)
    out = [line, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), line]
    out += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    out.append(line)
    return "\n".join(out)


def row_sources():
    """Each row's bench, from the configuration and the locked limits that it includes."""
    sources = {}
    for path in ("signoff/modulator.limits.toml", "signoff/modulator.toml"):
        with open(os.path.join(ROOT, path), "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                bench = spec["figure"].split(".")[0]
                sources[spec["name"]] = SOURCE.get(bench, SCHEMATIC)
    return sources


def main(folder, commit):
    values = defaultdict(lambda: defaultdict(dict))
    units = {}
    with open(os.path.join(folder, "spec", "values.csv")) as handle:
        for entry in csv.DictReader(handle):
            where = entry["where"]
            corner = where.split(",")[0].split()[0]
            speed = re.search(r"speed=([0-9.]+)", where)
            key = float(speed.group(1)) if speed else None
            units[entry["row"]] = entry["unit"]
            if re.search(r"\bsample \d+", where):
                # mismatch samples: each its own figure; the cell gives their range
                values[entry["row"]][corner].setdefault("samples", []).append(float(entry["value"]))
                continue
            values[entry["row"]][corner][key] = float(entry["value"])
            units[entry["row"]] = entry["unit"]
    sources = row_sources()
    print(f".. Generated by scripts/datasheet_tables.py from the signoff run of commit {commit}; do not edit.")
    print()
    rows = []
    for name, per_corner in values.items():
        cells = []
        for corner in CORNERS:
            speeds = per_corner.get(corner, {})
            if not speeds:
                cells.append("")
            elif list(speeds) == ["samples"]:
                cells.append(f"{fmt(min(speeds['samples']))} to {fmt(max(speeds['samples']))}")
            elif list(speeds) == [None]:
                cells.append(fmt(speeds[None]))
            else:
                cells.append(" / ".join(fmt(speeds[s]) for s in sorted(speeds)))
        unit = units[name]
        rows.append([f"{name} ({unit})" if unit else name] + cells + [sources.get(name, "")])
    print(rst_table(["Row"] + CORNERS + ["From"], rows))
    print()
    # a parameter named without a bench is the model bench's
    model = defaultdict(dict)
    for bench in ("model", "replay"):
        for corner in CORNERS:
            path = os.path.join(folder, "spec", bench, corner, "command.log")
            if not os.path.exists(path):
                continue
            prefix = "" if bench == "model" else f"{bench}."
            with open(path) as handle:
                model[corner].update({prefix + key: float(value) for key, value in
                                      re.findall(r"^(\w+) = ([-+0-9.eE]+)$", handle.read(), re.MULTILINE)})
    rows = []
    for key, words in MODEL_PARAMETERS:
        rows.append([words] + [fmt(model[c][key]) if c in model and key in model[c] else "" for c in CORNERS])
    print(rst_table(["Model parameter or figure"] + CORNERS, rows))
    print()
    # DOUT's timing against CLK: each bitstream run's post script (benches/bitstream_mean.py)
    rows = []
    for corner in CORNERS:
        for speed in (0, 1):
            path = os.path.join(folder, "spec", "bitstream", f"{corner}_speed_{speed}", "post.log")
            if not os.path.exists(path):
                raise SystemExit(f"no bitstream run's post.log at {path}")
            with open(path) as handle:
                figs = {key: float(value) for key, value in
                        re.findall(r"^(\w+) = ([-+0-9.eE]+)$", handle.read(), re.MULTILINE)}
            mode = ["slow", "fast"][speed]
            rows.append([corner, mode, "DOUT"] + [fmt(figs[key]) for key in DOUT_TIMING]
                        + [fmt(figs["dout_errors"] - figs.get("dout2_errors", 0))])
            if speed:
                rows.append([corner, mode, "DOUT2"] + [fmt(figs[key]) for key in DOUT2_TIMING]
                            + [fmt(figs["dout2_errors"])])
    print(rst_table(["Corner", "Mode", "Output", "Earliest (ns)", "Latest (ns)", "Setup (ns)", "Hold (ns)",
                     "Wrong bits"], rows))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

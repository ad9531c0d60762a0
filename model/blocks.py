"""Block simulations for the model: the model's own ngspice decks at the corner, and their figures.

Each deck in model/decks/ is wrapped with the corner's header and netlist that signoff gives a command
bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), with the first integrator's cells as extracted there, and run
by ngspice in batch on one thread in its own folder under the run folder, with the same ngspice settings
as signoff's benches and the project's root on the source path, so that the decks' relative includes
resolve there and their written files stay in the folder.
"""

import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class BlockError(Exception):
    pass


def run_deck(deck, name, folder, header, netlist, params, substitute=None):
    """Run model/decks/DECK (or a bench deck) at the corner; returns the log's text.

    The deck's title stays first; the header, the netlist and the given .params follow it. A deck
    whose run fails (exit status, an error line, no end) raises BlockError.
    """
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    body = "\n".join(lines[1:])
    for old, new in (substitute or {}).items():
        if old not in body:
            raise BlockError(f"{deck}: the line to replace, {old!r}, is not there")
        body = body.replace(old, new)
    wrapped = [lines[0], f".include {header}", f".include {netlist}"]
    wrapped += [f".param {key} = {value}" for key, value in params.items()]
    wrapped.append(body)
    path = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(path, "w") as handle:
        handle.write("\n".join(wrapped) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT.format(root=ROOT))
    result = subprocess.run(["ngspice", "-b", path, "-o", log], cwd=folder, stdout=subprocess.DEVNULL,
                            stderr=subprocess.STDOUT,
                            env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=folder))
    text = open(log).read() if os.path.exists(log) else ""
    errors = [line for line in text.splitlines() if re.match(r"^\s*(Error|ERROR)\b", line)]
    if result.returncode != 0 or errors:
        tail = "\n".join((errors or text.splitlines())[-8:])
        raise BlockError(f"{name}: ngspice failed (exit {result.returncode}):\n{tail}")
    return text


def figures(text, needed, source):
    """The 'name = number' lines of a log; every needed name must be there."""
    found = {}
    for key, value in FIGURE.findall(text):
        found[key] = float(value)
    missing = [key for key in needed if key not in found]
    if missing:
        raise BlockError(f"{source}: no line for {', '.join(missing)}")
    return found


def read_columns(path):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames, as named columns."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows or any(len(row) != len(header) for row in rows):
        raise BlockError(f"{path}: empty, short or garbled")
    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(header)}


OTA_FIGURES = ["mim_ca_ff_per_um2", "mim_dw_um", "offset_mv", "loop_gain_db_case0", "loop_gain_db_case1",
               "loop_gain_db_case2", "loop_gain_db_case3", "fc_mhz_case0", "fc_mhz_case3", "clip_high_v",
               "clip_low_v", "gm_half_ms", "imax_ua"]


def ota_deck(which, speed, folder, header, netlist):
    """OTA1 or OTA2 in its integrator at one speed: its figures and its noise densities."""
    name = f"{which}_speed{speed}"
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    text = run_deck(f"model/decks/{which}.sp", name, sub, header, netlist, {"speed": speed})
    values = figures(text, OTA_FIGURES, name)
    noise_path = os.path.join(sub, "noise.txt")
    if not os.path.exists(noise_path):
        raise BlockError(f"{name}: the deck wrote no noise.txt")
    noise = read_columns(noise_path)
    values["noise_f"] = noise["frequency"]
    values["noise_in"] = noise["inoise_spectrum"]
    values["noise_out"] = noise["onoise_spectrum"]
    return values


# the bench's own ramp already suits the model's nominal run; each line is replaced by itself, so a
# change of the bench's ramp stops the model's run rather than passing into it unseen
COMPARATOR_RAMP = {".param vlo = -10m": ".param vlo = -10m", ".param vhi = 10m": ".param vhi = 10m",
                   ".param nramp = 40": ".param nramp = 40"}


def comparator_deck(folder, header, netlist):
    """The comparator's systematic offset at the corner: the comparator_offset bench's deck with a
    +-10 mV ramp of 0.5 mV a cycle (mismatch off: the corner's nominal devices)."""
    sub = os.path.join(folder, "comparator")
    os.makedirs(sub, exist_ok=True)
    text = run_deck("benches/comparator_offset.sp", "comparator", sub, header, netlist, {},
                    substitute=COMPARATOR_RAMP)
    return figures(text, ["offset_mv", "hysteresis_mv"], "comparator")


def transient_deck(deck, name, written, speed, folder, header, netlist):
    """A model deck with a transient that echoes t0_s, tclk_s and ncycle and writes its waveforms."""
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    text = run_deck(deck, name, sub, header, netlist, {"speed": speed})
    values = figures(text, ["t0_s", "tclk_s", "ncycle"], name)
    path = os.path.join(sub, written)
    if not os.path.exists(path):
        raise BlockError(f"{name}: the deck wrote no {written}")
    return values, read_columns(path)


def replay_deck(folder, header, netlist):
    """The whole modulator on transistors in fast mode; its sampled input, bitstream and y1."""
    return transient_deck("model/decks/replay.sp", "replay", "replay.txt", 1, folder, header, netlist)


def chop_loss_deck(folder, header, netlist):
    """The model's short whole-modulator run in fast mode, for the chopper-swap fit."""
    return transient_deck("model/decks/chop_loss.sp", "chop_loss", "chop_loss.txt", 1, folder, header, netlist)


def int3_coeffs_deck(folder, header, netlist):
    """integrator3 with the real clock phases, known y2 and static D1, D2 patterns, in fast mode."""
    values, waves = transient_deck("model/decks/int3_coeffs.sp", "int3_coeffs", "int3_coeffs.txt", 1, folder,
                                   header, netlist)
    if "nservo" not in values:
        raise BlockError("int3_coeffs: no line for nservo")
    return values, waves


def crossings(time, wave, level, rising):
    """Times at which wave crosses level, rising or falling, by linear interpolation."""
    above = wave > level
    if rising:
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t1, t2, w1, w2 = time[idx], time[idx + 1], wave[idx], wave[idx + 1]
    return t1 + (level - w1) * (t2 - t1) / (w2 - w1)

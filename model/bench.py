"""The `model` command bench: block simulations at the corner, the fitted model, SNDR, dynamic range and
the transistor replay.

signoff runs `python3 -m model.bench` once a corner, from the project's root, with SIGNOFF_HEADER,
SIGNOFF_NETLIST (the first integrator extracted), SIGNOFF_DIR and SIGNOFF_TEMP set. It prints the locked
figures, sndr_22k_db, sndr_44k_db, dr_22k_db and int1_rms_pct, and every fitted parameter beside them,
each as "name = number". Any failed simulation or unread figure exits non-zero.
"""

import json
import math
import os
import sys
import time

import numpy as np

from model import blocks, loop, params, sndr

FS_SLOW = 5.6448e6
BAND_SLOW = 22.05e3
F_TONE = 1.419e3
LEVEL_DBFS = -3.0
N_FFT = 2 ** 17          # 512 bins in either band (OSR 128), 43 Hz apart in the slow mode
N_WARM = 2048            # cycles dropped before the record: the loop's start from zero
DR_LEVELS = [-100, -90, -80, -70, -60, -50, -40, -30, -20, -10, -6, -3]
SEED_CAPS = 11           # the capacitor mismatch draw
SEED_RUN = 1000          # noise of each model run: SEED_RUN + the run's index
REPLAY_FIRST = 42        # first compared cycle of the replay; cycle 41 gives the start
REPLAY_CYCLES = 256


def say(name, value):
    print(f"{name} = {value:.6g}")


def tone(level_dbfs, fs, n):
    """The -3 dBFS input: a sine of the level at F_TONE, n cycles after the warm-up."""
    k = np.arange(n + N_WARM)
    return 10 ** (level_dbfs / 20) * np.sin(2 * math.pi * F_TONE / fs * k)


def model_sndr(p, fs, band, level, seed, chopped=True):
    """SNDR (dB) of the model at the level and clock, from the SNDR code on its bitstream."""
    v, y1, y2 = loop.simulate(tone(level, fs, N_FFT), fs, p, seed, chopped)
    result = sndr.analyse(v[N_WARM:], fs, band)
    return result, y1[N_WARM:], y2[N_WARM:]


def dynamic_range(p, fs, band, chopped=True):
    """Full scale against the level at which SNDR extrapolates to 0 dB: a straight line fitted to
    SNDR against level where SNDR is over 10 dB and the level at most -20 dBFS."""
    levels, values = [], []
    for index, level in enumerate(DR_LEVELS):
        result, _, _ = model_sndr(p, fs, band, level, SEED_RUN + 100 + index, chopped)
        levels.append(level)
        values.append(result.sndr_db)
    levels, values = np.array(levels, float), np.array(values)
    use = (values > 10) & (levels <= -20)
    if use.sum() < 3:
        raise params.ParamError("fewer than three levels on the SNDR line for the dynamic range")
    slope, intercept = np.polyfit(levels[use], values[use], 1)
    # SNDR = slope L + intercept is 0 dB at L0 = -intercept / slope; the range is 0 dBFS less L0
    return intercept / slope, slope, levels, values


def replay_samples(values, waves, vdd):
    """Per cycle of the transistor run: the input at P1A's fall, the decision and the chopping state in
    the middle of P2A, y1 at P2A's fall, and P2A's high time."""
    t0, period, ncycle = values["t0_s"], values["tclk_s"], int(values["ncycle"])
    time = waves["time"]
    half = vdd / 2
    p1a_fall = blocks.crossings(time, waves["p1a"], half, False)
    p2a_rise = blocks.crossings(time, waves["p2a"], half, True)
    p2a_fall = blocks.crossings(time, waves["p2a"], half, False)
    cycles = {}
    for t in p1a_fall:
        cycles.setdefault(int(math.floor((t - t0) / period)) + 1, {})["p1a_fall"] = t
    for t in p2a_rise:
        cycles.setdefault(int(math.floor((t - t0) / period)) + 1, {})["p2a_rise"] = t
    out = {"x": [], "v": [], "y1": [], "chop": [], "t_int": []}
    for k in range(REPLAY_FIRST - 1, ncycle + 1):
        entry = cycles.get(k, {})
        if "p1a_fall" not in entry or "p2a_rise" not in entry:
            raise blocks.BlockError(f"replay: cycle {k} has no P1A fall or P2A rise")
        later = p2a_fall[p2a_fall > entry["p2a_rise"]]
        if len(later) == 0:
            raise blocks.BlockError(f"replay: P2A does not fall after cycle {k}")
        t_end = later[0]
        t_mid = (entry["p2a_rise"] + t_end) / 2
        d = np.interp(t_mid, time, waves["d"])
        ch = np.interp(t_mid, time, waves["ch"])
        if abs(d - half) < 0.3 * vdd or abs(ch - half) < 0.3 * vdd:
            raise blocks.BlockError(f"replay: D or CH undecided in P2 of cycle {k}")
        out["x"].append(np.interp(entry["p1a_fall"], time, waves["x"]) / params.VREF)
        out["v"].append(1.0 if d > half else -1.0)
        out["chop"].append(1.0 if ch > half else -1.0)
        out["y1"].append(np.interp(t_end - 0.1e-9, time, waves["y1"]))
        out["t_int"].append(t_end - entry["p2a_rise"])
    return {key: np.array(value) for key, value in out.items()}, period


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block simulations at the corner: the comparator, both OTAs in both modes, the transistor replay
    cmp = blocks.comparator_deck(folder, header, netlist)
    ota = {(which, speed): blocks.ota_deck(which, speed, folder, header, netlist)
           for speed in (0, 1) for which in ("ota1", "ota2")}
    started = time.monotonic()
    rvalues, waves = blocks.replay_deck(folder, header, netlist)
    replay_seconds = time.monotonic() - started
    rec, period_fast = replay_samples(rvalues, waves, vdd)
    # the first integrator's loss at each chopper swap, fitted from the replay's own sampling phases (so
    # no second whole-modulator run), in the fast mode and used in both modes
    fast_loss = params.hold_fit(rvalues, waves, vdd, blocks.crossings)

    # capacitors: the first integrator from the netlist that signoff gives (extracted), the second from
    # its schematic; the kit's MIM capacitance per area at the corner, from the OTA deck
    ca = ota[("ota1", 1)]["mim_ca_ff_per_um2"]
    dw = ota[("ota1", 1)]["mim_dw_um"]
    rng = np.random.default_rng(SEED_CAPS)
    with open(netlist) as handle:
        c1 = params.first_integrator_caps(handle.read(), ca, dw, rng)
    with open(os.path.join(blocks.ROOT, "spice/integrator2.spice")) as handle:
        c2 = params.second_integrator_caps(handle.read(), ca, dw, rng)
    cs1 = (c1["cs_p"] + c1["cs_n"]) / 2
    ci1 = (c1["ci_p"] + c1["ci_n"]) / 2
    cs2 = (c2["cs_p"] + c2["cs_n"]) / 2
    cr2 = (c2["cr_p"] + c2["cr_n"]) / 2
    ci2 = (c2["ci_p"] + c2["ci_n"]) / 2

    # chopping, as the transistor run shows it: CH in the middle of each P2A alternates, or stays put
    toggles = int(np.sum(rec["chop"][1:] != rec["chop"][:-1]))
    if toggles == len(rec["chop"]) - 1:
        chopped = True
    elif toggles == 0:
        chopped = False
    else:
        raise blocks.BlockError(f"replay: CH toggled in {toggles} of {len(rec['chop']) - 1} cycles, "
                                "a pattern that the model does not hold")

    # integration time: P2A's high time in the fast replay; the slow mode's is longer by the half period
    t_int_fast = float(np.min(rec["t_int"]))
    model = {}
    for speed in (0, 1):
        fs = FS_SLOW * (1 + speed)
        t_int = t_int_fast + (1 / fs - period_fast) / 2
        i1 = params.integrator(ota[("ota1", speed)], cs1, ci1, t_int)
        i1.update({"cs_f": cs1, "ci_f": ci1})
        i1.update(fast_loss)
        i2 = params.integrator(ota[("ota2", speed)], cs2 + cr2, ci2, t_int)
        i2.update({"a": cs2 / ci2, "b": cr2 / ci2, "cs_f": cs2, "cr_f": cr2, "ci_f": ci2})
        o1 = params.noise_fit(ota[("ota1", speed)])
        o1["offset_v"] = ota[("ota1", speed)]["offset_mv"] * 1e-3
        o2 = params.noise_fit(ota[("ota2", speed)])
        o2["offset_v"] = ota[("ota2", speed)]["offset_mv"] * 1e-3
        model[speed] = {"temp_c": temp, "int1": i1, "int2": i2, "ota1": o1, "ota2": o2,
                        "comparator": {"offset_v": cmp["offset_mv"] * 1e-3}}

    # the replay: the first integrator driven by the transistor run's input and bitstream
    first = slice(1, None)
    e1 = rec["chop"][first] * model[1]["ota1"]["offset_v"]
    y1_model = loop.replay_first(rec["x"][first], rec["v"][first], rec["v"][0], rec["y1"][0],
                                 loop.integrator_vector(model[1]["int1"]), e1)
    diff = y1_model - rec["y1"][first]
    if len(diff) != REPLAY_CYCLES:
        raise blocks.BlockError(f"replay: {len(diff)} compared cycles, not {REPLAY_CYCLES}")
    rms_pct = 100 * math.sqrt(float(np.mean(diff ** 2))) / params.VREF

    # the fitted parameters, for the datasheet's plots (doc/plot_model.py)
    with open(os.path.join(folder, "model_params.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "chopped": chopped, "modes": model}, handle,
                  indent=1)

    # the replay's figures first: they stand whatever the SNDR code makes of the model's records
    say("int1_rms_pct", rms_pct)
    say("int1_max_diff_mv", 1e3 * float(np.max(np.abs(diff))))
    say("int1_mean_diff_mv", 1e3 * float(np.mean(diff)))
    say("replay_wall_s", replay_seconds)
    say("replay_y1_rms_v", math.sqrt(float(np.mean(rec["y1"][first] ** 2))))
    say("replay_chop_toggles", toggles)
    # the chopper-swap loss as a share of the state, signed: a gain would leak as much as a loss
    say("chop_loss_pct", 100 * fast_loss["hold_leak"])
    say("chop_loss_fit_phases", fast_loss["hold_phases"])
    say("model_chopped", 1 if chopped else 0)
    sys.stdout.flush()

    # SNDR in each band at -3 dBFS, and the dynamic range in the 22.05 kHz band. A record that the SNDR
    # code refuses (no tone where the stimulus put it) leaves these figures out, and their rows fail
    # as unmeasured.
    try:
        slow, y1s, y2s = model_sndr(model[0], FS_SLOW, BAND_SLOW, LEVEL_DBFS, SEED_RUN, chopped)
        fast, y1f, y2f = model_sndr(model[1], 2 * FS_SLOW, 2 * BAND_SLOW, LEVEL_DBFS, SEED_RUN + 1, chopped)
        dr, dr_slope, _, _ = dynamic_range(model[0], FS_SLOW, BAND_SLOW, chopped)
        no_chop, _, _ = model_sndr(model[0], FS_SLOW, BAND_SLOW, LEVEL_DBFS, SEED_RUN, chopped=False)
        offset_10mv = dict(model[0], comparator={"offset_v": 10e-3})
        at_10mv, _, _ = model_sndr(offset_10mv, FS_SLOW, BAND_SLOW, LEVEL_DBFS, SEED_RUN, chopped)
    except (sndr.SpectrumError, params.ParamError) as error:
        print(f"model: no SNDR or dynamic range figure: {error}")
        print(f"model: no SNDR or dynamic range figure: {error}", file=sys.stderr)
    else:
        say("sndr_22k_db", slow.sndr_db)
        say("sndr_44k_db", fast.sndr_db)
        say("dr_22k_db", dr)
        say("dr_line_slope", dr_slope)
        say("sndr_22k_unchopped_db", no_chop.sndr_db)
        say("sndr_22k_comparator_10mv_db", at_10mv.sndr_db)
        for name, result in (("22k", slow), ("44k", fast)):
            say(f"signal_{name}_dbfs", result.signal_dbfs)
            if result.largest_harmonic is not None:
                say(f"largest_harmonic_{name}_dbc", result.largest_harmonic.level_dbc)
                say(f"largest_harmonic_{name}_order", result.largest_harmonic.order)
        say("y1_peak_22k_v", float(np.max(np.abs(y1s))))
        say("y2_peak_22k_v", float(np.max(np.abs(y2s))))
        say("y1_peak_44k_v", float(np.max(np.abs(y1f))))
        say("y2_peak_44k_v", float(np.max(np.abs(y2f))))
    say("cs1_pf", cs1 * 1e12)
    say("ci1_pf", ci1 * 1e12)
    say("cs1_side_mismatch_pct", 100 * (c1["cs_p"] - c1["cs_n"]) / cs1)
    say("ci1_side_mismatch_pct", 100 * (c1["ci_p"] - c1["ci_n"]) / ci1)
    say("cs2_pf", cs2 * 1e12)
    say("cr2_pf", cr2 * 1e12)
    say("ci2_pf", ci2 * 1e12)
    say("comparator_offset_mv", cmp["offset_mv"])
    say("t_int_fast_ns", t_int_fast * 1e9)
    for speed in (0, 1):
        m = model[speed]
        for block in ("int1", "int2"):
            b = m[block]
            tag = f"{block}_s{speed}"
            say(f"{tag}_a", b["a"])
            say(f"{tag}_loop_gain_db", -20 * math.log10(b["g0"]))
            say(f"{tag}_inv_gain_quadratic", b["gq2"])
            say(f"{tag}_hold_to_integrate_gain_ratio", b["g1"])
            say(f"{tag}_cp_ff", b["cp_f"] * 1e15)
            say(f"{tag}_load_pf", b["load_f"] * 1e12)
            say(f"{tag}_tau_ns", b["tau_s"] * 1e9)
            say(f"{tag}_slew_v_per_us", b["slew_v_per_s"] * 1e-6)
            say(f"{tag}_clip_high_v", b["y_hi_v"])
            say(f"{tag}_clip_low_v", b["y_lo_v"])
            if block == "int1":
                say(f"{tag}_hold_leak", b["hold_leak"])
                say(f"{tag}_hold_decision_mv", 1e3 * b["hold_v"])
                say(f"{tag}_hold_offset_mv", 1e3 * b["hold_offset_v"])
                say(f"{tag}_hold_fit_residual_mv", 1e3 * b["hold_fit_residual_v"])
        for block in ("ota1", "ota2"):
            o = m[block]
            tag = f"{block}_s{speed}"
            say(f"{tag}_white_nv_per_rthz_estimate", 1e9 * math.sqrt(o["white_density_v2_hz"]))
            say(f"{tag}_noise_1k_nv_per_rthz_estimate", 1e9 * math.sqrt(o["density_1k_v2_hz"]))
            say(f"{tag}_noise_bandwidth_mhz", o["enbw_hz"] * 1e-6)
            say(f"{tag}_sampled_white_uv_estimate", 1e6 * math.sqrt(o["white_v2"]))
            say(f"{tag}_flicker_k_estimate", o["flicker_k"])
            say(f"{tag}_flicker_alpha_estimate", o["flicker_alpha"])
            say(f"{tag}_offset_mv", o["offset_v"] * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, params.ParamError, sndr.SpectrumError, KeyError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

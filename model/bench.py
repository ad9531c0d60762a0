"""The `model` command bench: the model's parameters from block decks at the corner, SNDR and dynamic range
of the bitstream and of the 2-1 cascade's word Y."""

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
SEED_CAPS_STAGE2 = 12    # stage 2's capacitor mismatch draw
SEED_RUN = 1000          # noise of each model run: SEED_RUN + the run's index
# the short run's sampling phases from cycle 12 on are fitted: the supply ramp, bias and both CMFB loops
# have settled by then in the fast mode
CHOP_FIRST_CYCLE = 12
CHOP_LEAST_PHASES = 25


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


def model_cascade(p, fs, band, level, seed, chopped=True, cascade=True):
    """SNDR (dB) of the canceller's word Y at the level and clock, from the SNDR code; stage 1 runs as in
    model_sndr with the same seed. Returns the result and the run's sequences after the warm-up."""
    run = loop.simulate_cascade(tone(level, fs, N_FFT), fs, p, seed, chopped, cascade)
    run = {key: value[N_WARM:] for key, value in run.items()}
    return sndr.analyse(run["Y"], fs, band), run


def dynamic_range(p, fs, band, chopped=True, cascade=False):
    """Full scale against the level at which SNDR extrapolates to 0 dB: a straight line fitted to
    SNDR against level where SNDR is over 10 dB and the level at most -20 dBFS. With cascade, of the
    canceller's Y rather than the bitstream."""
    levels, values = [], []
    for index, level in enumerate(DR_LEVELS):
        if cascade:
            result, _ = model_cascade(p, fs, band, level, SEED_RUN + 100 + index, chopped)
        else:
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


def cycle_instants(values, waves, vdd, first):
    """For each cycle of a transistor run from cycle `first` on: its P1A fall, its P2A rise and the P2A
    fall after that rise (cycle k spans t0 + (k - 1) T to t0 + k T)."""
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
    instants = []
    for k in range(first, ncycle + 1):
        entry = cycles.get(k, {})
        if "p1a_fall" not in entry or "p2a_rise" not in entry:
            raise blocks.BlockError(f"run: cycle {k} has no P1A fall or P2A rise")
        later = p2a_fall[p2a_fall > entry["p2a_rise"]]
        if len(later) == 0:
            raise blocks.BlockError(f"run: P2A does not fall after cycle {k}")
        instants.append((k, entry["p1a_fall"], entry["p2a_rise"], later[0]))
    return instants, period


def run_samples(values, waves, vdd, first):
    """Per cycle of a transistor run from cycle `first` on: the input at P1A's fall, the decision and the
    chopping state in the middle of P2A, y1 at P2A's fall, and P2A's high time."""
    time = waves["time"]
    half = vdd / 2
    instants, period = cycle_instants(values, waves, vdd, first)
    out = {"x": [], "v": [], "y1": [], "chop": [], "t_int": []}
    for k, p1a_fall, p2a_rise, t_end in instants:
        t_mid = (p2a_rise + t_end) / 2
        d = np.interp(t_mid, time, waves["d"])
        ch = np.interp(t_mid, time, waves["ch"])
        if abs(d - half) < 0.3 * vdd or abs(ch - half) < 0.3 * vdd:
            raise blocks.BlockError(f"run: D or CH undecided in P2 of cycle {k}")
        out["x"].append(np.interp(p1a_fall, time, waves["x"]) / params.VREF)
        out["v"].append(1.0 if d > half else -1.0)
        out["chop"].append(1.0 if ch > half else -1.0)
        out["y1"].append(np.interp(t_end - 0.1e-9, time, waves["y1"]))
        out["t_int"].append(t_end - p2a_rise)
    return {key: np.array(value) for key, value in out.items()}, period


def stage2_samples(values, waves, vdd, first):
    """Per cycle of a transistor run with CASCADE high, from cycle `first` on: y2 at P1A's fall (the value
    Cs3 holds when its sampling switch opens), D2 in the middle of P2A and y3 at P2A's fall."""
    time = waves["time"]
    half = vdd / 2
    instants, _ = cycle_instants(values, waves, vdd, first)
    out = {"y2": [], "v2": [], "y3": []}
    for k, p1a_fall, p2a_rise, t_end in instants:
        d2 = np.interp((p2a_rise + t_end) / 2, time, waves["d2"])
        if abs(d2 - half) < 0.3 * vdd:
            raise blocks.BlockError(f"run: D2 undecided in P2 of cycle {k}")
        out["y2"].append(np.interp(p1a_fall, time, waves["y2"]))
        out["v2"].append(1.0 if d2 > half else -1.0)
        out["y3"].append(np.interp(t_end - 0.1e-9, time, waves["y3"]))
    return {key: np.array(value) for key, value in out.items()}


def is_chopped(chop):
    """True where CH in the middle of each P2A alternates, False where it stays put."""
    toggles = int(np.sum(chop[1:] != chop[:-1]))
    if toggles == len(chop) - 1:
        return True, toggles
    if toggles == 0:
        return False, toggles
    raise blocks.BlockError(f"run: CH toggled in {toggles} of {len(chop) - 1} cycles, "
                            "a pattern that the model does not hold")


def chopper_phase_errors(waves, vdd, t0):
    """Integration phases in which the input chopper's CHI and the output chopper's CH disagree.

    Both are read in the middle of every P2A high phase that starts after t0, the first clock edge, so
    the supply's ramp is left out; a level within 10 % of vdd of the threshold fails."""
    time = waves["time"]
    rise = blocks.crossings(time, waves["p2a"], vdd / 2, True)
    rise = rise[rise > t0]
    fall = blocks.crossings(time, waves["p2a"], vdd / 2, False)
    middles = [(t + fall[fall > t][0]) / 2 for t in rise if np.any(fall > t)]
    if not middles:
        raise blocks.BlockError("run: no whole integration phase")
    errors = 0
    for t_mid in middles:
        chi = np.interp(t_mid, time, waves["chi"])
        ch = np.interp(t_mid, time, waves["ch"])
        if abs(chi - vdd / 2) < 0.1 * vdd or abs(ch - vdd / 2) < 0.1 * vdd:
            raise blocks.BlockError(f"run: CHI or CH undecided at {t_mid:.4g} s")
        errors += int((chi > vdd / 2) != (ch > vdd / 2))
    return errors, len(middles)


def corner():
    """The command bench's environment from signoff."""
    return {"folder": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"], "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vdd": float(os.environ["SIGNOFF_VDD"])}


def block_figures(env):
    """The comparator and both OTAs in their integrators at both speeds, at the corner."""
    args = (env["folder"], env["header"], env["netlist"])
    cmp = blocks.comparator_deck(*args)
    ota = {(which, speed): blocks.ota_deck(which, speed, *args) for speed in (0, 1) for which in ("ota1", "ota2")}
    return cmp, ota


def capacitors(env, ota1):
    """Both integrators' capacitors: the first from the netlist that signoff gives (extracted), the second
    from its schematic, each with the kit's MIM capacitance per area at the corner (from an OTA1 deck)
    and one mismatch draw."""
    ca = ota1["mim_ca_ff_per_um2"]
    dw = ota1["mim_dw_um"]
    rng = np.random.default_rng(SEED_CAPS)
    with open(env["netlist"]) as handle:
        c1 = params.first_integrator_caps(handle.read(), ca, dw, rng)
    with open(os.path.join(blocks.ROOT, "spice/integrator2.spice")) as handle:
        c2 = params.second_integrator_caps(handle.read(), ca, dw, rng)
    return c1, c2


def stage2_figures(env):
    """OTA3 in integrator3 at both speeds, and integrator3's coefficients from its own transient deck."""
    args = (env["folder"], env["header"], env["netlist"])
    ota3 = {speed: blocks.ota_deck("ota3", speed, *args) for speed in (0, 1)}
    values, waves = blocks.int3_coeffs_deck(*args)
    coeffs = params.stage2_fit(values, waves, env["vdd"], blocks.crossings)
    return ota3, coeffs


def stage2_capacitors(env, ota1):
    """Stage 2's capacitors from int3_caps in the netlist that signoff gives (extracted), with the kit's
    MIM capacitance per area at the corner and a mismatch draw of their own (CR-4)."""
    rng = np.random.default_rng(SEED_CAPS_STAGE2)
    with open(env["netlist"]) as handle:
        return params.third_integrator_caps(handle.read(), ota1["mim_ca_ff_per_um2"], ota1["mim_dw_um"], rng)


def stage2_caps(c3):
    """Stage 2's capacitors, each the mean of its two sides."""
    return {name: (c3[f"{name}_p"] + c3[f"{name}_n"]) / 2 for name in ("cs", "cra", "crb", "ci")}


def third_integrator(ota3, ota3_fast, caps, coeffs, t_int):
    """The third integrator's parameters at one speed. Its coefficients are the steps fitted from the
    coefficient deck, which runs in the fast mode, times 1 + 1/T2 of OTA3 in the fast mode: the settled
    step of loop.settled is a u / (1 + 1/T2), and the model's integration applies that again. Finite gain,
    settling and swing come from OTA3's deck at the speed, the capacitors from int3_caps as signoff gives it
    (for the summing node's parasitic)."""
    scale = 1 + params.gain_fit(ota3_fast)["g0"]
    i3 = params.integrator(ota3, caps["cs"] + caps["cra"] + caps["crb"], caps["ci"], t_int)
    i3.update({"a": coeffs["k_y2"] * scale, "k_v1": coeffs["k_v1"] * scale, "k_v2": coeffs["k_v2"] * scale,
               "cs_f": caps["cs"], "cra_f": caps["cra"], "crb_f": caps["crb"], "ci_f": caps["ci"]})
    return i3


def stage2_parameters(model, cmp, ota3, c3, coeffs):
    """Stage 2's parameters in both modes, added to the model's: the third integrator (third_integrator),
    OTA3's noise from its deck at each speed, comparator 2's offset from the comparator deck (the same
    cell as comparator 1)."""
    caps = stage2_caps(c3)
    for speed in (0, 1):
        i3 = third_integrator(ota3[speed], ota3[1], caps, coeffs, model[speed]["int1"]["t_int_s"])
        o3 = params.noise_fit(ota3[speed])
        o3["offset_v"] = ota3[speed]["offset_mv"] * 1e-3
        model[speed].update({"int3": i3, "ota3": o3, "comparator2": {"offset_v": cmp["offset_mv"] * 1e-3}})
    return model


def first_integrator(ota1, c1, t_int, loss):
    """The first integrator's parameters at one speed, with its chopper-swap loss."""
    cs1 = (c1["cs_p"] + c1["cs_n"]) / 2
    ci1 = (c1["ci_p"] + c1["ci_n"]) / 2
    i1 = params.integrator(ota1, cs1, ci1, t_int)
    i1.update({"cs_f": cs1, "ci_f": ci1})
    i1.update(loss)
    return i1


def parameters(env, cmp, ota, c1, c2, t_int_fast, period_fast, loss):
    """The model's parameters in both modes. The integration time is P2A's high time in the fast-mode run;
    the slow mode's is longer by the half period. The chopper-swap loss is fitted in the fast mode and
    used in both."""
    cs2 = (c2["cs_p"] + c2["cs_n"]) / 2
    cr2 = (c2["cr_p"] + c2["cr_n"]) / 2
    ci2 = (c2["ci_p"] + c2["ci_n"]) / 2
    model = {}
    for speed in (0, 1):
        fs = FS_SLOW * (1 + speed)
        t_int = t_int_fast + (1 / fs - period_fast) / 2
        i1 = first_integrator(ota[("ota1", speed)], c1, t_int, loss)
        i2 = params.integrator(ota[("ota2", speed)], cs2 + cr2, ci2, t_int)
        i2.update({"a": cs2 / ci2, "b": cr2 / ci2, "cs_f": cs2, "cr_f": cr2, "ci_f": ci2})
        o1 = params.noise_fit(ota[("ota1", speed)])
        o1["offset_v"] = ota[("ota1", speed)]["offset_mv"] * 1e-3
        o2 = params.noise_fit(ota[("ota2", speed)])
        o2["offset_v"] = ota[("ota2", speed)]["offset_mv"] * 1e-3
        model[speed] = {"temp_c": env["temp"], "int1": i1, "int2": i2, "ota1": o1, "ota2": o2,
                        "comparator": {"offset_v": cmp["offset_mv"] * 1e-3}}
    return model


def say_spectra(results, infix=""):
    """Signal level and largest harmonic of each named SNDR result."""
    for name, result in results:
        say(f"signal_{infix}{name}_dbfs", result.signal_dbfs)
        if result.largest_harmonic is not None:
            say(f"largest_harmonic_{infix}{name}_dbc", result.largest_harmonic.level_dbc)
            say(f"largest_harmonic_{infix}{name}_order", result.largest_harmonic.order)


def say_block(tag, b):
    """An integrator's loop parameters."""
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


def say_noise(tag, o):
    """An OTA's noise and offset."""
    say(f"{tag}_white_nv_per_rthz_estimate", 1e9 * math.sqrt(o["white_density_v2_hz"]))
    say(f"{tag}_noise_1k_nv_per_rthz_estimate", 1e9 * math.sqrt(o["density_1k_v2_hz"]))
    say(f"{tag}_noise_bandwidth_mhz", o["enbw_hz"] * 1e-6)
    say(f"{tag}_sampled_white_uv_estimate", 1e6 * math.sqrt(o["white_v2"]))
    say(f"{tag}_flicker_k_estimate", o["flicker_k"])
    say(f"{tag}_flicker_alpha_estimate", o["flicker_alpha"])
    say(f"{tag}_offset_mv", o["offset_v"] * 1e3)


def cascade_figures(env, cmp, ota1, model, chopped):
    """Stage 2's parameters at the corner, and SNDR, dynamic range and peaks of the cascade's Y."""
    ota3, coeffs = stage2_figures(env)
    c3 = stage2_capacitors(env, ota1)
    stage2_parameters(model, cmp, ota3, c3, coeffs)
    # the fitted parameters of both stages, for the datasheet's plots (doc/plot_model.py)
    with open(os.path.join(env["folder"], "model_params.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), "chopped": chopped, "modes": model,
                   "int3_fit": coeffs}, handle, indent=1)

    say("int3_k_y2", coeffs["k_y2"])
    say("int3_k_v1", coeffs["k_v1"])
    say("int3_k_v2", coeffs["k_v2"])
    # the canceller expects k_y2 = k_v2 (Cs3 = Cr3b) and k_v1 = k_v2 / 8 (Cr3a = Cr3b / 8)
    say("int3_y2_path_error_pct", 100 * (coeffs["k_y2"] / coeffs["k_v2"] - 1))
    say("int3_d1_path_error_pct", 100 * (8 * coeffs["k_v1"] / coeffs["k_v2"] - 1))
    say("int3_fit_leak", coeffs["leak"])
    say("int3_fit_offset_mv", 1e3 * coeffs["offset_v"])
    say("int3_fit_residual_uv", 1e6 * coeffs["residual_v"])
    say("int3_fit_cycles", coeffs["cycles"])
    say("int3_fit_y3_low_v", coeffs["y3_low_v"])
    say("int3_fit_y3_high_v", coeffs["y3_high_v"])
    for name in ("cs", "cra", "crb", "ci"):
        say(f"{name}3_pf", model[0]["int3"][f"{name}_f"] * 1e12)
    say("comparator2_offset_mv", model[0]["comparator2"]["offset_v"] * 1e3)
    for speed in (0, 1):
        say_block(f"int3_s{speed}", model[speed]["int3"])
        say_noise(f"ota3_s{speed}", model[speed]["ota3"])
    sys.stdout.flush()

    try:
        slow, run_slow = model_cascade(model[0], FS_SLOW, BAND_SLOW, LEVEL_DBFS, SEED_RUN, chopped)
        fast, run_fast = model_cascade(model[1], 2 * FS_SLOW, 2 * BAND_SLOW, LEVEL_DBFS, SEED_RUN + 1, chopped)
        _, run_1db = model_cascade(model[0], FS_SLOW, BAND_SLOW, -1.0, SEED_RUN + 2, chopped)
        off = sndr.analyse(loop.canceller(run_slow["v1"], run_slow["v2"], cascade=False), FS_SLOW, BAND_SLOW)
        dr, dr_slope, _, _ = dynamic_range(model[0], FS_SLOW, BAND_SLOW, chopped, cascade=True)
    except (sndr.SpectrumError, params.ParamError) as error:
        print(f"model: no cascade SNDR or dynamic range figure: {error}")
        print(f"model: no cascade SNDR or dynamic range figure: {error}", file=sys.stderr)
        return
    say("sndr_cascade_22k_db", slow.sndr_db)
    say("sndr_cascade_44k_db", fast.sndr_db)
    say("dr_cascade_22k_db", dr)
    say("dr_cascade_line_slope", dr_slope)
    say("sndr_cascade_low_22k_db", off.sndr_db)
    say_spectra((("22k", slow), ("44k", fast)), "cascade_")
    # y3 in volts (differential), x2 in units of VREF, as stage 2's input
    for name, run in (("22k_m3dbfs", run_slow), ("44k_m3dbfs", run_fast), ("22k_m1dbfs", run_1db)):
        say(f"y3_peak_{name}_v", float(np.max(np.abs(run["y3"]))))
        say(f"x2_peak_{name}", float(np.max(np.abs(run["x2"]))))
    say("y_word_peak_22k_m3dbfs", float(np.max(np.abs(run_slow["Y"]))))


def say_loss(loss, prefix="chop_loss"):
    """The chopper-swap loss as a share of the state, signed: a gain would leak as much as a loss."""
    say(f"{prefix}_pct", 100 * loss["hold_leak"])
    say(f"{prefix}_decision_mv", 1e3 * loss["hold_v"])
    say(f"{prefix}_fit_residual_mv", 1e3 * loss["hold_fit_residual_v"])
    say(f"{prefix}_fit_phases", loss["hold_phases"])


def main():
    env = corner()
    cmp, ota = block_figures(env)

    # the short run: the chopper-swap loss, the integration time and the chopping pattern
    started = time.monotonic()
    values, waves = blocks.chop_loss_deck(env["folder"], env["header"], env["netlist"])
    run_seconds = time.monotonic() - started
    rec, period_fast = run_samples(values, waves, env["vdd"], 2)
    loss = params.hold_fit(values, waves, env["vdd"], blocks.crossings, CHOP_FIRST_CYCLE, CHOP_LEAST_PHASES)
    chopped, _ = is_chopped(rec["chop"])
    phase_errors, _ = chopper_phase_errors(waves, env["vdd"], values["t0_s"])
    t_int_fast = float(np.min(rec["t_int"]))

    c1, c2 = capacitors(env, ota[("ota1", 1)])
    model = parameters(env, cmp, ota, c1, c2, t_int_fast, period_fast, loss)

    say_loss(loss)
    say("chop_run_wall_s", run_seconds)
    say("chopper_phase_errors", phase_errors)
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
        say_spectra((("22k", slow), ("44k", fast)))
        say("y1_peak_22k_v", float(np.max(np.abs(y1s))))
        say("y2_peak_22k_v", float(np.max(np.abs(y2s))))
        say("y1_peak_44k_v", float(np.max(np.abs(y1f))))
        say("y2_peak_44k_v", float(np.max(np.abs(y2f))))
    cs1, ci1 = model[0]["int1"]["cs_f"], model[0]["int1"]["ci_f"]
    say("cs1_pf", cs1 * 1e12)
    say("ci1_pf", ci1 * 1e12)
    say("cs1_side_mismatch_pct", 100 * (c1["cs_p"] - c1["cs_n"]) / cs1)
    say("ci1_side_mismatch_pct", 100 * (c1["ci_p"] - c1["ci_n"]) / ci1)
    for name in ("cs", "cr", "ci"):
        say(f"{name}2_pf", model[0]["int2"][f"{name}_f"] * 1e12)
    say("comparator_offset_mv", cmp["offset_mv"])
    say("t_int_fast_ns", t_int_fast * 1e9)
    for speed in (0, 1):
        for block in ("int1", "int2"):
            say_block(f"{block}_s{speed}", model[speed][block])
        for block in ("ota1", "ota2"):
            say_noise(f"{block}_s{speed}", model[speed][block])
    sys.stdout.flush()

    # the 2-1 cascade mode: stage 2 and the canceller, after every figure of stage 1
    cascade_figures(env, cmp, ota[("ota1", 1)], model, chopped)


def run(entry, name):
    """A command bench's entry point: any failed simulation or unread figure exits non-zero."""
    try:
        entry()
    except (blocks.BlockError, params.ParamError, sndr.SpectrumError, KeyError, OSError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main, "model")

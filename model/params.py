"""The model's parameters, fitted from the block decks' figures at one corner.

Every parameter is derived here by the equation written beside it; model/loop.py uses them. Noise
figures come from .noise with the clocks held and are estimates.
"""

import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
VREF = 1.0  # VREFP - VREFN from the bench's sources, V
MIM = "sky130_fd_pr__cap_mim_m3_1"
# the kit's MIM matching: a unit's capacitance has a relative sigma of sw_mm_cmim / sqrt(W L), W and L
# in um with the kit's width offset (models_capacitors.spice, sw_mm_cmim in models_global.spice)
MIM_MATCHING = 4.7e-3


class ParamError(Exception):
    pass


def subckt_lines(text, name):
    """The lines of one .subckt in a netlist, continuation lines joined."""
    lines, keep = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines and keep:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1] == name
            continue
        if words and words[0].lower() == ".ends":
            if keep:
                return lines
            continue
        if keep and line and not line.startswith("*"):
            lines.append(line)
    raise ParamError(f"no .subckt {name} in the netlist")


def mim_units(lines):
    """Each MIM capacitor instance as (node1, node2, w_um, l_um), nodes in lower case."""
    units = []
    for line in lines:
        words = line.split()
        if MIM not in words:
            continue
        where = words.index(MIM)
        nodes = [word.lower() for word in words[1:where]]
        values = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", " ".join(words[where + 1:]).lower()))
        if len(nodes) != 2 or "w" not in values or "l" not in values:
            raise ParamError(f"unread MIM line: {line}")
        multiplier = float(values.get("mf", 1)) * float(values.get("m", 1))
        if multiplier != 1:
            raise ParamError(f"a MIM with a multiplier is not one unit: {line}")
        units.append((nodes[0], nodes[1], float(values["w"]), float(values["l"])))
    return units


def group(units, a, b, ca_ff_um2, dw_um, rng):
    """Capacitance between nodes a and b (F): each unit ca (W + dw)(L + dw), with the kit's matching
    drawn once a unit from rng (a fixed seed)."""
    total = 0.0
    count = 0
    for n1, n2, w, l in units:
        if {n1, n2} != {a, b}:
            continue
        wc, lc = w + dw_um, l + dw_um
        sigma = MIM_MATCHING / math.sqrt(wc * lc)
        total += ca_ff_um2 * 1e-15 * wc * lc * (1 + sigma * rng.standard_normal())
        count += 1
    if count == 0:
        raise ParamError(f"no MIM unit between {a} and {b}")
    return total, count


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def spice_number(text):
    """A SPICE value with an optional scale suffix (10f, 2.5p, 1e-15)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise ParamError(f"unread value {text!r}")
    suffix = match.group(2).lower()
    scale = 1e6 if suffix.startswith("meg") else SUFFIX.get(suffix[:1], 1.0) if suffix else 1.0
    return float(match.group(1)) * scale


def wiring(lines):
    """The extraction's own capacitors (C lines) as {(node, node): farads}, nodes in lower case."""
    caps = {}
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            key = tuple(sorted((words[1].lower(), words[2].lower())))
            caps[key] = caps.get(key, 0.0) + spice_number(words[3])
    return caps


def wire(wires, a, b):
    """The wiring capacitance between nodes a and b (F) in a wiring() map; 0 where there is none."""
    return wires.get(tuple(sorted((a, b))), 0.0)


def first_integrator_caps(netlist_text, ca, dw, rng):
    """Cs1 and Ci1 of each side from int1_network as signoff gives it (extracted or schematic).

    With the extraction's wiring capacitors, each is the MIM units plus the wiring between the same two
    nets, less the wiring from the same top net to the other side's net: the differential charge on a
    summing node is Ci (Y1P - sp) + Cx (Y1N - sp), so a cross capacitor Cx subtracts (likewise for Cs1).
    """
    lines = subckt_lines(netlist_text, "int1_network")
    units = mim_units(lines)
    wires = wiring(lines)
    caps = {}
    for side, other, top, bottom, summing, out in (("p", "n", "tp", "bp", "sp", "y1p"),
                                                   ("n", "p", "tn", "bn", "sn", "y1n")):
        cs, caps[f"cs_{side}_units"] = group(units, top, bottom, ca, dw, rng)
        ci, caps[f"ci_{side}_units"] = group(units, summing, out, ca, dw, rng)
        caps[f"cs_{side}_wiring"] = wire(wires, top, bottom) - wire(wires, top, "b" + other)
        caps[f"ci_{side}_wiring"] = wire(wires, summing, out) - wire(wires, summing, "y1" + other)
        caps[f"cs_{side}"] = cs + caps[f"cs_{side}_wiring"]
        caps[f"ci_{side}"] = ci + caps[f"ci_{side}_wiring"]
    return caps


def second_integrator_caps(netlist_text, ca, dw, rng):
    """Cs2, Cr2 and Ci2 of each side from int2_network (spice/integrator2.spice, schematic)."""
    units = mim_units(subckt_lines(netlist_text, "int2_network"))
    caps = {}
    for side, top, sample, ref, summing, out in (("p", "tp", "sbp", "rbp", "gn", "op"),
                                                  ("n", "tn", "sbn", "rbn", "gp", "on")):
        caps[f"cs_{side}"], _ = group(units, top, sample, ca, dw, rng)
        caps[f"cr_{side}"], _ = group(units, top, ref, ca, dw, rng)
        caps[f"ci_{side}"], _ = group(units, summing, out, ca, dw, rng)
    return caps


def third_integrator_caps(netlist_text, ca, dw, rng):
    """Cs3, Cr3a, Cr3b and Ci3 of each side from int3_caps as signoff gives it (extracted or schematic),
    each the MIM units plus the wiring between the same two nets, less the wiring from its top net to
    the other side's net (as first_integrator_caps)."""
    lines = subckt_lines(netlist_text, "int3_caps")
    units = mim_units(lines)
    wires = wiring(lines)
    caps = {}
    for side, other, top, sample, ref_a, ref_b, summing, out in (
            ("p", "n", "tp", "sbp", "rap", "rbp", "gn", "op"), ("n", "p", "tn", "sbn", "ran", "rbn", "gp", "on")):
        for name, a, b, cross in (("cs", top, sample, "sb" + other), ("cra", top, ref_a, "ra" + other),
                                  ("crb", top, ref_b, "rb" + other), ("ci", summing, out, "o" + other)):
            units_f, _ = group(units, a, b, ca, dw, rng)
            caps[f"{name}_{side}"] = units_f + wire(wires, a, b) - wire(wires, a, cross)
    return caps


def gain_fit(figs):
    """1/T2(y) = g0 + gq1 y + gq2 y^2 through the integration loop gains at 0 and +-0.4 V, and
    g1 = T2(0) / T1(0), the ratio of the two phases' loop gains at 0 V."""
    t0 = 10 ** (figs["loop_gain_db_case0"] / 20)
    tp = 10 ** (figs["loop_gain_db_case1"] / 20)
    tm = 10 ** (figs["loop_gain_db_case2"] / 20)
    t_hold = 10 ** (figs["loop_gain_db_case3"] / 20)
    g0 = 1 / t0
    gq1 = (1 / tp - 1 / tm) / 0.8
    gq2 = ((1 / tp + 1 / tm) / 2 - g0) / 0.16
    return {"g0": g0, "gq1": gq1, "gq2": gq2, "g1": t0 / t_hold}


def noise_fit(figs, f_white=1e6):
    """OTA noise from .noise in the integration loop (an estimate, clocks held).

    S_in(f) is the input-referred density and |H(f)| = onoise / inoise the gain from the OTA's input to
    the output, h0 = |H| at 1 kHz. Its white level Sw is S_in at f_white; its flicker part
    K / f^alpha is fitted to S_in - Sw from 10 Hz to 10 kHz. The sampled white variance is
    Sw times the loop's noise bandwidth, integral of |H / h0|^2 df, and the noise that the
    integrator samples at the end of each phase is that white sequence plus the flicker sequence.
    """
    f = figs["noise_f"]
    s_in = figs["noise_in"] ** 2
    h2 = (figs["noise_out"] / figs["noise_in"]) ** 2
    h0 = h2[np.argmin(abs(np.log(f / 1e3)))]
    sw = float(np.interp(np.log(f_white), np.log(f), s_in))
    enbw = float(np.trapezoid(h2 / h0 * f, np.log(f)))
    low = (f >= 10) & (f <= 1e4) & (s_in > 1.5 * sw)
    if low.sum() < 5:
        k, alpha = 0.0, 1.0
    else:
        slope, intercept = np.polyfit(np.log(f[low]), np.log(s_in[low] - sw), 1)
        k, alpha = float(math.exp(intercept)), float(-slope)
    return {"white_density_v2_hz": sw, "enbw_hz": enbw, "white_v2": sw * enbw, "flicker_k": k,
            "flicker_alpha": alpha, "density_1k_v2_hz": float(np.interp(np.log(1e3), np.log(f), s_in))}


def integrator(figs, cs, ci, t_int):
    """An integrator's loop parameters: coefficient, gain fit, settling and clip levels.

    With r = T2/T1 = F2/F1, F1 = Ci/(Ci + Cp) and F2 = Ci/(Ci + Cs + Cp), the summing node's parasitic
    is Cp = (r (Ci + Cs) - Ci) / (1 - r). The integration loop's crossing fc = F2 Gm / (2 pi CL), with
    Gm the half-circuit transconductance, gives the effective load CL; the differential slew rate is
    2 Imax / CL and the time constant 1 / (2 pi fc).
    """
    fit = gain_fit(figs)
    r = fit["g1"]
    cp = (r * (ci + cs) - ci) / (1 - r)
    f2 = ci / (ci + cs + cp)
    fc = figs["fc_mhz_case0"] * 1e6
    gm = figs["gm_half_ms"] * 1e-3
    cl = f2 * gm / (2 * math.pi * fc)
    block = dict(fit)
    block.update({"a": cs / ci, "cp_f": cp, "feedback_f2": f2, "load_f": cl, "tau_s": 1 / (2 * math.pi * fc),
                  "slew_v_per_s": 2 * figs["imax_ua"] * 1e-6 / cl, "t_int_s": t_int,
                  "y_lo_v": figs["clip_low_v"], "y_hi_v": figs["clip_high_v"]})
    return block


HOLD_FIRST_CYCLE = 25   # the replay's cycles from here on are fitted (bias and CMFB have settled)


def hold_fit(values, waves, vdd, crossings, first_cycle=HOLD_FIRST_CYCLE, least_phases=20):
    """The first integrator's loss in each sampling phase, from the transistor replay's run.

    The charge state s = y1 - (sp - sn) is read at the end of each integration phase (P2A's fall) and at
    the end of the next sampling phase, just before P1A falls: after that, the switches that end the
    phase move y1 and the summing nodes for a moment, which is not a change of charge. The difference
    of the two readings is fitted, by least squares over the cycles from first_cycle on, as
    -lam s - mu v_prev + c, v_prev being the decision of the integration phase before (D in its
    middle). The fit's rms residue is returned with it: the bench prints it, and a loss that the
    equation does not hold shows in the replay's agreement.
    """
    time = waves["time"]
    state = waves["y1"] - waves["sd"]
    rise = crossings(time, waves["p2a"], vdd / 2, True)
    fall = crossings(time, waves["p2a"], vdd / 2, False)
    p1a_fall = crossings(time, waves["p1a"], vdd / 2, False)
    t0, period = values["t0_s"], values["tclk_s"]
    rows, losses = [], []
    for t_fall in fall:
        cycle = int(math.floor((t_fall - t0) / period))
        if cycle < first_cycle:
            continue
        earlier = rise[rise < t_fall]
        later = rise[rise > t_fall]
        if len(earlier) == 0 or len(later) == 0:
            continue
        ends = p1a_fall[(p1a_fall > t_fall) & (p1a_fall < later[0])]
        if len(ends) != 1:
            raise ParamError(f"hold fit: {len(ends)} falls of P1A between P2A's fall at {t_fall:.4g} s "
                             "and its next rise, not one")
        t_mid = (earlier[-1] + t_fall) / 2
        v_prev = 1.0 if np.interp(t_mid, time, waves["d"]) > vdd / 2 else -1.0
        before = np.interp(t_fall - 0.1e-9, time, state)
        after = np.interp(ends[0] - 0.5e-9, time, state)
        rows.append([-before, -v_prev, 1.0])
        losses.append(after - before)
    if len(rows) < least_phases:
        raise ParamError(f"hold fit: {len(rows)} sampling phases to fit, fewer than {least_phases}")
    a = np.array(rows)
    b = np.array(losses)
    (lam, mu, c), *_ = np.linalg.lstsq(a, b, rcond=None)
    residual = float(np.sqrt(np.mean((b - a @ np.array([lam, mu, c])) ** 2)))
    return {"hold_leak": float(lam), "hold_v": float(mu), "hold_offset_v": float(c),
            "hold_fit_residual_v": residual, "hold_phases": len(rows)}


def stage2_fit(values, waves, vdd, crossings, least_cycles=24):
    """integrator3's coefficients from the coefficient deck's run (model/decks/int3_coeffs.sp).

    Each cycle n from the end of the deck's warm-up on gives one step of y3, read 0.5 ns before P1A
    falls in cycle n and in cycle n + 1: the held output at the end of the sampling phase, before the
    switches that end it move y3 for a moment, which is not a change of charge (as in hold_fit). y2 is
    read at the pins at the same time in cycle n (what Cs3 takes), D1 and D2 in the middle of P2A. The
    steps are fitted, by least squares, as

        y3[n+1] - y3[n] = k_y2 y2 - k_v1 v1 - k_v2 v2 - leak y3[n] + c

    The leak holds OTA3's finite gain (the settled step's y (1/T1 - 1/T2)); the fit's rms residue is
    returned with it.
    """
    time = waves["time"]
    half = vdd / 2
    t0, period = values["t0_s"], values["tclk_s"]
    first = int(values["nservo"]) + 1
    rise = crossings(time, waves["p2a"], half, True)
    fall = crossings(time, waves["p2a"], half, False)
    p1a_fall = crossings(time, waves["p1a"], half, False)
    by_cycle = {}
    for t in p1a_fall:
        by_cycle[int(math.floor((t - t0) / period)) + 1] = t
    rows, steps = [], []
    for cycle in sorted(by_cycle):
        if cycle < first or cycle + 1 not in by_cycle:
            continue
        t_sample, t_next = by_cycle[cycle], by_cycle[cycle + 1]
        starts = rise[(rise > t_sample) & (rise < t_next)]
        ends = fall[(fall > t_sample) & (fall < t_next)]
        if len(starts) != 1 or len(ends) != 1:
            raise ParamError(f"stage 2 fit: cycle {cycle} has {len(starts)} rises and {len(ends)} falls of P2A "
                             "between two falls of P1A, not one each")
        t_mid = (starts[0] + ends[0]) / 2
        levels = []
        for name in ("d1", "d2"):
            level = np.interp(t_mid, time, waves[name])
            if abs(level - half) < 0.3 * vdd:
                raise ParamError(f"stage 2 fit: {name.upper()} undecided in P2 of cycle {cycle}")
            levels.append(1.0 if level > half else -1.0)
        y2 = np.interp(t_sample - 0.5e-9, time, waves["y2"])
        before = np.interp(t_sample - 0.5e-9, time, waves["y3"])
        after = np.interp(t_next - 0.5e-9, time, waves["y3"])
        rows.append([y2, -levels[0], -levels[1], -before, 1.0])
        steps.append(after - before)
    if len(rows) < least_cycles:
        raise ParamError(f"stage 2 fit: {len(rows)} cycles to fit, fewer than {least_cycles}")
    a = np.array(rows)
    b = np.array(steps)
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise ParamError("stage 2 fit: y2, D1 and D2 do not vary independently over the fitted cycles")
    fit, *_ = np.linalg.lstsq(a, b, rcond=None)
    residual = float(np.sqrt(np.mean((b - a @ fit) ** 2)))
    k_y2, k_v1, k_v2, leak, offset = (float(value) for value in fit)
    return {"k_y2": k_y2, "k_v1": k_v1, "k_v2": k_v2, "leak": leak, "offset_v": offset,
            "residual_v": residual, "cycles": len(rows), "y3_low_v": float(np.min(-a[:, 3])),
            "y3_high_v": float(np.max(-a[:, 3]))}

"""Short tests of the model's equations (model/loop.py, model/params.py) on cases with known answers."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import bench, loop, params, sndr  # noqa: E402


def ideal_block(a):
    """An integrator with no error: infinite gain, instant settling, no clipping, no sampling loss."""
    return {"a": a, "g1": 1.0, "g0": 0.0, "gq1": 0.0, "gq2": 0.0, "tau_s": 1e-12, "slew_v_per_s": 1e12,
            "t_int_s": 40e-9, "y_lo_v": -10.0, "y_hi_v": 10.0}


def ideal_params(**change):
    noiseless = {"white_v2": 0.0, "flicker_k": 0.0, "flicker_alpha": 1.0, "offset_v": 0.0}
    i1 = dict(ideal_block(0.25), cs_f=2e-12, ci_f=8e-12)
    i2 = dict(ideal_block(0.5), b=0.25, cs_f=1e-12, cr_f=0.5e-12, ci_f=2e-12)
    # stage 2: y3 += 0.25 y2 - v1 / 32 - 0.25 v2 (Cs3 0.5 pF, Cr3a 62.5 fF, Cr3b 0.5 pF, Ci3 2 pF)
    i3 = dict(ideal_block(0.25), k_v1=1 / 32, k_v2=0.25, cs_f=0.5e-12, cra_f=62.5e-15, crb_f=0.5e-12, ci_f=2e-12)
    p = {"temp_c": -273.15, "int1": i1, "int2": i2, "int3": i3, "ota1": dict(noiseless), "ota2": dict(noiseless),
         "ota3": dict(noiseless), "comparator": {"offset_v": 0.0}, "comparator2": {"offset_v": 0.0}}
    p.update(change)
    return p


def test_ideal_loop_matches_the_architecture():
    # the architecture's behavioural loop: 86.6 dB SQNR at -3 dBFS in the 22.05 kHz band; the model with
    # every error set to zero must land near it (the figure depends on the record and the tone's bin)
    result, y1, y2 = bench.model_sndr(ideal_params(), bench.FS_SLOW, bench.BAND_SLOW, -3.0, 1)
    assert result.sndr_db == pytest.approx(86.6, abs=2.0)
    # and the architecture's peaks at -3 dBFS: 0.77 V on y1, 0.72 V on y2 (both within 15 %)
    assert np.max(np.abs(y1)) == pytest.approx(0.77, rel=0.15)
    assert np.max(np.abs(y2)) == pytest.approx(0.72, rel=0.15)


def test_ideal_cascade_matches_the_architecture():
    # the architecture's ideal loop at -3 dBFS in the 22.05 kHz band: 85.8 dB for stage 1 and 107.7 dB for
    # the cascade (2^16 points there, 2^17 here: the figures move by about 1 dB with the record), and
    # peaks of 0.59 on x2 and 0.37 on y3 (this record's x2 reaches 0.64)
    stage1, _, _ = bench.model_sndr(ideal_params(), bench.FS_SLOW, bench.BAND_SLOW, -3.0, 1)
    result, run = bench.model_cascade(ideal_params(), bench.FS_SLOW, bench.BAND_SLOW, -3.0, 1)
    assert stage1.sndr_db == pytest.approx(85.8, abs=1.5)
    assert result.sndr_db == pytest.approx(107.7, abs=1.5)
    assert result.sndr_db - stage1.sndr_db > 20
    assert result.signal_dbfs == pytest.approx(-3.0, abs=0.05)
    assert np.max(np.abs(run["x2"])) == pytest.approx(0.59, rel=0.15)
    assert np.max(np.abs(run["y3"])) == pytest.approx(0.37, rel=0.15)
    # the canceller's words: odd integers from -33 to +33, reaching both ends
    words = run["Y"]
    assert np.all(words == np.round(words)) and np.all(words % 2 == 1)
    assert words.min() == -33 and words.max() == 33


def test_cascade_leaves_stage_one_as_it_was():
    # with noise on, the cascade's stage 1 is simulate()'s run with the same seed, bit for bit
    p = ideal_params(temp_c=26.85)
    p["ota1"] = {"white_v2": 1e-8, "flicker_k": 1e-12, "flicker_alpha": 1.0, "offset_v": 1e-3}
    x = bench.tone(-3.0, bench.FS_SLOW, 4096)
    v, y1, y2 = loop.simulate(x, bench.FS_SLOW, p, 7)
    run = loop.simulate_cascade(x, bench.FS_SLOW, p, 7)
    np.testing.assert_array_equal(run["v1"], v)
    np.testing.assert_array_equal(run["y1"], y1)
    np.testing.assert_array_equal(run["y2"], y2)


def shifted(a, k):
    """a delayed by k cycles, zero before the record."""
    return np.concatenate((np.zeros(k), a[:len(a) - k]))


def cancellation_parts(run, x):
    """z^-3 X and E1, E2 of the ideal loop: e1[n] = v1[n] - 8 y2[n-1], e2[n] = v2[n] - 4 y3[n-1]."""
    e1 = run["v1"] - 8 * shifted(run["y2"], 1)
    e2 = run["v2"] - 4 * shifted(run["y3"], 1)
    return shifted(x, 3), e1, e2


def third_difference(a):
    return a - 3 * shifted(a, 1) + 3 * shifted(a, 2) - shifted(a, 3)


def test_canceller_cancels_the_first_stage_error_exactly():
    # Y = z^-3 X + 8 (1 - z^-1)^3 E2 in the ideal loop, once the start's history has passed (cycle 4 on)
    x = bench.tone(-3.0, bench.FS_SLOW, 6000)
    run = loop.simulate_cascade(x, bench.FS_SLOW, ideal_params(), 1)
    x3, e1, e2 = cancellation_parts(run, x)
    rest = run["Y"] - x3 - 8 * third_difference(e2)
    assert np.max(np.abs(rest[4:])) < 1e-12
    # and a delay one cycle off leaves exactly (1 - z^-1)^3 E1 (v1 not delayed, with z^-2 X) or its delayed
    # copy (v2 a cycle late): the error that a wrong delay lets through, which the SQNR alone hardly shows
    early = run["v1"] + 8 * (run["v2"] - 2 * shifted(run["v2"], 1) + shifted(run["v2"], 2))
    late = shifted(run["v1"], 1) + 8 * (shifted(run["v2"], 1) - 2 * shifted(run["v2"], 2) + shifted(run["v2"], 3))
    assert np.max(np.abs((early - shifted(x, 2) - 8 * third_difference(e2) - third_difference(e1))[4:])) < 1e-12
    assert np.max(np.abs((late - x3 - 8 * shifted(third_difference(e2), 1)
                          - shifted(third_difference(e1), 1))[5:])) < 1e-12
    assert np.max(np.abs(third_difference(e1)[4:])) > 1


def test_stage_two_samples_the_y2_that_comparator_one_strobes():
    # stage 2's input is x2[n] = (8 y2[n-1] - v1[n]) / 8 = -e1[n] / 8, with y2[n-1] the value that
    # decided v1[n]; taking y2[n] instead breaks the identity above
    x = bench.tone(-3.0, bench.FS_SLOW, 3000)
    run = loop.simulate_cascade(x, bench.FS_SLOW, ideal_params(), 1)
    _, e1, _ = cancellation_parts(run, x)
    np.testing.assert_allclose(run["x2"], -e1 / 8, atol=1e-14)
    assert np.all(run["v1"][1:] == np.where(run["y2"][:-1] > 0, 1.0, -1.0))
    late = (8 * run["y2"] - run["v1"]) / 8
    assert np.max(np.abs(late - run["x2"])) > 0.1


def test_cascade_low_passes_the_first_stage():
    x = bench.tone(-3.0, bench.FS_SLOW, bench.N_FFT + bench.N_WARM)
    run = loop.simulate_cascade(x, bench.FS_SLOW, ideal_params(), 1, cascade=False)
    np.testing.assert_array_equal(run["Y"][1:], run["v1"][:-1])
    low, _ = bench.model_cascade(ideal_params(), bench.FS_SLOW, bench.BAND_SLOW, -3.0, 1, cascade=False)
    stage1, _, _ = bench.model_sndr(ideal_params(), bench.FS_SLOW, bench.BAND_SLOW, -3.0, 1)
    assert low.sndr_db == pytest.approx(stage1.sndr_db, abs=0.01)


def test_stage_two_noise_reaches_y_shaped_twice():
    # OTA3 white noise of variance s^2 at y3's step, referred to stage 2's input, is e3 / a3 = 4 e3; it
    # leaves stage 2 as z^-1 E3 / a3 and the canceller multiplies it by 8 (1 - z^-1)^2: in band
    # 1024 s^2 (2 / fs) int_0^B (2 sin(pi f / fs))^4 df = 1024 s^2 2 (2 pi)^4 (B / fs)^5 / 5. With
    # s^2 = 1e-2 that is 5.8e-9, so SNR = 10 log10(0.25 / 5.8e-9) = 76.3 dB, far over quantization's
    p = ideal_params()
    s2 = 1e-2
    gain = (0.5e-12 + 62.5e-15 + 0.5e-12) / 2e-12
    p["ota3"] = {"white_v2": s2 / gain ** 2, "flicker_k": 0.0, "flicker_alpha": 1.0, "offset_v": 0.0}
    in_band = 1024 * s2 * 2 * (2 * math.pi) ** 4 * (bench.BAND_SLOW / bench.FS_SLOW) ** 5 / 5
    result, _ = bench.model_cascade(p, bench.FS_SLOW, bench.BAND_SLOW, -3.0, 1)
    assert result.sndr_db == pytest.approx(10 * math.log10(0.25 / in_band), abs=1.0)


def test_d1_path_on_d2_costs_a_few_db_and_shows_in_x2():
    # Cr3a switched by D2 (a fault first tried as the planted one, design notes): k_v1 = 0 and
    # k_v2 = 0.25 + 1/32. Stage 2 then sees 0.89 y2 in place of y2 - v1 / 8, which leaks e1 at -19 dB,
    # shaped twice: the ideal cascade loses about 4 dB, far less than the thermal floor hides
    p = ideal_params()
    p["int3"] = dict(p["int3"], k_v1=0.0, k_v2=0.25 + 1 / 32)
    good, _ = bench.model_cascade(ideal_params(), bench.FS_SLOW, bench.BAND_SLOW, -3.0, 1)
    bad, run = bench.model_cascade(p, bench.FS_SLOW, bench.BAND_SLOW, -3.0, 1)
    assert 2 < good.sndr_db - bad.sndr_db < 8
    x = bench.tone(-3.0, bench.FS_SLOW, 3000)
    run = loop.simulate_cascade(x, bench.FS_SLOW, p, 1)
    np.testing.assert_allclose(run["x2"][1:], 0.25 / (0.25 + 1 / 32) * run["y2"][:-1], atol=1e-14)


def test_stage2_fit_recovers_known_coefficients():
    # a made-up run of the coefficient deck: y3 steps by k_y2 y2 - k_v1 v1 - k_v2 v2 - leak y3 + c in
    # each P2, with a 3 mV kick at the end of each P1 that is no change of charge and must not reach the fit
    from model import blocks
    k = {"k_y2": 0.2497, "k_v1": 0.0312, "k_v2": 0.2501, "leak": 3e-4, "offset_v": 2e-5}
    period, t0, vdd = 88.6e-9, 1e-6, 1.8
    time, y2w, y3w, d1w, d2w, p1a, p2a = [], [], [], [], [], [], []
    y3 = 0.1
    for cycle in range(1, 41):
        start = t0 + (cycle - 1) * period
        v2 = 1.0 if cycle % 2 else -1.0
        v1 = 1.0 if (cycle - 1) % 4 < 2 else -1.0
        y2 = 0.3 if (cycle - 1) % 8 < 4 else -0.3
        after = y3 + k["k_y2"] * y2 - k["k_v1"] * v1 - k["k_v2"] * v2 - k["leak"] * y3 + k["offset_v"]
        for share, a1, a2, out in ((0.01, vdd, 0.0, y3), (0.47, vdd, 0.0, y3), (0.475, 0.0, 0.0, y3 + 3e-3),
                                   (0.49, 0.0, 0.0, y3 + 3e-3), (0.5, 0.0, vdd, y3), (0.7, 0.0, vdd, after),
                                   (0.97, 0.0, vdd, after), (0.98, 0.0, 0.0, after)):
            time.append(start + share * period)
            p1a.append(a1)
            p2a.append(a2)
            y3w.append(out)
            y2w.append(y2)
            d1w.append(vdd if v1 > 0 else 0.0)
            d2w.append(vdd if v2 > 0 else 0.0)
        y3 = after
    waves = {name: np.array(wave) for name, wave in (("time", time), ("y2", y2w), ("y3", y3w), ("d1", d1w),
                                                      ("d2", d2w), ("p1a", p1a), ("p2a", p2a))}
    fit = params.stage2_fit({"t0_s": t0, "tclk_s": period, "nservo": 8}, waves, vdd, blocks.crossings)
    for name, value in k.items():
        assert fit[name] == pytest.approx(value, rel=1e-6, abs=1e-12)
    assert fit["cycles"] == 31 and fit["residual_v"] < 1e-9
    # D1 held through every fitted cycle: the fit cannot part it from the offset, and says so
    waves["d1"] = np.full(len(time), vdd)
    with pytest.raises(params.ParamError, match="independently"):
        params.stage2_fit({"t0_s": t0, "tclk_s": period, "nservo": 8}, waves, vdd, blocks.crossings)


def test_third_integrator_caps_are_read_from_the_schematic():
    caps = params.third_integrator_caps(open(Path(__file__).resolve().parents[1] / "spice/int3_caps.spice").read(),
                                        2.0, 0.0, np.random.default_rng(0))
    unit = 2e-15 * 15.6 * 15.6
    for side in ("p", "n"):
        assert caps[f"cs_{side}"] == pytest.approx(unit, rel=0.03)
        assert caps[f"crb_{side}"] == pytest.approx(unit, rel=0.03)
        assert caps[f"ci_{side}"] == pytest.approx(4 * unit, rel=0.03)
        assert caps[f"cra_{side}"] == pytest.approx(unit / 8, rel=0.1)


def test_third_integrator_caps_take_the_extractions_wiring():
    # an extraction's C lines: 10 fF more between Cs3's plates, 4 fF from its top plate to the other
    # side's bottom plate, which counts against it; both reads draw the units' spread from one seed
    text = """.subckt int3_caps TP TN SBP SBN RBP RBN RAP RAN GN GP OP ON VSS
X0 TP SBP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
X1 TN SBN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
X2 TP RBP sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
X3 TN RBN sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
X4 TP RAP sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
X5 TN RAN sky130_fd_pr__cap_mim_m3_1 w=5.42 l=5.42
X6 GN OP sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
X7 GP ON sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2
C0 TP SBP 10f
C1 TP SBN 4f
C2 VSS TP 7f
.ends
"""
    plain = params.third_integrator_caps(text.replace("C0 TP SBP 10f\nC1 TP SBN 4f\n", ""), 2.0, 0.0,
                                         np.random.default_rng(0))
    wired = params.third_integrator_caps(text, 2.0, 0.0, np.random.default_rng(0))
    assert wired["cs_p"] - plain["cs_p"] == pytest.approx(6e-15)
    assert wired["cs_n"] == plain["cs_n"]
    assert wired["ci_p"] == plain["ci_p"]


def test_kt_over_c_sets_the_floor():
    # with kT/C of Cs1 alone at 300 K (4 kT / Cs1 over the 128 times oversampled band: 65 pV^2) and a
    # -3 dBFS tone (0.25 V^2), the SNR that noise alone allows is 10 log10(0.25 / 65e-12) = 95.9 dB;
    # with quantization noise (86.6 dB) the total sits near 86.1 dB, clearly under the ideal figure
    p = ideal_params(temp_c=26.85)
    noise_only = 10 * math.log10(0.25 / (4 * 1.380649e-23 * 300 / 2e-12 / 128))
    assert noise_only == pytest.approx(95.9, abs=0.1)
    result, _, _ = bench.model_sndr(p, bench.FS_SLOW, bench.BAND_SLOW, -3.0, 1)
    assert 80 < result.sndr_db < 88


def test_white_noise_of_known_power_sets_sndr():
    # 1e-8 V^2 of white OTA1 noise a cycle (white over 0 to fs/2): in band 1e-8 / 128 = 78 pV^2 ...
    # make it large, 1e-6 V^2, so that it dominates: SNR = 10 log10(0.25 / (1e-6 / 128)) = 75.05 dB
    p = ideal_params()
    p["ota1"] = {"white_v2": 1e-6, "flicker_k": 0.0, "flicker_alpha": 1.0, "offset_v": 0.0}
    result, _, _ = bench.model_sndr(p, bench.FS_SLOW, bench.BAND_SLOW, -3.0, 1)
    # quantization noise (86.6 dB) adds about 0.3 dB
    assert result.sndr_db == pytest.approx(75.05 - 0.3, abs=1.0)


def test_settled_solves_the_charge_equation():
    # y* (1 + 1/T2(y*)) = y (1 + 1/T1(y)) + a u with 1/T2 = g0 + gq1 y + gq2 y^2, 1/T1 = g1 / T2
    g0, gq1, gq2, g1, a = 1e-3, 2e-4, 5e-3, 0.8, 0.25
    y, u = 0.3, 0.7
    ys = loop.settled(y, u, a, g1, g0, gq1, gq2, 20)
    lhs = ys * (1 + g0 + gq1 * ys + gq2 * ys ** 2)
    rhs = y * (1 + g1 * (g0 + gq1 * y + gq2 * y ** 2)) + a * u
    assert lhs == pytest.approx(rhs, rel=1e-12)


def test_settling_error_regions():
    tau, slew = 2e-9, 100e6
    # linear: a small step decays as e^(-t/tau)
    assert loop.settling_error(0.1, tau, slew, 10e-9) == pytest.approx(0.1 * math.exp(-5))
    # slewing first: 0.5 V at 100 V/us slews for 5 ns - tau = 3 ns, then decays from slew tau = 0.2 V
    assert loop.settling_error(0.5, tau, slew, 10e-9) == pytest.approx(0.2 * math.exp(-7 / 2))
    # still slewing at the end
    assert loop.settling_error(-0.5, tau, slew, 2e-9) == pytest.approx(-(0.5 - 0.2))


def test_gain_fit_through_three_points():
    figs = {"loop_gain_db_case0": 60.0, "loop_gain_db_case1": 54.0, "loop_gain_db_case2": 56.0,
            "loop_gain_db_case3": 62.0}
    fit = params.gain_fit(figs)
    for y, db in ((0.0, 60.0), (0.4, 54.0), (-0.4, 56.0)):
        inv = fit["g0"] + fit["gq1"] * y + fit["gq2"] * y * y
        assert -20 * math.log10(inv) == pytest.approx(db, abs=1e-9)
    assert fit["g1"] == pytest.approx(10 ** (-2 / 20))


def hold_run(loss, seed, period=100e-9, t0=1e-6, vdd=1.8, cycles=60):
    """A made-up replay waveform: in each sampling phase the state s becomes loss(s, v_prev, rng),
    then the integration phase adds 0.25 (0.3 - v) with a random decision v."""
    rng = np.random.default_rng(seed)
    time, state, d, p2a, p1a = [], [], [], [], []
    s, v_prev = 0.0, 1.0
    for k in range(cycles):
        start = t0 + k * period
        v = 1.0 if rng.random() < 0.5 else -1.0
        s_p1 = loss(s, v_prev, rng)
        s_p2 = s_p1 + 0.25 * (0.3 - v)
        # P2A's and P1A's edges take 0.4 ns; the state moves only while P2A is high, as the charge state
        # does, and in the sampling phase; P1A falls 2.6 ns before P2A rises, and a kick of 5 mV after
        # P1A's fall, which is no change of charge, must not reach the fit
        for t, level, la, st, dv in ((start + 1e-9, 0.0, vdd, s_p1, v_prev),
                                     (start + 47e-9, 0.0, vdd, s_p1, v_prev),
                                     (start + 47.4e-9, 0.0, 0.0, s_p1, v_prev),
                                     (start + 48e-9, 0.0, 0.0, s_p1 + 5e-3, v_prev),
                                     (start + 49.8e-9, 0.0, 0.0, s_p1, v),
                                     (start + 50.2e-9, vdd, 0.0, s_p1, v), (start + 60e-9, vdd, 0.0, s_p2, v),
                                     (start + 98.8e-9, vdd, 0.0, s_p2, v), (start + 99.2e-9, 0.0, 0.0, s_p2, v)):
            time.append(t)
            p2a.append(level)
            p1a.append(la)
            state.append(st)
            d.append(vdd if dv > 0 else 0.0)
        s, v_prev = s_p2, v
    waves = {"time": np.array(time), "y1": np.array(state), "sd": np.zeros(len(time)), "d": np.array(d),
             "p2a": np.array(p2a), "p1a": np.array(p1a)}
    return {"t0_s": t0, "tclk_s": period}, waves, vdd


def test_hold_loss_fit_recovers_a_known_loss():
    # the state loses 0.4 % of itself and 0.9 mV times the last decision in each sampling phase
    from model import blocks
    lam, mu = 4e-3, 0.9e-3
    values, waves, vdd = hold_run(lambda s, v_prev, rng: (1 - lam) * s - mu * v_prev, 3)
    fit = params.hold_fit(values, waves, vdd, blocks.crossings)
    assert fit["hold_leak"] == pytest.approx(lam, rel=1e-6)
    assert fit["hold_v"] == pytest.approx(mu, rel=1e-6)


def test_hold_loss_that_the_equation_does_not_hold_shows_in_the_residue():
    # a sampling-phase loss with a random part of 2 mV rms is not -lam s - mu v_prev + c: the fit's
    # residue, which the bench prints, must say so
    from model import blocks
    values, waves, vdd = hold_run(lambda s, v_prev, rng: s + 2e-3 * rng.standard_normal(), 5)
    fit = params.hold_fit(values, waves, vdd, blocks.crossings)
    assert fit["hold_fit_residual_v"] == pytest.approx(2e-3, rel=0.3)


def test_mim_lines_are_read_as_units():
    text = """.subckt int1_network A B
X1 tp bp sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
xc2 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
X3 sp Y1P sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X4 sp Y1P sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X5 sp Y1P sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X6 sp Y1P sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X7 sp Y1P sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X8 sp Y1P sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X9 sp Y1P sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X10 sp Y1P sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X11 tn bn sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X12 tn bn sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X13 sn Y1N sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X14 sn Y1N sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X15 sn Y1N sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X16 sn Y1N sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X17 sn Y1N sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X18 sn Y1N sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X19 sn Y1N sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
X20 sn Y1N sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6
Cw1 tp bp 10f
Cw2 tp bn 2f
.ends
"""
    caps = params.first_integrator_caps(text, 2.0, 0.0, np.random.default_rng(0))
    unit = 2e-15 * 15.6 * 15.6
    assert caps["cs_p_units"] == 2 and caps["ci_p_units"] == 8
    assert caps["cs_p"] == pytest.approx(2 * unit + 8e-15, rel=1e-3)
    assert caps["ci_n"] == pytest.approx(8 * unit, rel=1e-3)


def test_missing_capacitor_group_is_an_error():
    with pytest.raises(params.ParamError):
        params.first_integrator_caps(".subckt int1_network A\nX1 tp bp sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n.ends\n",
                                     2.0, 0.0, np.random.default_rng(0))


def test_sndr_code_reads_the_model_bitstream():
    result, _, _ = bench.model_sndr(ideal_params(), bench.FS_SLOW, bench.BAND_SLOW, -3.0, 1)
    assert isinstance(result, sndr.SpectrumResult)
    assert result.signal_dbfs == pytest.approx(-3.0, abs=0.1)



def chopper_run(chi_levels, ch_levels, vdd=1.8, period=88.6e-9):
    """P2A high from 0.45 to 0.95 of each cycle; CHI and CH held at the given level through each cycle."""
    time, p2a, chi, ch = [], [], [], []
    for k, (a, b) in enumerate(zip(chi_levels, ch_levels)):
        start = k * period
        for share, level in ((0.01, 0.0), (0.44, 0.0), (0.46, vdd), (0.94, vdd), (0.96, 0.0), (0.99, 0.0)):
            time.append(start + share * period)
            p2a.append(level)
            chi.append(a)
            ch.append(b)
    return {"time": np.array(time), "p2a": np.array(p2a), "chi": np.array(chi), "ch": np.array(ch)}, vdd


def test_chopper_phase_errors_counts_planted_disagreements():
    ch = [1.8 * (k % 2) for k in range(20)]
    chi = list(ch)
    chi[3] = 1.8 - chi[3]
    chi[11] = 1.8 - chi[11]
    waves, vdd = chopper_run(chi, ch)
    assert bench.chopper_phase_errors(waves, vdd, -1.0) == (2, 20)
    # the same with the roles of CHI and CH swapped
    waves, vdd = chopper_run(ch, chi)
    assert bench.chopper_phase_errors(waves, vdd, -1.0) == (2, 20)


def test_chopper_phase_errors_refuses_an_undecided_level():
    ch = [1.8 * (k % 2) for k in range(10)]
    chi = list(ch)
    chi[5] = 0.95
    waves, vdd = chopper_run(chi, ch)
    from model import blocks
    with pytest.raises(blocks.BlockError):
        bench.chopper_phase_errors(waves, vdd, -1.0)


def test_chopping_pattern():
    assert bench.is_chopped(np.array([1.0, -1.0, 1.0, -1.0])) == (True, 3)
    assert bench.is_chopped(np.array([1.0, 1.0, 1.0])) == (False, 0)
    from model import blocks
    with pytest.raises(blocks.BlockError):
        bench.is_chopped(np.array([1.0, -1.0, -1.0, 1.0]))


def test_chopper_phase_errors_leaves_out_the_supply_ramp():
    # a phase before t0 with CHI undecided, as during the supply's ramp, is not read
    ch = [1.8 * (k % 2) for k in range(10)]
    chi = list(ch)
    chi[0] = 0.95
    waves, vdd = chopper_run(chi, ch)
    period = 88.6e-9
    assert bench.chopper_phase_errors(waves, vdd, 0.9 * period) == (0, 9)

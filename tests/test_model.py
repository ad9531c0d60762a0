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
    p = {"temp_c": -273.15, "int1": i1, "int2": i2, "ota1": dict(noiseless), "ota2": dict(noiseless),
         "comparator": {"offset_v": 0.0}}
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

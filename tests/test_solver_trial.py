import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import solver_trial as st  # noqa: E402

VDD = 1.8
T0 = 1e-6
TCLK = 1 / 11.2896e6
NCYC = 30
RNG = np.random.default_rng(7)
BITS = RNG.integers(0, 2, NCYC).astype(bool)
Y1 = RNG.uniform(-0.3, 0.3, NCYC)
Y2 = RNG.uniform(-0.5, 0.5, NCYC)


def write_run(folder, bits=BITS, y1=Y1, y2=Y2, klu=0, d_level=None, seconds=100.0):
    """A made-up run: P1 rises 2 ns into each cycle, y1 and y2 change half a cycle in, D is held per cycle."""
    folder.mkdir(parents=True)
    t = np.arange(0, T0 + NCYC * TCLK, 0.5e-9)
    k = np.clip(np.floor((t - T0) / TCLK).astype(int), 0, NCYC - 1)
    phase = (t - T0) / TCLK - np.floor((t - T0) / TCLK)
    p1 = np.where((t >= T0) & (phase >= 2e-9 / TCLK) & (phase < 0.45), VDD, 0.0)
    # values of cycle k hold from half a cycle before its strobe to half a cycle after
    kk = np.clip(np.floor((t - T0) / TCLK + 0.5).astype(int), 0, NCYC - 1)
    d = np.where(bits[k], VDD, 0.0) if d_level is None else d_level(k)
    table = np.column_stack([t, y1[kk], y2[kk], d, p1, p1])
    with open(folder / "solver_trial.txt", "w") as f:
        f.write(" ".join(st.COLUMNS) + "\n")
        np.savetxt(f, table, fmt="%.12e")
    solver = "KLU" if klu else "SPARSE 1.3"
    (folder / "run.log").write_text(
        f"Using {solver} as Direct Linear Solver\n"
        f"time_points = {len(t)}\nt0_s = {T0:.6e}\ntclk_s = {TCLK:.9e}\nvdd_v = {VDD}\n"
        f"Transient timepoints = {len(t) + 10}\n\nAccepted timepoints = {len(t)}\n\n"
        f"Rejected timepoints = 10\n\nTransient analysis time = {seconds}\n")
    (folder / "run.sp").write_text(
        f".param chgtol_fc=10.0\n.param klu={klu:.1f}\n.param reltol=0.001\n.param speed=1.0\n.param tmax_ns=1.0\n")
    return folder


def flip(bits, *cycles):
    out = bits.copy()
    for c in cycles:
        out[c - 1] = not out[c - 1]
    return out


def offset(y, cycle, dv):
    out = y.copy()
    out[cycle - 1] += dv
    return out


def test_window_ends_before_the_stock_run_parts(tmp_path):
    ref = st.read_run(write_run(tmp_path / "ref"))
    # the stock run's start-up differs and joins again, then it parts at cycle 27; its distances at 19 and
    # 27 lie outside the window
    stock = st.read_run(write_run(tmp_path / "stock", bits=flip(BITS, 2, 27),
                                  y1=offset(offset(offset(Y1, 19, 0.01), 24, 0.0003), 27, 0.01)))
    last, results = st.trial(ref, stock, [])
    assert last == 26
    assert results[0]["part"] == 2
    assert results[0]["mismatches"] == 0
    assert results[0]["dy1"] == pytest.approx(0.0003, rel=1e-6)
    assert results[0]["b1"] == pytest.approx(0.0005)


def test_planted_decision_mismatch_is_refused(tmp_path):
    ref = st.read_run(write_run(tmp_path / "ref"))
    stock = st.read_run(write_run(tmp_path / "stock", bits=flip(BITS, 28)))
    cand = st.read_run(write_run(tmp_path / "cand", bits=flip(BITS, 23), klu=1))
    last, results = st.trial(ref, stock, [cand])
    assert last == 27
    assert results[1]["part"] == 23
    assert results[1]["mismatches"] == 1
    assert results[1]["admitted"] is False


def test_candidate_at_the_bound_edge(tmp_path):
    ref = st.read_run(write_run(tmp_path / "ref"))
    # stock 0.4 mV in y1 and 1.5 mV in y2: bounds 0.6 mV and 2 mV (the cap)
    stock = st.read_run(write_run(tmp_path / "stock", y1=offset(Y1, 22, 0.0004), y2=offset(Y2, 25, -0.0015)))
    edge = st.read_run(write_run(tmp_path / "edge", y1=offset(Y1, 21, -0.0006), y2=offset(Y2, 30, 0.002), klu=1))
    over = st.read_run(write_run(tmp_path / "over", y2=offset(Y2, 30, 0.00201), klu=1))
    last, results = st.trial(ref, stock, [edge, over])
    assert last == NCYC
    assert results[0]["admitted"] is True
    assert results[1]["b1"] == pytest.approx(0.0006)
    assert results[1]["b2"] == pytest.approx(0.002)
    assert results[1]["admitted"] is True
    assert results[2]["admitted"] is False


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    write_run(tmp_path / "ref")
    write_run(tmp_path / "stock")
    (write_run(tmp_path / "gone", klu=1) / "solver_trial.txt").unlink()
    assert st.main(["--reference", str(tmp_path / "ref"), "--stock", str(tmp_path / "stock"),
                    str(tmp_path / "gone")]) == 1
    bad = write_run(tmp_path / "bad", klu=1) / "solver_trial.txt"
    bad.write_text(bad.read_text().replace("e-", "x-", 1))
    assert st.main(["--reference", str(tmp_path / "ref"), "--stock", str(tmp_path / "stock"),
                    str(tmp_path / "bad")]) == 1
    (write_run(tmp_path / "nolog", klu=1) / "run.log").unlink()
    assert st.main(["--reference", str(tmp_path / "ref"), "--stock", str(tmp_path / "stock"),
                    str(tmp_path / "nolog")]) == 1
    assert st.main(["--reference", str(tmp_path / "ref"), "--stock", str(tmp_path / "stock")]) == 0


def test_undecided_level_and_wrong_solver_fail(tmp_path):
    half = write_run(tmp_path / "half", d_level=lambda k: np.where(k == 24, 0.9, np.where(BITS[k], VDD, 0.0)))
    with pytest.raises(st.TrialError, match="undecided"):
        st.read_run(half)
    wrong = write_run(tmp_path / "wrong")
    (wrong / "run.sp").write_text((wrong / "run.sp").read_text().replace("klu=0.0", "klu=1.0"))
    with pytest.raises(st.TrialError, match="klu"):
        st.read_run(wrong)

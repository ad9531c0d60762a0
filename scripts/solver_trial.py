"""Solver admission trial: compare candidate runs of benches/solver_trial.sp with a reference run."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

VREF = 1.0              # VREFP - VREFN (V)
FIRST_CYCLE = 20        # the window's first cycle
FLOOR = 0.0005 * VREF   # 0.05 % of VREF
CAP = 0.002 * VREF      # 0.2 % of VREF
RATIO = 1.5             # against the stock run's largest
PRE = 1e-9              # information only: y1 and y2 also read this long before each strobe
COLUMNS = ["time", "y1", "y2", "d", "p1", "v(clk)"]
SOLVER = re.compile(r"^Using (KLU|SPARSE 1\.3) as Direct Linear Solver", re.M)
STATS = {"tranpoints": "Transient timepoints", "accepted": "Accepted timepoints",
         "rejected": "Rejected timepoints", "seconds": "Transient analysis time"}
ECHOES = {"t0": "t0_s", "tclk": "tclk_s", "vdd": "vdd_v", "points": "time_points"}


class TrialError(Exception):
    pass


def run_folder(path):
    """The folder holding run.log: the path itself or the one run under its spec/solver_trial/."""
    path = Path(path)
    if (path / "run.log").is_file():
        return path
    found = sorted(p for p in path.glob("spec/solver_trial/*") if p.is_dir())
    if len(found) != 1:
        raise TrialError(f"{path}: expected one run folder under spec/solver_trial, found {len(found)}")
    return found[0]


def number(text, name, where):
    m = re.search(rf"^{re.escape(name)}\s*(?:\(seconds\))?\s*=\s*(\S+)\s*$", text, re.M)
    if not m:
        raise TrialError(f"{where}: no '{name} = ...' line")
    try:
        value = float(m.group(1))
    except ValueError:
        raise TrialError(f"{where}: '{name}' is not a number: {m.group(1)}") from None
    if not math.isfinite(value):
        raise TrialError(f"{where}: '{name}' is {value}")
    return value


def read_params(deck):
    if not deck.is_file():
        raise TrialError(f"{deck}: missing")
    params = {}
    for m in re.finditer(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", deck.read_text(), re.M):
        params[m.group(1).lower()] = m.group(2)
    return params


def read_run(path):
    """A run's waveforms, echoed figures, solver statistics and solver parameters."""
    folder = run_folder(path)
    log = folder / "run.log"
    text = log.read_text(errors="replace")
    run = {"name": Path(path).name, "folder": folder}
    for key, name in ECHOES.items():
        run[key] = number(text, name, log)
    for key, name in STATS.items():
        run[key] = number(text, name, log)
    solvers = SOLVER.findall(text)
    if len(solvers) != 1:
        raise TrialError(f"{log}: {len(solvers)} solver lines, expected one")
    run["solver"] = "KLU" if solvers[0] == "KLU" else "Sparse"
    params = read_params(folder / "run.sp")
    for key in ("klu", "tmax_ns", "reltol", "chgtol_fc", "speed"):
        if key not in params:
            raise TrialError(f"{folder / 'run.sp'}: no .param {key}")
        run[key] = float(params[key])
    run["trtol"] = float(params.get("trtol", 7))  # ngspice's default where the deck sets none
    # the log must show the solver that the parameter asked for
    if (run["klu"] > 0) != (run["solver"] == "KLU"):
        raise TrialError(f"{log}: klu = {params['klu']} but the log says {solvers[0]}")
    data = folder / "solver_trial.txt"
    if not data.is_file():
        raise TrialError(f"{data}: missing")
    lines = data.read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise TrialError(f"{data}: header is not {' '.join(COLUMNS)}")
    try:
        table = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as e:
        raise TrialError(f"{data}: garbled row ({e})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(COLUMNS):
        raise TrialError(f"{data}: garbled or empty table")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise TrialError(f"{data}: non-finite value or time not rising")
    run.update(t=table[:, 0], y1=table[:, 1], y2=table[:, 2], d=table[:, 3], p1=table[:, 4])
    run.update(cycles(run, data))
    return run


def cycles(run, where):
    """Per cycle: the strobe (P1's rise), y1 and y2 there, and the decision three quarters in."""
    t, t0, tclk, vth = run["t"], run["t0"], run["tclk"], 0.5 * run["vdd"]
    n = int(math.floor((t[-1] - t0) / tclk - 0.75 + 1e-9)) + 1
    if n < FIRST_CYCLE:
        raise TrialError(f"{where}: only {n} cycles")
    rising = np.nonzero((run["p1"][:-1] < vth) & (run["p1"][1:] >= vth))[0]
    tr = t[rising] + (vth - run["p1"][rising]) * (t[rising + 1] - t[rising]) \
        / (run["p1"][rising + 1] - run["p1"][rising])
    strobes, decisions = [], []
    for k in range(1, n + 1):
        start = t0 + (k - 1) * tclk
        inside = tr[(tr >= start) & (tr < start + tclk)]
        if len(inside) != 1:
            raise TrialError(f"{where}: {len(inside)} rises of P1 in cycle {k}")
        strobes.append(inside[0])
        d = float(np.interp(start + 0.75 * tclk, t, run["d"]))
        if abs(d - vth) < 0.2 * vth:
            raise TrialError(f"{where}: decision of cycle {k} undecided, D = {d:.3f} V")
        decisions.append(d > vth)
    strobes = np.array(strobes)
    return {"n": n, "strobes": strobes, "decisions": np.array(decisions),
            "y1s": np.interp(strobes, t, run["y1"]), "y2s": np.interp(strobes, t, run["y2"]),
            "y1p": np.interp(strobes - PRE, t, run["y1"]), "y2p": np.interp(strobes - PRE, t, run["y2"])}


def parting(run, ref, first=1):
    """First cycle from first on whose decision differs from the reference's, or None."""
    n = min(run["n"], ref["n"])
    differ = np.nonzero(run["decisions"][first - 1:n] != ref["decisions"][first - 1:n])[0]
    return int(differ[0]) + first if len(differ) else None


def distances(run, ref, first, last):
    """Decision mismatches and largest |dy1|, |dy2| over cycles first to last."""
    sl = slice(first - 1, last)
    mismatches = int(np.count_nonzero(run["decisions"][sl] != ref["decisions"][sl]))
    dy1 = float(np.max(np.abs(run["y1s"][sl] - ref["y1s"][sl])))
    dy2 = float(np.max(np.abs(run["y2s"][sl] - ref["y2s"][sl])))
    pre1 = float(np.max(np.abs(run["y1p"][sl] - ref["y1p"][sl])))
    pre2 = float(np.max(np.abs(run["y2p"][sl] - ref["y2p"][sl])))
    return mismatches, dy1, dy2, pre1, pre2


def bound(stock_largest):
    return min(max(RATIO * stock_largest, FLOOR), CAP)


def within(value, limit):
    return value <= limit * (1 + 1e-9)


def trial(ref, stock, candidates):
    """The window and one result per run; with the stock run as its own reference, information only."""
    runs = [stock] + [c for c in candidates if c["folder"] != stock["folder"]]
    n = min(r["n"] for r in [ref] + runs)
    info = stock is ref
    # a start-up that differs and joins again before the window does not end it
    stock_part = parting(stock, ref, FIRST_CYCLE)
    last = n if stock_part is None else stock_part - 1
    if not info and last < FIRST_CYCLE:
        raise TrialError(f"the stock run parts from the reference at cycle {stock_part}, before the window")
    results = []
    s_dy = None
    for run in runs:
        part = parting(run, ref)
        end = last
        if info:
            later = parting(run, ref, FIRST_CYCLE)
            end = n if later is None else later - 1
        if end < FIRST_CYCLE:
            results.append(dict(run=run, part=part, last=end, mismatches=None, dy1=None, dy2=None,
                                pre1=None, pre2=None, b1=None, b2=None, admitted=None))
            continue
        mism, dy1, dy2, pre1, pre2 = distances(run, ref, FIRST_CYCLE, end)
        if run is stock:
            s_dy = (dy1, dy2)
        res = dict(run=run, part=part, last=end, mismatches=mism, dy1=dy1, dy2=dy2, pre1=pre1, pre2=pre2,
                   b1=None, b2=None, admitted=None)
        if not info:
            res["b1"], res["b2"] = bound(s_dy[0]), bound(s_dy[1])
            res["admitted"] = mism == 0 and within(dy1, res["b1"]) and within(dy2, res["b2"])
        results.append(res)
    return last, results


def mv(x):
    return "-" if x is None else f"{1e3 * x:.3f}"


def report(ref, stock, results, last):
    out = []
    info = stock is ref
    out.append(f"reference {ref['name']}: {ref['solver']}, tmax {ref['tmax_ns']:g} ns, reltol {ref['reltol']:g}, "
               f"chgtol {ref['chgtol_fc']:g} fC, trtol {ref['trtol']:g}, speed {ref['speed']:g}, {ref['n']} cycles, "
               f"{ref['accepted']:.0f} time points, {ref['rejected']:.0f} rejected, {ref['seconds']:.1f} s")
    if info:
        out.append(f"information only: distances from cycle {FIRST_CYCLE} to the last before each run parts")
    else:
        out.append(f"window: cycles {FIRST_CYCLE} to {last}")
    out.append(f"pre1, pre2: largest |dy1|, |dy2| {PRE * 1e9:g} ns before each strobe, information only")
    out.append("ratio: analysis time against the stock run's, fair only for runs started together")
    head = (f"{'run':<18} {'solver':<6} {'tmax_ns':>7} {'reltol':>7} {'chgtol_fc':>9} {'trtol':>5} {'parts':>5} {'to':>4} "
            f"{'mism':>4} {'dy1_mV':>7} {'dy2_mV':>7} {'b1_mV':>6} {'b2_mV':>6} {'points':>7} {'rejected':>8} "
            f"{'time_s':>8} {'ratio':>5} {'pre1_mV':>7} {'pre2_mV':>7} admitted")
    out.append(head)
    for r in results:
        run = r["run"]
        adm = "n/a" if r["admitted"] is None else ("yes" if r["admitted"] else "no")
        out.append(f"{run['name']:<18} {run['solver']:<6} {run['tmax_ns']:>7g} {run['reltol']:>7g} "
                   f"{run['chgtol_fc']:>9g} {run['trtol']:>5g} {r['part'] if r['part'] else 'none':>5} {r['last']:>4} "
                   f"{'-' if r['mismatches'] is None else r['mismatches']:>4} {mv(r['dy1']):>7} {mv(r['dy2']):>7} "
                   f"{mv(r['b1']):>6} {mv(r['b2']):>6} {run['accepted']:>7.0f} {run['rejected']:>8.0f} "
                   f"{run['seconds']:>8.1f} {run['seconds'] / stock['seconds']:>5.2f} {mv(r['pre1']):>7} {mv(r['pre2']):>7} {adm}")
    admitted = [r for r in results if r["admitted"] and r["run"] is not stock]
    if not info:
        if admitted:
            best = min(admitted, key=lambda r: r["run"]["seconds"])
            out.append(f"fastest admitted: {best['run']['name']}")
        else:
            out.append("fastest admitted: none")
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--reference", required=True, help="the reference's run folder")
    ap.add_argument("--stock", required=True, help="the stock run's folder (the reference's for information only)")
    ap.add_argument("candidates", nargs="*", help="candidates' run folders")
    args = ap.parse_args(argv)
    try:
        ref = read_run(args.reference)
        stock = ref if Path(args.stock).resolve() == Path(args.reference).resolve() else read_run(args.stock)
        candidates = [read_run(c) for c in args.candidates]
        for run in [stock] + candidates:
            if run is not ref and (run["speed"] != ref["speed"] or abs(run["tclk"] / ref["tclk"] - 1) > 1e-9
                                   or abs(run["t0"] - ref["t0"]) > 1e-15):
                raise TrialError(f"{run['name']}: another clock or mode than the reference")
        last, results = trial(ref, stock, candidates)
    except (TrialError, OSError) as e:
        print(f"solver_trial: {e}", file=sys.stderr)
        return 1
    print(report(ref, stock, results, last))
    return 0


if __name__ == "__main__":
    sys.exit(main())

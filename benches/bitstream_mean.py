"""The bitstream bench's figures: the mean of the +-1 bitstream, DOUT's capture errors and its timing.

DOUT changes a few ns after CLK's rise (P1 rises and the comparator strobes) and is taken by a
flip-flop at CLK's falling edge, half a cycle from either change. So the flip-flop's output Q holds the
decision of cycle k from CLK's fall in cycle k to CLK's fall in cycle k + 1, and Q read three quarters
into cycle k (the middle of its P2) is the decision of cycle k itself. A flip-flop clocked at CLK's
rise would hold the decision of cycle k - 1 there: against such a capture, the capture at the falling
edge moves the sampled bit one cycle later, so `mean` averages the decisions of cycles 45 to 300, where
a capture at the rise gives those of cycles 44 to 299.

Figures:
- mean: the +-1 bitstream as captured (Q three quarters into each cycle) over cycles 45 to 300.
- dout_errors: cycles in which the captured bit differs from the loop's decision (below).
- dout_change_earliest_ns, dout_change_latest_ns: DOUT's earliest and latest change after CLK's rise,
  50 % crossings of both.
- capture_setup_ns: the least time from DOUT's latest change to the capture edge (CLK's fall).
- capture_hold_ns: the least time from the capture edge to DOUT's next change.
"""

import os
import re
import sys

import numpy as np

FIRST_CYCLE = 45
LAST_CYCLE = 300
SAMPLE_PHASE = 0.75
# Q is read again this long before the next capture edge, so a change of Q between two capture edges shows
BEFORE_NEXT_CAPTURE = 2e-9
# a measured CLK edge may lie this far from the stimulus's nominal edge
EDGE_TOLERANCE = 5e-9


class BitstreamError(Exception):
    pass


def read_log_value(log_text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
    if not match:
        raise BitstreamError(f"no '{name}' line in the run log")
    return float(match.group(1))


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or not rows:
        raise BitstreamError(f"{path} is empty")
    if any(len(row) != len(header) for row in rows):
        raise BitstreamError(f"{path} has a short or garbled row")
    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(header)}


def logic_levels(levels, cycles, vdd, what):
    """1 above vdd / 2, 0 below; a level within 10 % of vdd of the threshold is undecided and fails."""
    levels = np.asarray(levels, dtype=float)
    undecided = np.abs(levels - vdd / 2) < 0.1 * vdd
    if undecided.any():
        index = int(np.argmax(undecided))
        raise BitstreamError(f"{what} {cycles[index]} sits at {levels[index]:.3f} V, neither 0 nor 1")
    return (levels > vdd / 2).astype(int)


def bitstream_mean(time, q, t0, period, vdd, first=FIRST_CYCLE, last=LAST_CYCLE):
    """Sample q once a cycle, three quarters into cycle k, which spans t0 + (k - 1) T to t0 + k T.

    A level above vdd / 2 is +1. A sample within 10 % of vdd of the threshold is undecided and fails.
    """
    cycles = np.arange(first, last + 1)
    times = t0 + (cycles - 1 + SAMPLE_PHASE) * period
    if times[-1] > time[-1] or times[0] < time[0]:
        raise BitstreamError(f"the run ends at {time[-1]:.4g} s, before cycle {last} is sampled")
    levels = np.interp(times, time, q)
    undecided = np.abs(levels - vdd / 2) < 0.1 * vdd
    if undecided.any():
        cycle = cycles[np.argmax(undecided)]
        raise BitstreamError(f"cycle {cycle} sits at {levels[np.argmax(undecided)]:.3f} V, neither 0 nor 1")
    bits = np.where(levels > vdd / 2, 1.0, -1.0)
    return float(bits.mean())


def crossings(time, wave, level, direction=0):
    """Times at which wave crosses level, linearly interpolated: rising (1), falling (-1) or both (0)."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    t_a, t_b = time[index], time[index + 1]
    v_a, v_b = wave[index], wave[index + 1]
    return t_a + (level - v_a) * (t_b - t_a) / (v_b - v_a)


def clock_edges(time, clk, t0, period, vdd):
    """CLK's rises and falls at vdd / 2, each checked against the stimulus: rise k near t0 + (k - 1) T."""
    rises = crossings(time, clk, vdd / 2, 1)
    falls = crossings(time, clk, vdd / 2, -1)
    count = min(len(rises), len(falls))
    if count == 0:
        raise BitstreamError("CLK never crosses half the supply")
    rises, falls = rises[:count], falls[:count]
    nominal = t0 + np.arange(count) * period
    late_rise = np.abs(rises - nominal) > EDGE_TOLERANCE
    late_fall = np.abs(falls - nominal - period / 2) > EDGE_TOLERANCE
    if late_rise.any() or late_fall.any():
        raise BitstreamError("CLK's edges do not follow the stimulus's period")
    return rises, falls


def dout_errors(time, clk, q, d, t0, period, vdd):
    """Cycles whose captured bit differs from the loop's decision, and the cycles that were counted.

    Cycle k starts at CLK's rise k; its decision is D three quarters into it, in the middle of its P2.
    The capture of cycle k is the flip-flop's output after CLK's fall in cycle k: Q is read three
    quarters into cycle k and again just before CLK's fall in cycle k + 1, and both reads must equal
    the decision of cycle k. So cycle k's capture is compared with cycle k's decision, and a change of Q
    at any other time than the capture edge counts too. Every cycle from cycle 1 (the first capture edge
    of the run) counts whose second read still lies within the run. A level within 10 % of vdd of the
    threshold at any read is undecided and fails.
    """
    rises, falls = clock_edges(time, clk, t0, period, vdd)
    cycles = np.arange(1, len(rises) + 1)
    first_read = t0 + (cycles - 1 + SAMPLE_PHASE) * period
    second_read = np.full(len(cycles), np.inf)
    second_read[:-1] = falls[1:] - BEFORE_NEXT_CAPTURE
    counted = second_read <= time[-1]
    if not counted.any():
        raise BitstreamError("the run holds no complete capture")
    cycles, first_read, second_read = cycles[counted], first_read[counted], second_read[counted]
    decision = logic_levels(np.interp(first_read, time, d), cycles, vdd, "decision of cycle")
    held = logic_levels(np.interp(first_read, time, q), cycles, vdd, "capture of cycle")
    kept = logic_levels(np.interp(second_read, time, q), cycles, vdd,
                        "capture, read before the next edge, of cycle")
    wrong = (held != decision) | (kept != decision)
    return int(wrong.sum()), cycles


def dout_timing(time, clk, dout, t0, period, vdd, last_cycle):
    """DOUT's changes after CLK's rise and the capture margins, in seconds, over cycles 1 to last_cycle.

    Returns the earliest and latest change after the rise that starts its cycle, the least time from
    DOUT's last change before a capture edge (CLK's fall) to that edge, and the least time from a
    capture edge to DOUT's next change (which may lie in a later cycle, up to the run's end). Changes
    before CLK's first rise (the supply ramp) are left out.
    """
    rises, falls = clock_edges(time, clk, t0, period, vdd)
    if last_cycle > len(rises):
        raise BitstreamError(f"the run holds {len(rises)} cycles, fewer than {last_cycle}")
    end = rises[last_cycle] if last_cycle < len(rises) else time[-1]
    every = crossings(time, dout, vdd / 2)
    every = every[every >= rises[0]]
    changes = every[every < end]
    if len(changes) == 0:
        raise BitstreamError("DOUT never changes over the counted cycles, so its timing is undecided")
    start = rises[np.searchsorted(rises, changes, side="right") - 1]
    delay = changes - start
    setup, hold = [], []
    for edge in falls[:last_cycle]:
        before = every[every < edge]
        after = every[every >= edge]
        if len(before):
            setup.append(edge - before[-1])
        if len(after):
            hold.append(after[0] - edge)
    if not setup or not hold:
        raise BitstreamError("no DOUT change on one side of any capture edge, so a margin is undecided")
    return float(delay.min()), float(delay.max()), float(min(setup)), float(min(hold))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(folder, "run.log")) as handle:
        log_text = handle.read()
    t0 = read_log_value(log_text, "t0_s")
    period = read_log_value(log_text, "tclk_s")
    waves = read_waveforms(os.path.join(folder, "bitstream.txt"))
    for column in ("time", "v(q)", "v(clk)", "v(dout)", "v(xdut.d)"):
        if column not in waves:
            raise BitstreamError(f"bitstream.txt lacks the {column} column")
    time = waves["time"]
    mean = bitstream_mean(time, waves["v(q)"], t0, period, vdd)
    errors, cycles = dout_errors(time, waves["v(clk)"], waves["v(q)"], waves["v(xdut.d)"], t0, period, vdd)
    earliest, latest, setup, hold = dout_timing(time, waves["v(clk)"], waves["v(dout)"], t0, period, vdd,
                                                int(cycles[-1]))
    print(f"mean = {mean:.6f}")
    print(f"dout_errors = {errors}")
    print(f"dout_cycles_counted = {len(cycles)}")
    print(f"dout_change_earliest_ns = {earliest * 1e9:.3f}")
    print(f"dout_change_latest_ns = {latest * 1e9:.3f}")
    print(f"capture_setup_ns = {setup * 1e9:.3f}")
    print(f"capture_hold_ns = {hold * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BitstreamError, OSError, KeyError, ValueError) as error:
        print(f"bitstream_mean: {error}", file=sys.stderr)
        sys.exit(1)

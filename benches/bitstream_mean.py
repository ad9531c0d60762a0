"""Bitstream bench's figures: DOUT and DOUT2 judged at their capture edge, the loads' Q and the choppers' phase."""

import os
import re
import sys

import numpy as np

FIRST_CYCLE = 45
LAST_CYCLE = 300
# the middle of P2, where the loop's decision and the choppers are read
SAMPLE_PHASE = 0.75
# DOUT must hold its level this long either side of CLK's fall: the capture's setup and hold
WINDOW = 2e-9
# a 1 lies above this share of the supply, a 0 below one less it
LEVEL = 0.9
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


def require(waves, columns, name):
    for column in columns:
        if column not in waves:
            raise BitstreamError(f"{name} lacks the {column} column")


def logic_levels(levels, cycles, vdd, what):
    """1 above vdd / 2, 0 below; a level within 10 % of vdd of the threshold is undecided and fails."""
    levels = np.asarray(levels, dtype=float)
    undecided = np.abs(levels - vdd / 2) < 0.1 * vdd
    if undecided.any():
        index = int(np.argmax(undecided))
        raise BitstreamError(f"{what} {cycles[index]} sits at {levels[index]:.3f} V, neither 0 nor 1")
    return (levels > vdd / 2).astype(int)


def mid_p2(cycles, t0, period):
    """Three quarters into cycle k, which spans t0 + (k - 1) T to t0 + k T."""
    return t0 + (np.asarray(cycles) - 1 + SAMPLE_PHASE) * period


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


def window_extremes(time, wave, starts, ends):
    """Least and greatest of wave in each window: both ends interpolated, every time point strictly inside."""
    at_start = np.interp(starts, time, wave)
    at_end = np.interp(ends, time, wave)
    low, high = np.minimum(at_start, at_end), np.maximum(at_start, at_end)
    first = np.searchsorted(time, starts, side="right")
    last = np.searchsorted(time, ends, side="left")
    for index, (a, b) in enumerate(zip(first, last)):
        if b > a:
            low[index] = min(low[index], wave[a:b].min())
            high[index] = max(high[index], wave[a:b].max())
    return low, high


def dout_capture(time, clk, dout, d, t0, period, vdd):
    """DOUT at each capture edge against the loop's decision: cycles, decisions, bits and window failures.

    Cycle k starts at CLK's rise k; its decision is D in the middle of its P2, and DOUT holds it from a
    few ns after that rise, so DOUT read at CLK's fall in cycle k is cycle k's bit. A cycle fails when
    DOUT leaves the decision's level (above LEVEL vdd for a 1, below (1 - LEVEL) vdd for a 0) anywhere
    from WINDOW before the fall to WINDOW after it. Every cycle whose window and decision lie in the run
    counts; an undecided decision or bit at the fall stops the script.
    """
    _, falls = clock_edges(time, clk, t0, period, vdd)
    cycles = np.arange(1, len(falls) + 1)
    inside = (falls + WINDOW <= time[-1]) & (mid_p2(cycles, t0, period) <= time[-1])
    if not inside.any():
        raise BitstreamError("the run holds no complete capture window")
    cycles, falls = cycles[inside], falls[inside]
    decision = logic_levels(np.interp(mid_p2(cycles, t0, period), time, d), cycles, vdd, "decision of cycle")
    bits = logic_levels(np.interp(falls, time, dout), cycles, vdd, "DOUT at the capture edge of cycle")
    low, high = window_extremes(time, dout, falls - WINDOW, falls + WINDOW)
    wrong = np.where(decision == 1, low <= LEVEL * vdd, high >= (1 - LEVEL) * vdd)
    return cycles, decision, bits, wrong


def bitstream_mean(cycles, bits, first=FIRST_CYCLE, last=LAST_CYCLE):
    """Mean of the +-1 bitstream over cycles first to last, from DOUT's bits at the capture edges."""
    if cycles[0] > first or cycles[-1] < last:
        raise BitstreamError(f"the run captures cycles {cycles[0]} to {cycles[-1]}, not {first} to {last}")
    taken = (cycles >= first) & (cycles <= last)
    return float(np.mean(2 * bits[taken] - 1))


def load_q_wrong(time, q, cycles, decision, t0, period, vdd):
    """Cycles in which the load's Q, three quarters into the cycle, differs from the cycle's decision.

    The load takes DOUT at CLK's fall, so its Q holds cycle k's bit in the middle of P2 of cycle k.
    """
    held = logic_levels(np.interp(mid_p2(cycles, t0, period), time, q), cycles, vdd, "load's Q in cycle")
    return cycles[held != decision]


def chopper_phase_wrong(time, chi, ch, t0, period, vdd):
    """Cycles in which the input chopper's CHI and the output chopper's CH differ in the middle of P2.

    CHI changes at P2A's fall and CH at P1's next rise, so both stand still there. Every cycle from
    cycle 1 whose middle of P2 lies in the run counts. Returns the wrong cycles and the count of cycles.
    """
    cycles = np.arange(1, int((time[-1] - t0) / period) + 2)
    cycles = cycles[mid_p2(cycles, t0, period) <= time[-1]]
    if len(cycles) == 0:
        raise BitstreamError("the run holds no middle of P2")
    at = mid_p2(cycles, t0, period)
    input_side = logic_levels(np.interp(at, time, chi), cycles, vdd, "CHI in cycle")
    output_side = logic_levels(np.interp(at, time, ch), cycles, vdd, "CH in cycle")
    return cycles[input_side != output_side], len(cycles)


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


def listed(name, cycles):
    """A line naming the cycles behind a count, printed only when there are some."""
    if len(cycles):
        print(f"{name} in cycles: {' '.join(str(int(cycle)) for cycle in cycles)}")


# each output's columns in the waveform file and the names of its figures
DOUT = {"out": "v(dout)", "decision": "v(xdut.d)", "q": "v(q)", "name": "dout", "load": "load_q", "capture": "capture"}
DOUT2 = {"out": "v(dout2)", "decision": "v(xdut.d2)", "q": "v(q2)", "name": "dout2", "load": "load_q2",
         "capture": "capture2"}


def capture_figures(waves, t0, period, vdd, name, output=DOUT):
    """Print an output's capture figures but its window errors, its load's Q and its timing; return the
    captured cycles, the bits and the cycles whose capture window fails."""
    require(waves, ("time", "v(clk)", output["q"], output["out"], output["decision"]), name)
    time, clk, out = waves["time"], waves["v(clk)"], waves[output["out"]]
    cycles, decision, bits, wrong = dout_capture(time, clk, out, waves[output["decision"]], t0, period, vdd)
    load_wrong = load_q_wrong(time, waves[output["q"]], cycles, decision, t0, period, vdd)
    earliest, latest, setup, hold = dout_timing(time, clk, out, t0, period, vdd, int(cycles[-1]))
    print(f"{output['name']}_bit_mismatches = {int(np.sum(bits != decision))}")
    print(f"{output['name']}_cycles_counted = {len(cycles)}")
    # the load's Q is no figure of the IP: the solver's step control does not watch its few-fC nodes
    print(f"{output['load']}_errors = {len(load_wrong)}")
    listed(f"{output['load']}_errors", load_wrong)
    print(f"{output['name']}_change_earliest_ns = {earliest * 1e9:.3f}")
    print(f"{output['name']}_change_latest_ns = {latest * 1e9:.3f}")
    print(f"{output['capture']}_setup_ns = {setup * 1e9:.3f}")
    print(f"{output['capture']}_hold_ns = {hold * 1e9:.3f}")
    return cycles, bits, cycles[wrong]


def held_low_wrong(time, clk, out, t0, period, vdd):
    """Cycles in whose capture window (WINDOW either side of CLK's fall) an output held at 0 rises to
    (1 - LEVEL) vdd or more; returns them and the count of cycles."""
    _, falls = clock_edges(time, clk, t0, period, vdd)
    cycles = np.arange(1, len(falls) + 1)
    inside = falls + WINDOW <= time[-1]
    if not inside.any():
        raise BitstreamError("the run holds no complete capture window")
    _, high = window_extremes(time, out, falls[inside] - WINDOW, falls[inside] + WINDOW)
    return cycles[inside][high >= (1 - LEVEL) * vdd], int(inside.sum())


def main(argv):
    """The bitstream bench's post script; with a waveform file's path, the capture figures of that run.

    With CASCADE high (the run log's cascade = 1) dout_errors counts DOUT2's capture windows as well as
    DOUT's; with CASCADE low DOUT2 must stay at 0 in every capture window (dout2_held_errors).
    """
    if argv:
        path = argv[0]
        with open(os.path.join(os.path.dirname(path), "run.log")) as handle:
            log_text = handle.read()
        vdd = read_log_value(log_text, "vdd_v")
    else:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        path = os.path.join(folder, "bitstream.txt")
        with open(os.path.join(folder, "run.log")) as handle:
            log_text = handle.read()
        vdd = float(os.environ["SIGNOFF_VDD"])
    t0 = read_log_value(log_text, "t0_s")
    period = read_log_value(log_text, "tclk_s")
    waves = read_waveforms(path)
    name = os.path.basename(path)
    if argv:
        _, _, wrong = capture_figures(waves, t0, period, vdd, name)
        print(f"dout_errors = {len(wrong)}")
        listed("dout_errors", wrong)
        return
    cascade = read_log_value(log_text, "cascade")
    if cascade not in (0, 1):
        raise BitstreamError(f"cascade = {cascade} in the run log, neither 0 nor 1")
    require(waves, ("v(xdut.xint1.chi)", "v(xdut.ch)", "v(dout2)"), name)
    cycles, bits, wrong = capture_figures(waves, t0, period, vdd, name)
    if cascade:
        _, _, wrong2 = capture_figures(waves, t0, period, vdd, name, DOUT2)
        print(f"dout_errors = {len(wrong) + len(wrong2)}")
        listed("dout_errors", wrong)
        print(f"dout2_errors = {len(wrong2)}")
        listed("dout2_errors", wrong2)
    else:
        print(f"dout_errors = {len(wrong)}")
        listed("dout_errors", wrong)
        held_wrong, held_count = held_low_wrong(waves["time"], waves["v(clk)"], waves["v(dout2)"], t0, period, vdd)
        print(f"dout2_held_errors = {len(held_wrong)}")
        listed("dout2_held_errors", held_wrong)
        print(f"dout2_held_cycles_counted = {held_count}")
    print(f"mean = {bitstream_mean(cycles, bits):.6f}")
    chop_wrong, chop_count = chopper_phase_wrong(waves["time"], waves["v(xdut.xint1.chi)"], waves["v(xdut.ch)"],
                                                 t0, period, vdd)
    print(f"chopper_phase_errors = {len(chop_wrong)}")
    listed("chopper_phase_errors", chop_wrong)
    print(f"chopper_cycles_counted = {chop_count}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BitstreamError, OSError, KeyError, ValueError) as error:
        print(f"bitstream_mean: {error}", file=sys.stderr)
        sys.exit(1)

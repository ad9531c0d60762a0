import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bitstream_mean as script  # noqa: E402
from bitstream_mean import (BitstreamError, bitstream_mean, chopper_phase_wrong, crossings,  # noqa: E402
                            dout_capture, dout_timing, load_q_wrong, read_log_value, read_waveforms,
                            window_extremes)

VDD = 1.8
T0 = 1e-6
PERIOD = 1 / 11.2896e6
CLK_EDGE = 1e-9
RAMP = 0.1e-9


def rise(k):
    """CLK's 50 % crossing at its rise k, which starts cycle k."""
    return T0 + (k - 1) * PERIOD + CLK_EDGE / 2


def fall(k):
    """CLK's 50 % crossing at its fall in cycle k, the capture edge."""
    return rise(k) + PERIOD / 2


def steps(changes, end):
    """A wave from 0 V that goes to each (instant, level) of changes by a 0.2 ns ramp centred on the instant."""
    t, v = [0.0], [0.0]
    for instant, level in changes:
        t += [instant - RAMP, instant + RAMP]
        v += [v[-1], VDD if level else 0.0]
    t.append(end)
    v.append(v[-1])
    return np.array(t), np.array(v)


def capture_waves(decisions, delays=None, q_changes=None):
    """CLK, DOUT, D and the load's Q for the given decisions (1 or 0), one a cycle.

    CLK rises at t0 + (k - 1) T and falls half a cycle later, each edge a 1 ns ramp. DOUT and D take
    decision k at CLK's 50 % rise of cycle k plus delays[k - 1] (3 ns unless given), and Q takes it
    0.3 ns after CLK's 50 % fall of cycle k, unless q_changes lists Q's changes as (instant, level).
    Before cycle 1 everything sits at 0. The run ends at t0 + (count + 1) T. Returns (time, clk, dout,
    d, q).
    """
    count = len(decisions)
    delays = [3e-9] * count if delays is None else delays
    end = T0 + (count + 2) * PERIOD
    clk_t, clk_v = [0.0], [0.0]
    for k in range(count + 2):
        start = T0 + k * PERIOD
        clk_t += [start, start + CLK_EDGE, start + PERIOD / 2, start + PERIOD / 2 + CLK_EDGE]
        clk_v += [0.0, VDD, VDD, 0.0]
    cycles = np.arange(1, count + 1)
    dout_t, dout_v = steps(zip(rise(cycles) + np.array(delays), decisions), end)
    if q_changes is None:
        q_changes = list(zip(fall(cycles) + 0.3e-9, decisions))
    q_t, q_v = steps(q_changes, end)
    time = np.unique(np.concatenate([clk_t, dout_t, q_t]))
    time = time[time <= T0 + (count + 1) * PERIOD]
    clk = np.interp(time, clk_t, clk_v)
    dout = np.interp(time, dout_t, dout_v)
    q = np.interp(time, q_t, q_v)
    return time, clk, dout, dout.copy(), q


def falling_edge_changes(bits):
    """Q's changes for a capture at CLK's fall that takes bits[k - 1] in cycle k."""
    return [(fall(k) + 0.3e-9, bit) for k, bit in enumerate(bits, start=1)]


def mixed_decisions(count=40):
    """Runs of one, two and three equal decisions, so DOUT both changes and holds from cycle to cycle."""
    return [1, 0, 0, 1, 1, 1, 0] * (count // 7) + [1] * (count % 7)


def with_points(waves, which, points):
    """The waves (time, clk, dout, d, q) with wave `which` set to each (instant, volts) of points.

    Every wave gains a time point at each instant; volts None keeps the wave's own level there.
    """
    time = waves[0]
    instants = [instant for instant, _ in points]
    fine = np.union1d(time, instants)
    resampled = [fine] + [np.interp(fine, time, wave) for wave in waves[1:]]
    target = resampled[("clk", "dout", "d", "q").index(which) + 1]
    for instant, volts in points:
        if volts is not None:
            target[np.searchsorted(fine, instant)] = volts
    return tuple(resampled)


def glitch(waves, centre, volts, which="dout"):
    """A 0.2 ns triangular glitch to volts, centred on centre, in wave `which`."""
    time = waves[0]
    index = ("clk", "dout", "d", "q").index(which) + 1
    before = float(np.interp(centre - RAMP, time, waves[index]))
    after = float(np.interp(centre + RAMP, time, waves[index]))
    return with_points(waves, which, [(centre - RAMP, before), (centre, volts), (centre + RAMP, after)])


def captured(waves):
    time, clk, dout, d, q = waves
    return dout_capture(time, clk, dout, d, T0, PERIOD, VDD)


def errors_of(waves):
    return int(captured(waves)[3].sum())


# the mean of the bitstream, from DOUT at the capture edges

def mean_of(decisions):
    cycles, _, bits, _ = captured(capture_waves(decisions))
    return bitstream_mean(cycles, bits)


def test_known_pattern():
    # three ones in four: mean 0.5 over cycles 45 to 300 (256 cycles, a whole number of patterns)
    assert mean_of([1, 1, 1, 0] * 75) == pytest.approx(0.5, abs=1e-12)


def test_sign_and_window():
    # ones only in cycles 45 to 300, zeros outside: any slip of the window, the cycle or the sign shows
    bits = [0] * 44 + [1] * 256 + [0] * 4
    assert mean_of(bits) == pytest.approx(1.0)
    assert mean_of([1 - bit for bit in bits]) == pytest.approx(-1.0)


def test_unequal_halves_in_both_orders():
    first = [1] * 44 + [1] * 128 + [0] * 128 + [0] * 4
    second = [0] * 44 + [0] * 128 + [1] * 128 + [1] * 4
    for bits in (first, second):
        assert mean_of(bits) == pytest.approx(0.0)
    assert mean_of([0] * 44 + [1] * 192 + [0] * 64 + [0] * 4) == pytest.approx(0.5)
    assert mean_of([0] * 44 + [0] * 64 + [1] * 192 + [0] * 4) == pytest.approx(0.5)


def test_mean_bits_equal_the_loads_q_on_a_correct_run():
    # DOUT at CLK's fall in cycle k and the load's Q three quarters into cycle k are the same bit
    decisions = mixed_decisions(301)
    time, clk, dout, d, q = capture_waves(decisions)
    cycles, _, bits, _ = dout_capture(time, clk, dout, d, T0, PERIOD, VDD)
    q_bits = (np.interp(T0 + (cycles - 0.25) * PERIOD, time, q) > VDD / 2).astype(int)
    assert list(bits) == list(q_bits)
    assert list(bits[:301]) == decisions


def test_short_run_fails():
    with pytest.raises(BitstreamError, match="not 45 to 300"):
        mean_of([1] * 200)


def test_period_off_by_two_fails():
    # a period twice the stimulus's cannot be taken for its cycles
    time, clk, dout, d, q = capture_waves(mixed_decisions())
    with pytest.raises(BitstreamError, match="period"):
        dout_capture(time, clk, dout, d, T0, 2 * PERIOD, VDD)


# dout_errors: DOUT at its decision's level over 2 ns either side of CLK's fall

def test_every_cycle_in_the_run_counts():
    # the run ends at t0 + 41 T: cycle 41's window and middle of P2 lie inside, so cycles 1 to 41 count
    waves = with_points(capture_waves(mixed_decisions()), "dout", [(fall(41) + 2.2e-9, None)])
    cycles, decision, bits, wrong = captured(waves)
    assert list(cycles) == list(range(1, 42))
    assert wrong.sum() == 0
    assert list(decision[:40]) == mixed_decisions()
    # cut 2.2 ns after cycle 41's fall: its window is inside, its decision not yet taken
    cut = waves[0] <= fall(41) + 2.2e-9
    assert list(captured(tuple(wave[cut] for wave in waves))[0]) == list(range(1, 41))


def test_dout_at_its_level_2_5_ns_before_the_fall_counts_no_error():
    # DOUT's 0.2 ns ramp in cycle 20 ends 2.5 ns before CLK's fall
    decisions = [1, 0] * 20
    delays = [3e-9] * 40
    delays[19] = PERIOD / 2 - 2.5e-9 - RAMP
    assert errors_of(capture_waves(decisions, delays)) == 0


def test_dout_at_its_level_1_5_ns_before_the_fall_counts_one():
    decisions = [1, 0] * 20
    delays = [3e-9] * 40
    delays[19] = PERIOD / 2 - 1.5e-9 - RAMP
    cycles, _, _, wrong = captured(capture_waves(decisions, delays))
    assert list(cycles[wrong]) == [20]


def test_glitch_inside_the_window_counts_one():
    # a 0.2 ns dip to 0 V 1 ns after CLK's fall in cycle 15, DOUT at 1
    waves = glitch(capture_waves([1] * 40), fall(15) + 1e-9, 0.0)
    cycles, _, _, wrong = captured(waves)
    assert list(cycles[wrong]) == [15]


def test_glitch_before_the_fall_counts_one():
    waves = glitch(capture_waves([0] * 40), fall(15) - 1e-9, VDD)
    cycles, _, _, wrong = captured(waves)
    assert list(cycles[wrong]) == [15]


def test_glitch_3_ns_outside_the_window_counts_none():
    # the same glitch 3 ns after the window's end, then 3 ns before its start
    for centre in (fall(15) + 5e-9, fall(15) - 5e-9):
        assert errors_of(glitch(capture_waves([1] * 40), centre, 0.0)) == 0


def test_glitch_near_the_rise_counts_none():
    # the window sits at CLK's fall, not at its rise
    assert errors_of(glitch(capture_waves([1] * 40), rise(15) + 0.5e-9, 0.0)) == 0


def test_level_is_90_percent_of_the_supply():
    # a 1 that dips to 1.5 V (83 %) fails, one that dips to 1.7 V (94 %) holds; for a 0, 0.3 V and 0.1 V
    assert errors_of(glitch(capture_waves([1] * 40), fall(15), 1.5)) == 1
    assert errors_of(glitch(capture_waves([1] * 40), fall(15), 1.7)) == 0
    assert errors_of(glitch(capture_waves([0] * 40), fall(15), 0.3)) == 1
    assert errors_of(glitch(capture_waves([0] * 40), fall(15), 0.1)) == 0


def test_window_ends_are_interpolated():
    # DOUT falls from 1.8 V 1.5 ns after CLK's fall to 0 V 2.5 ns after it, with no time point between:
    # only the interpolated window end (0.9 V) leaves the level
    waves = capture_waves([1] * 40)
    waves = with_points(waves, "dout", [(fall(15) + 1.5e-9, VDD), (fall(15) + 2.5e-9, 0.0),
                                        (fall(15) + 10e-9, 0.0), (fall(15) + 10.2e-9, VDD)])
    time = waves[0]
    inside = (time > fall(15) - 2e-9) & (time < fall(15) + 2e-9)
    assert waves[2][inside].min() == VDD
    assert errors_of(waves) == 1
    # the same fall 0.6 ns later leaves the window's end at its level
    waves = capture_waves([1] * 40)
    waves = with_points(waves, "dout", [(fall(15) + 2.1e-9, VDD), (fall(15) + 3.1e-9, 0.0),
                                        (fall(15) + 10e-9, 0.0), (fall(15) + 10.2e-9, VDD)])
    assert errors_of(waves) == 0


def test_window_extremes_in_both_orders():
    time = np.arange(0.0, 10.5, 1.0)
    first = np.array([5, 5, 5, 1, 5, 5, 3, 5, 5, 5, 5], dtype=float)
    second = first[::-1].copy()
    for wave in (first, second):
        low, high = window_extremes(time, wave, np.array([1.5]), np.array([8.5]))
        assert low == pytest.approx([1.0])
        assert high == pytest.approx([5.0])
    # ends interpolated: 2.5 between 5 (at 2) and 1 (at 3) gives 3, and no point inside is lower
    low, high = window_extremes(time, first, np.array([2.5]), np.array([2.9]))
    assert low == pytest.approx([1.4])
    assert high == pytest.approx([3.0])


def test_dout_half_a_cycle_late_counts_every_change():
    # DOUT that changes 3 ns after CLK's fall holds the previous decision at the capture edge
    decisions = mixed_decisions()
    delays = [PERIOD / 2 + 3e-9] * 40
    on_time = capture_waves(decisions)
    late = capture_waves(decisions, delays)
    waves = (late[0], late[1], late[2], np.interp(late[0], on_time[0], on_time[3]), late[4])
    cycles, decision, bits, wrong = captured(waves)
    expected = [k for k in range(1, 41) if decisions[k - 1] != ([0] + decisions)[k - 1]]
    assert list(cycles[wrong]) == expected
    assert len(expected) > 10
    assert list(cycles[bits != decision]) == expected


def test_undecided_dout_at_the_fall_fails():
    waves = with_points(capture_waves(mixed_decisions()), "dout",
                        [(fall(21) - 3e-9, VDD), (fall(21), VDD / 2), (fall(21) + 3e-9, VDD)])
    with pytest.raises(BitstreamError, match="capture edge of cycle 21 "):
        captured(waves)


def test_undecided_decision_fails():
    middle = T0 + 7.75 * PERIOD
    waves = with_points(capture_waves(mixed_decisions()), "d",
                        [(middle - 3e-9, VDD), (middle, VDD / 2), (middle + 3e-9, VDD)])
    with pytest.raises(BitstreamError, match="decision of cycle 8 "):
        captured(waves)


def test_garbled_clock_fails():
    # a CLK edge 10 ns off the stimulus's period cannot be taken for a cycle boundary
    time, clk, dout, d, q = capture_waves(mixed_decisions())
    shifted = np.interp(time - 10e-9, time, clk)
    clk = np.where(time > T0 + 12 * PERIOD, shifted, clk)
    with pytest.raises(BitstreamError, match="period"):
        dout_capture(time, clk, dout, d, T0, PERIOD, VDD)


# the load's Q: printed, never a stop unless undecided

def test_load_q_errors_counted():
    decisions = mixed_decisions()
    wrong_q = [1 - bit if cycle in (5, 12, 30) else bit for cycle, bit in enumerate(decisions, start=1)]
    time, clk, dout, d, q = capture_waves(decisions, q_changes=falling_edge_changes(wrong_q))
    cycles, decision, _, wrong = dout_capture(time, clk, dout, d, T0, PERIOD, VDD)
    assert wrong.sum() == 0
    assert list(load_q_wrong(time, q, cycles, decision, T0, PERIOD, VDD)) == [5, 12, 30]


def test_load_q_of_a_rising_edge_capture_is_one_cycle_late():
    # Q that takes decision k at CLK's rise of cycle k + 1 holds decision k - 1 in the middle of P2
    decisions = mixed_decisions()
    changes = [(rise(k + 1) + 0.3e-9, bit) for k, bit in enumerate(decisions, start=1)]
    time, clk, dout, d, q = capture_waves(decisions, q_changes=changes)
    cycles, decision, _, _ = dout_capture(time, clk, dout, d, T0, PERIOD, VDD)
    # cycle 41 holds cycle 40's decision, and Q sits at 0 before cycle 1
    held = [0] + decisions + [decisions[-1]]
    expected = [k for k in range(1, 42) if held[k - 1] != held[k]]
    assert list(load_q_wrong(time, q, cycles, decision, T0, PERIOD, VDD)) == expected


def test_undecided_load_q_fails():
    middle = T0 + 20.75 * PERIOD
    waves = with_points(capture_waves(mixed_decisions()), "q",
                        [(middle - 3e-9, VDD), (middle, VDD / 2), (middle + 3e-9, VDD)])
    time, clk, dout, d, q = waves
    cycles, decision, _, _ = dout_capture(time, clk, dout, d, T0, PERIOD, VDD)
    with pytest.raises(BitstreamError, match="Q in cycle 21 "):
        load_q_wrong(time, q, cycles, decision, T0, PERIOD, VDD)


# chopper_phase_errors: CHI and CH in the middle of P2

def chopper_waves(count, planted=(), end=None):
    """CHI and CH over count cycles: CH takes k % 2 1 ns after CLK's rise k, CHI takes the same value
    3 ns before that rise (at P2A's fall), and in each planted cycle CHI is inverted from 0.6 T to
    0.9 T into the cycle. Returns (time, chi, ch)."""
    end = T0 + (count + 1) * PERIOD if end is None else end
    ch_t, ch = steps([(rise(k) + 1e-9, k % 2) for k in range(1, count + 2)], end)
    changes = []
    for k in range(1, count + 2):
        changes.append((rise(k) - 3e-9, k % 2))
        if k in planted:
            changes += [(rise(k) + 0.6 * PERIOD, 1 - k % 2), (rise(k) + 0.9 * PERIOD, k % 2)]
    chi_t, chi = steps(changes, end)
    time = np.union1d(ch_t, chi_t)
    time = time[time <= end]
    return time, np.interp(time, chi_t, chi), np.interp(time, ch_t, ch)


def test_chopper_phase_errors_counted():
    time, chi, ch = chopper_waves(40, planted=(3, 17, 18, 40))
    wrong, count = chopper_phase_wrong(time, chi, ch, T0, PERIOD, VDD)
    assert list(wrong) == [3, 17, 18, 40]
    assert count == 41


def test_chopper_read_in_the_middle_of_p2():
    time, chi, ch = chopper_waves(40)
    # CHI moves 4 ns before CH at each cycle's end, so a read there would find every cycle wrong
    wrong, count = chopper_phase_wrong(time, chi, ch, T0, PERIOD, VDD)
    assert len(wrong) == 0
    assert count == 41


def test_chopper_counts_cycles_whose_middle_of_p2_is_in_the_run():
    time, chi, ch = chopper_waves(40, end=T0 + 39.7 * PERIOD)
    assert chopper_phase_wrong(time, chi, ch, T0, PERIOD, VDD)[1] == 39
    time, chi, ch = chopper_waves(40, end=T0 + 39.8 * PERIOD)
    assert chopper_phase_wrong(time, chi, ch, T0, PERIOD, VDD)[1] == 40


def test_undecided_chi_fails():
    # CHI at 1.0 V in the middle of P2 of cycle 9, within 10 % of the supply of half of it
    time, chi, ch = chopper_waves(40)
    middle = T0 + 8.75 * PERIOD
    fine = np.union1d(time, [middle - 1e-9, middle, middle + 1e-9])
    chi, ch = np.interp(fine, time, chi), np.interp(fine, time, ch)
    chi[np.searchsorted(fine, middle)] = VDD / 2 + 0.1
    with pytest.raises(BitstreamError, match="CHI in cycle 9 "):
        chopper_phase_wrong(fine, chi, ch, T0, PERIOD, VDD)


# DOUT's timing

def test_crossings_interpolate_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.8, 1.8, 0.0])
    assert crossings(time, wave, 0.9, 1) == pytest.approx([0.5])
    assert crossings(time, wave, 0.9, -1) == pytest.approx([2.5])
    assert crossings(time, wave, 0.9) == pytest.approx([0.5, 2.5])


@pytest.mark.parametrize("early_first", [True, False])
def test_dout_timing_known_answer_in_both_orders(early_first):
    # DOUT 3 ns after CLK's rise, 2.5 ns and 6 ns in cycles 8 and 9 (either way round): the changes
    # span 2.5 to 6 ns; the latest change before a capture edge is T / 2 - 6 ns before CLK's fall; the
    # earliest next change is T / 2 + 2.5 ns after the fall before it
    decisions = [1, 0] * 20
    delays = [3e-9] * 40
    delays[7], delays[8] = (2.5e-9, 6e-9) if early_first else (6e-9, 2.5e-9)
    time, clk, dout, d, q = capture_waves(decisions, delays)
    earliest, latest, setup, hold = dout_timing(time, clk, dout, T0, PERIOD, VDD, 40)
    assert earliest == pytest.approx(2.5e-9, abs=1e-13)
    assert latest == pytest.approx(6e-9, abs=1e-13)
    assert setup == pytest.approx(PERIOD / 2 - 6e-9, abs=1e-13)
    assert hold == pytest.approx(PERIOD / 2 + 2.5e-9, abs=1e-13)


def test_dout_glitch_at_the_capture_edge_shows_in_the_margins():
    # DOUT dips through half the supply 1 ns before CLK's fall in cycle 15 and comes back 1 ns after it
    waves = with_points(capture_waves([1] * 40), "dout",
                        [(fall(15) - 1.1e-9, VDD), (fall(15) - 0.9e-9, None),
                         (fall(15) + 0.9e-9, None), (fall(15) + 1.1e-9, VDD)])
    time, clk, dout, d, q = waves
    dout[np.abs(time - fall(15)) <= 0.9e-9 * (1 + 1e-9)] = 0.0
    _, _, setup, hold = dout_timing(time, clk, dout, T0, PERIOD, VDD, 40)
    assert setup == pytest.approx(1e-9, abs=1e-13)
    assert hold == pytest.approx(1e-9, abs=1e-13)


def test_dout_that_never_changes_fails():
    time, clk, dout, d, q = capture_waves([1] * 40)
    dout[:] = VDD
    with pytest.raises(BitstreamError, match="never changes"):
        dout_timing(time, clk, dout, T0, PERIOD, VDD, 40)


# files and the script

def test_truncated_file_fails(tmp_path):
    path = tmp_path / "bitstream.txt"
    path.write_text("time v(q) y1 y2\n0 0 0 0\n1e-9 1.8 0.1\n")
    with pytest.raises(BitstreamError, match="short or garbled"):
        read_waveforms(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "bitstream.txt"
    path.write_text("")
    with pytest.raises(BitstreamError, match="empty"):
        read_waveforms(path)


def test_garbled_number_fails(tmp_path):
    path = tmp_path / "bitstream.txt"
    path.write_text("time v(q)\n0 0\n1e-9 abc\n")
    with pytest.raises(ValueError):
        read_waveforms(path)


def test_log_value():
    log = "noise\nt0_s = 1e-06\ntclk_s = 8.857e-08\n"
    assert read_log_value(log, "t0_s") == pytest.approx(1e-6)
    assert read_log_value(log, "tclk_s") == pytest.approx(8.857e-8)
    with pytest.raises(BitstreamError):
        read_log_value("t0_s =\n", "t0_s")


BENCH_COLUMNS = ("time", "v(q)", "v(clk)", "v(dout)", "v(xdut.d)", "v(xdut.xint1.chi)", "v(xdut.ch)", "v(q2)",
                 "v(dout2)", "v(xdut.d2)")


def write_run(folder, waves, chopper, columns=BENCH_COLUMNS, name="bitstream.txt", log=None, second=None,
              cascade=0):
    """A run folder as a bench leaves it: run.log and a waveform file with the given columns.

    second: DOUT2's waves (time, clk, dout2, d2, q2) as capture_waves gives them; without it DOUT2, D2
    and its load's Q sit at 0 V. The log states cascade unless log is given.
    """
    chop_time, chi, ch = chopper
    extra = [chop_time] if second is None else [chop_time, second[0]]
    time = np.union1d(waves[0], np.concatenate(extra))
    clk, dout, d, q = (np.interp(time, waves[0], wave) for wave in waves[1:])
    if second is None:
        dout2 = d2 = q2 = np.zeros(len(time))
    else:
        dout2, d2, q2 = (np.interp(time, second[0], wave) for wave in second[2:])
    by_name = {"time": time, "v(q)": q, "v(clk)": clk, "v(dout)": dout, "v(xdut.d)": d,
               "v(xdut.xint1.chi)": np.interp(time, chop_time, chi), "v(xdut.ch)": np.interp(time, chop_time, ch),
               "v(q2)": q2, "v(dout2)": dout2, "v(xdut.d2)": d2}
    rows = np.column_stack([by_name[column] for column in columns])
    with open(folder / name, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    if log is None:
        log = f"cascade = {cascade}\n"
    (folder / "run.log").write_text(f"t0_s = {T0}\ntclk_s = {PERIOD}\n{log}")


def run_script(monkeypatch, capsys, folder, argv=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    script.main(list(argv))
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    return figures, [line for line in lines if " = " not in line]


def test_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    # 300 cycles, three in four ones: mean 0.5 over cycles 45 to 300; the run ends at t0 + 301 T,
    # so cycles 1 to 301 count; the load's Q wrong in cycles 7 and 200, CHI in cycles 2 and 150
    decisions = [1, 1, 1, 0] * 75
    wrong_q = [1 - bit if cycle in (7, 200) else bit for cycle, bit in enumerate(decisions, start=1)]
    write_run(tmp_path, capture_waves(decisions, q_changes=falling_edge_changes(wrong_q)),
              chopper_waves(300, planted=(2, 150)))
    figures, notes = run_script(monkeypatch, capsys, tmp_path)
    assert float(figures["mean"]) == pytest.approx(0.5)
    assert figures["dout_errors"] == "0"
    assert figures["dout_bit_mismatches"] == "0"
    assert figures["dout_cycles_counted"] == "301"
    assert figures["load_q_errors"] == "2"
    assert figures["chopper_phase_errors"] == "2"
    assert figures["chopper_cycles_counted"] == "301"
    assert float(figures["dout_change_earliest_ns"]) == pytest.approx(3.0)
    assert float(figures["dout_change_latest_ns"]) == pytest.approx(3.0)
    assert float(figures["capture_setup_ns"]) == pytest.approx(PERIOD / 2 * 1e9 - 3.0, abs=1e-3)
    assert float(figures["capture_hold_ns"]) == pytest.approx(PERIOD / 2 * 1e9 + 3.0, abs=1e-3)
    assert notes == ["load_q_errors in cycles: 7 200", "chopper_phase_errors in cycles: 2 150"]


def test_script_counts_dout_errors(tmp_path, monkeypatch, capsys):
    decisions = [1, 1, 1, 0] * 75
    # a glitch to 0 V in cycle 61 (a 1) after the fall, to the supply in cycle 4 (a 0) before it
    waves = glitch(glitch(capture_waves(decisions), fall(61) + 1e-9, 0.0), fall(4) - 1e-9, VDD)
    write_run(tmp_path, waves, chopper_waves(300))
    figures, notes = run_script(monkeypatch, capsys, tmp_path)
    assert figures["dout_errors"] == "2"
    assert figures["dout_bit_mismatches"] == "0"
    assert float(figures["mean"]) == pytest.approx(0.5)
    assert "dout_errors in cycles: 4 61" in notes


def test_capture_file_prints_the_capture_figures_only(tmp_path, monkeypatch, capsys):
    # a capture run's file: its run.log gives the supply; no mean and no chopper columns
    write_run(tmp_path, capture_waves(mixed_decisions(80)), chopper_waves(80), BENCH_COLUMNS[:5],
              "dout_capture.txt", f"vdd_v = {VDD}\n")
    figures, _ = run_script(monkeypatch, capsys, tmp_path, [str(tmp_path / "dout_capture.txt")])
    assert figures["dout_errors"] == "0"
    assert figures["dout_cycles_counted"] == "81"
    assert "mean" not in figures and "chopper_phase_errors" not in figures


def test_capture_file_without_its_supply_fails(tmp_path, monkeypatch):
    write_run(tmp_path, capture_waves(mixed_decisions(80)), chopper_waves(80), BENCH_COLUMNS[:5],
              "dout_capture.txt", "")
    with pytest.raises(BitstreamError, match="vdd_v"):
        script.main([str(tmp_path / "dout_capture.txt")])


@pytest.mark.parametrize("missing", ["v(xdut.d)", "v(dout)", "v(xdut.xint1.chi)", "v(xdut.ch)", "v(dout2)"])
def test_script_fails_without_a_column(tmp_path, monkeypatch, missing):
    columns = tuple(column for column in BENCH_COLUMNS if column != missing)
    write_run(tmp_path, capture_waves([1, 1, 1, 0] * 75), chopper_waves(300), columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(BitstreamError, match=missing.replace("(", "\\(").replace(")", "\\)")):
        script.main([])


def test_script_fails_on_a_short_run(tmp_path, monkeypatch):
    write_run(tmp_path, capture_waves([1, 1, 1, 0] * 50), chopper_waves(200))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(BitstreamError, match="not 45 to 300"):
        script.main([])


# DOUT2: counted in dout_errors with CASCADE high, held at 0 with CASCADE low

def test_cascade_high_counts_dout2_in_dout_errors(tmp_path, monkeypatch, capsys):
    decisions = [1, 1, 1, 0] * 75
    second = glitch(capture_waves(mixed_decisions(300)), fall(90) - 1e-9, 0.0)
    write_run(tmp_path, capture_waves(decisions), chopper_waves(300), second=second, cascade=1)
    figures, notes = run_script(monkeypatch, capsys, tmp_path)
    assert figures["dout_errors"] == "1"
    assert figures["dout2_errors"] == "1"
    assert figures["dout2_cycles_counted"] == "301"
    assert "dout2_errors in cycles: 90" in notes
    assert "dout2_held_errors" not in figures
    assert float(figures["mean"]) == pytest.approx(0.5)


def test_cascade_high_without_dout2_activity_fails(tmp_path, monkeypatch, capsys):
    # DOUT2 at 0 throughout: its timing is undecided, so the run fails rather than passing
    write_run(tmp_path, capture_waves([1, 1, 1, 0] * 75), chopper_waves(300), cascade=1)
    with pytest.raises(BitstreamError, match="never changes"):
        run_script(monkeypatch, capsys, tmp_path)


def test_cascade_low_holds_dout2_at_zero(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, capture_waves([1, 1, 1, 0] * 75), chopper_waves(300))
    figures, _ = run_script(monkeypatch, capsys, tmp_path)
    assert figures["dout2_held_errors"] == "0"
    assert figures["dout2_held_cycles_counted"] == "301"
    assert "dout2_errors" not in figures


def test_cascade_low_counts_dout2_that_leaves_zero(tmp_path, monkeypatch, capsys):
    # DOUT2 follows a stream although CASCADE is low: every captured 1 is a held error
    decisions2 = [1, 0] * 150
    write_run(tmp_path, capture_waves([1, 1, 1, 0] * 75), chopper_waves(300),
              second=capture_waves(decisions2))
    figures, _ = run_script(monkeypatch, capsys, tmp_path)
    assert figures["dout2_held_errors"] == "150"
    assert figures["dout_errors"] == "0"


def test_cascade_level_missing_or_odd_fails(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, capture_waves([1, 1, 1, 0] * 75), chopper_waves(300), log="")
    with pytest.raises(BitstreamError, match="cascade"):
        run_script(monkeypatch, capsys, tmp_path)
    write_run(tmp_path, capture_waves([1, 1, 1, 0] * 75), chopper_waves(300), log="cascade = 0.5\n")
    with pytest.raises(BitstreamError, match="neither 0 nor 1"):
        run_script(monkeypatch, capsys, tmp_path)

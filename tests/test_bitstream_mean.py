import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bitstream_mean as script  # noqa: E402
from bitstream_mean import (BitstreamError, bitstream_mean, crossings, dout_errors, dout_timing,  # noqa: E402
                            read_log_value, read_waveforms)

VDD = 1.8
T0 = 1e-6
PERIOD = 1 / 11.2896e6


def square_bits(bits, t0=T0, period=PERIOD, points=20):
    """Flip-flop output that holds bits[k - 1] through cycle k, with its edges 1 ns after each cycle starts."""
    time, level = [0.0], [0.0]
    for index, bit in enumerate(bits):
        start = t0 + index * period
        for step in range(points):
            time.append(start + 1e-9 + step * (period - 2e-9) / (points - 1))
            level.append(VDD if bit else 0.0)
    return np.array(time), np.array(level)


def test_known_pattern():
    # three ones in four: mean 0.5 over cycles 45 to 300 (256 cycles, a whole number of patterns)
    bits = [1, 1, 1, 0] * 76
    time, q = square_bits(bits)
    assert bitstream_mean(time, q, T0, PERIOD, VDD) == pytest.approx(0.5, abs=1e-12)


def test_sign_and_window():
    # ones only inside the window, zeros outside: any slip of the window or the sign shows
    bits = [0] * 44 + [1] * 256 + [0] * 4
    time, q = square_bits(bits)
    assert bitstream_mean(time, q, T0, PERIOD, VDD) == pytest.approx(1.0)
    inverted = [1 - bit for bit in bits]
    time, q = square_bits(inverted)
    assert bitstream_mean(time, q, T0, PERIOD, VDD) == pytest.approx(-1.0)


def test_unequal_halves_in_both_orders():
    first = [1] * 44 + [1] * 128 + [0] * 128 + [0] * 4
    second = [0] * 44 + [0] * 128 + [1] * 128 + [1] * 4
    for bits in (first, second):
        time, q = square_bits(bits)
        assert bitstream_mean(time, q, T0, PERIOD, VDD) == pytest.approx(0.0)
    lopsided = [0] * 44 + [1] * 192 + [0] * 64 + [0] * 4
    time, q = square_bits(lopsided)
    assert bitstream_mean(time, q, T0, PERIOD, VDD) == pytest.approx(0.5)


def test_period_factor_of_two_shows():
    bits = [1, 0] * 152
    time, q = square_bits(bits)
    assert bitstream_mean(time, q, T0, PERIOD, VDD) == pytest.approx(0.0)
    # sampled with twice the period, every sample lands on the same bit
    assert abs(bitstream_mean(time, q, T0, 2 * PERIOD, VDD, last=150)) == pytest.approx(1.0)


def test_short_run_fails():
    time, q = square_bits([1] * 200)
    with pytest.raises(BitstreamError):
        bitstream_mean(time, q, T0, PERIOD, VDD)


def test_undecided_level_fails():
    time, q = square_bits([1] * 304)
    q[len(q) // 2 - 5:len(q) // 2 + 5] = VDD / 2
    with pytest.raises(BitstreamError):
        bitstream_mean(time, q, T0, PERIOD, VDD)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "bitstream.txt"
    path.write_text("time v(q) y1 y2\n0 0 0 0\n1e-9 1.8 0.1\n")
    with pytest.raises(BitstreamError):
        read_waveforms(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "bitstream.txt"
    path.write_text("")
    with pytest.raises(BitstreamError):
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


def capture_waves(decisions, delays=None, q_changes=None, t0=T0, period=PERIOD, clk_edge=1e-9):
    """CLK, DOUT, D and a falling-edge capture Q for the given decisions (1 or 0), one a cycle.

    CLK rises at t0 + (k - 1) T and falls half a cycle later, each edge a ramp of clk_edge, so its 50 %
    crossings lie half an edge later. DOUT and D take decision k at CLK's 50 % rise of cycle k plus
    delays[k - 1] (3 ns unless given), and Q takes it 0.3 ns after CLK's 50 % fall of cycle k, unless
    q_changes lists Q's changes as (instant, level) pairs in time order. Every change is a 0.2 ns ramp
    centred on its instant, so its 50 % crossing is exactly there. Before cycle 1 everything sits at 0,
    as after the supply ramp. The run ends at t0 + (count + 1) T. Returns (time, clk, dout, d, q).
    """
    count = len(decisions)
    delays = [3e-9] * count if delays is None else delays
    ramp = 0.1e-9
    clk_t, clk_v = [0.0], [0.0]
    for k in range(count + 2):
        start = t0 + k * period
        clk_t += [start, start + clk_edge, start + period / 2, start + period / 2 + clk_edge]
        clk_v += [0.0, VDD, VDD, 0.0]

    def steps(changes):
        t, v = [0.0], [0.0]
        for instant, level in changes:
            t += [instant - ramp, instant + ramp]
            v += [v[-1], VDD if level else 0.0]
        t.append(t0 + (count + 2) * period)
        v.append(v[-1])
        return np.array(t), np.array(v)

    rises = t0 + np.arange(count) * period + clk_edge / 2
    dout_t, dout_v = steps(zip(rises + np.array(delays), decisions))
    if q_changes is None:
        q_changes = list(zip(rises + period / 2 + 0.3e-9, decisions))
    q_t, q_v = steps(q_changes)
    time = np.unique(np.concatenate([clk_t, dout_t, q_t]))
    time = time[time <= t0 + (count + 1) * period]
    clk = np.interp(time, clk_t, clk_v)
    dout = np.interp(time, dout_t, dout_v)
    q = np.interp(time, q_t, q_v)
    return time, clk, dout, dout.copy(), q


def falling_edge_changes(bits, period=PERIOD):
    """Q's changes for a falling-edge capture that takes bits[k - 1] in cycle k."""
    return [(T0 + (k + 0.5) * period + 0.5e-9 + 0.3e-9, bit) for k, bit in enumerate(bits)]


def mixed_decisions(count=40):
    """Runs of one, two and three equal decisions, so DOUT both changes and holds from cycle to cycle."""
    return [1, 0, 0, 1, 1, 1, 0] * (count // 7) + [1] * (count % 7)


def test_crossings_interpolate_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 1.8, 1.8, 0.0])
    assert crossings(time, wave, 0.9, 1) == pytest.approx([0.5])
    assert crossings(time, wave, 0.9, -1) == pytest.approx([2.5])
    assert crossings(time, wave, 0.9) == pytest.approx([0.5, 2.5])


def test_falling_edge_capture_has_no_error():
    decisions = mixed_decisions()
    time, clk, dout, d, q = capture_waves(decisions)
    errors, cycles = dout_errors(time, clk, q, d, T0, PERIOD, VDD)
    assert errors == 0
    # the run holds 41 cycles (it ends at t0 + 41 T); the last one's capture is not held to a next edge
    assert list(cycles) == list(range(1, 41))


def test_mean_takes_the_same_cycles_decision():
    # a falling-edge capture holds the decision of cycle k three quarters into cycle k
    decisions = [0] * 44 + [1] * 256 + [0] * 4
    time, clk, dout, d, q = capture_waves(decisions)
    assert bitstream_mean(time, q, T0, PERIOD, VDD) == pytest.approx(1.0)


def test_wrong_captures_are_counted():
    # three captured bits inverted, those of cycles 5, 12 and 30, each held to the next capture edge
    decisions = mixed_decisions()
    captured = [1 - bit if cycle in (5, 12, 30) else bit for cycle, bit in enumerate(decisions, start=1)]
    time, clk, dout, d, q = capture_waves(decisions, q_changes=falling_edge_changes(captured))
    errors, _ = dout_errors(time, clk, q, d, T0, PERIOD, VDD)
    assert errors == 3


def test_early_change_before_the_next_capture_is_counted():
    # Q takes cycle 10's decision 10 ns after CLK's rise of cycle 10, before its capture edge: the
    # capture of cycle 9 is not held to the next edge, and counts as an error
    decisions = [1] * 9 + [0] * 31
    changes = falling_edge_changes(decisions)
    changes[9] = (T0 + 9 * PERIOD + 10e-9, 0)
    time, clk, dout, d, q = capture_waves(decisions, q_changes=changes)
    errors, _ = dout_errors(time, clk, q, d, T0, PERIOD, VDD)
    assert errors == 1


def test_rising_edge_capture_is_one_cycle_late():
    # the kit flip-flop clocked by CLK: Q takes decision k at CLK's rise of cycle k + 1, so three
    # quarters into cycle k it holds the decision of cycle k - 1, an error wherever the two differ
    decisions = mixed_decisions()
    changes = [(T0 + (k + 1) * PERIOD + 0.5e-9 + 0.3e-9, bit) for k, bit in enumerate(decisions)]
    time, clk, dout, d, q = capture_waves(decisions, q_changes=changes)
    errors, cycles = dout_errors(time, clk, q, d, T0, PERIOD, VDD)
    expected = sum(1 for k in range(1, 40) if decisions[k] != decisions[k - 1]) + (decisions[0] != 0)
    assert errors == expected
    assert errors > 10


def held_at_half_supply(waves, which, instant, span=3e-9):
    """The waves (time, clk, dout, d, q) with d or q held at half the supply within span of instant."""
    time, clk, dout, d, q = waves
    fine = np.union1d(time, [instant - span, instant, instant + span])
    clk, dout, d, q = (np.interp(fine, time, wave) for wave in (clk, dout, d, q))
    target = q if which == "q" else d
    target[np.abs(fine - instant) <= span] = VDD / 2
    return fine, clk, dout, d, q


def test_undecided_capture_fails():
    # a captured bit at half the supply three quarters into cycle 21 is neither 0 nor 1
    waves = capture_waves(mixed_decisions())
    time, clk, dout, d, q = held_at_half_supply(waves, "q", T0 + 20.75 * PERIOD)
    with pytest.raises(BitstreamError, match="capture of cycle 21 "):
        dout_errors(time, clk, q, d, T0, PERIOD, VDD)


def test_undecided_capture_before_the_next_edge_fails():
    # the second read of cycle 21, just before CLK's fall in cycle 22, at half the supply
    instant = T0 + 21.5 * PERIOD + 0.5e-9 - 2e-9
    waves = capture_waves(mixed_decisions())
    time, clk, dout, d, q = held_at_half_supply(waves, "q", instant, 0.5e-9)
    with pytest.raises(BitstreamError, match="before the next edge, of cycle 21 "):
        dout_errors(time, clk, q, d, T0, PERIOD, VDD)


def test_undecided_decision_fails():
    # the loop's decision of cycle 8 at half the supply in the middle of its P2
    waves = capture_waves(mixed_decisions())
    time, clk, dout, d, q = held_at_half_supply(waves, "d", T0 + 7.75 * PERIOD)
    with pytest.raises(BitstreamError, match="decision of cycle 8 "):
        dout_errors(time, clk, q, d, T0, PERIOD, VDD)


def test_garbled_clock_fails():
    # a CLK edge 10 ns off the stimulus's period cannot be taken for a cycle boundary
    time, clk, dout, d, q = capture_waves(mixed_decisions())
    shifted = np.interp(time - 10e-9, time, clk)
    late = time > T0 + 12 * PERIOD
    clk = np.where(late, shifted, clk)
    with pytest.raises(BitstreamError, match="period"):
        dout_errors(time, clk, q, d, T0, PERIOD, VDD)


def test_dout_timing_known_answer():
    # DOUT 3 ns after CLK's rise, 2.5 ns in cycle 8 and 6 ns in cycle 9: the changes span 2.5 to 6 ns;
    # the latest change before a capture edge is 6 ns after the rise, so T / 2 - 6 ns before CLK's fall;
    # the earliest next change is 2.5 ns after a rise, so T / 2 + 2.5 ns after the fall before it
    decisions = [1, 0] * 20
    delays = [3e-9] * 40
    delays[7], delays[8] = 2.5e-9, 6e-9
    time, clk, dout, d, q = capture_waves(decisions, delays)
    earliest, latest, setup, hold = dout_timing(time, clk, dout, T0, PERIOD, VDD, 40)
    assert earliest == pytest.approx(2.5e-9, abs=1e-13)
    assert latest == pytest.approx(6e-9, abs=1e-13)
    assert setup == pytest.approx(PERIOD / 2 - 6e-9, abs=1e-13)
    assert hold == pytest.approx(PERIOD / 2 + 2.5e-9, abs=1e-13)


def test_dout_glitch_at_the_capture_edge_shows_in_the_margins():
    # DOUT dips through half the supply 1 ns before CLK's fall in cycle 15 and comes back 1 ns after it
    decisions = [1] * 40
    time, clk, dout, d, q = capture_waves(decisions)
    edge = T0 + 14.5 * PERIOD + 0.5e-9
    fine = np.union1d(time, [edge - 1.1e-9, edge - 0.9e-9, edge + 0.9e-9, edge + 1.1e-9])
    clk, dout = np.interp(fine, time, clk), np.interp(fine, time, dout)
    dout[(fine >= edge - 0.9e-9) & (fine <= edge + 0.9e-9)] = 0.0
    _, latest, setup, hold = dout_timing(fine, clk, dout, T0, PERIOD, VDD, 40)
    assert setup == pytest.approx(1e-9, abs=1e-13)
    assert hold == pytest.approx(1e-9, abs=1e-13)


def test_dout_that_never_changes_fails():
    time, clk, dout, d, q = capture_waves([1] * 40)
    dout[:] = VDD
    with pytest.raises(BitstreamError, match="never changes"):
        dout_timing(time, clk, dout, T0, PERIOD, VDD, 40)


def write_run(folder, waves, columns=("time", "v(q)", "v(clk)", "v(dout)", "v(xdut.d)")):
    """A run folder as the bitstream bench leaves it: run.log and bitstream.txt with the given columns."""
    time, clk, dout, d, q = waves
    by_name = {"time": time, "v(q)": q, "v(clk)": clk, "v(dout)": dout, "v(xdut.d)": d}
    rows = np.column_stack([by_name[name] for name in columns])
    with open(folder / "bitstream.txt", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    (folder / "run.log").write_text(f"t0_s = {T0}\ntclk_s = {PERIOD}\n")


def test_script_prints_every_figure(tmp_path, monkeypatch, capsys):
    # 300 cycles, three in four ones: mean 0.5 over cycles 45 to 300; the run ends at t0 + 301 T,
    # so cycles 1 to 300 count
    decisions = [1, 1, 1, 0] * 75
    write_run(tmp_path, capture_waves(decisions))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    script.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mean"]) == pytest.approx(0.5)
    assert printed["dout_errors"] == "0"
    assert printed["dout_cycles_counted"] == "300"
    assert float(printed["dout_change_earliest_ns"]) == pytest.approx(3.0)
    assert float(printed["dout_change_latest_ns"]) == pytest.approx(3.0)
    assert float(printed["capture_setup_ns"]) == pytest.approx(PERIOD / 2 * 1e9 - 3.0, abs=1e-3)
    assert float(printed["capture_hold_ns"]) == pytest.approx(PERIOD / 2 * 1e9 + 3.0, abs=1e-3)


def test_script_fails_without_the_decision(tmp_path, monkeypatch):
    write_run(tmp_path, capture_waves([1, 1, 1, 0] * 75), columns=("time", "v(q)", "v(clk)", "v(dout)"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(BitstreamError, match="v\\(xdut.d\\)"):
        script.main()

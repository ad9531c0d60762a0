import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.signal.windows import kaiser

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.sndr import (  # noqa: E402
    KAISER_BETA, LOBE_BINS, SpectrumError, analyse, main, read_bitstream, read_record, read_words, write_bitstream,
    write_words)

CASES = ROOT / "tests" / "cases"
N = 2 ** 16
FS = 5.6448e6             # slow-mode clock
BIN_HZ = FS / N           # 86.1328125 Hz
AMP_3DB = 10 ** (-3 / 20)
DC_AND_SIGNAL_BINS = (LOBE_BINS + 1) + (2 * LOBE_BINS + 1)


def tone(amplitude, bin_position, phase=0.0, n=N):
    return amplitude * np.sin(2 * np.pi * bin_position * np.arange(n) / n + phase)


def white_noise_per_bin(sigma, n=N):
    """Expected power a bin of white noise of variance sigma^2, full-scale sine = 0.5."""
    return 2 * sigma ** 2 / n


def test_window_sidelobe_and_main_lobe():
    # the window's spectrum zero-padded 64 times: first null inside LOBE_BINS, sidelobes under -120 dB
    size, pad = 4096, 64
    response = np.abs(np.fft.rfft(kaiser(size, KAISER_BETA, sym=False), size * pad))
    level = 20 * np.log10(response / response[0])
    first_null = int(np.argmax(np.diff(level) > 0))
    null_bins = first_null / pad
    highest_sidelobe = level[first_null:].max()
    assert 5.1 < null_bins < 5.3 < LOBE_BINS
    assert -123 < highest_sidelobe < -121


def test_known_sndr_of_tone_in_white_noise():
    # A -3 dBFS tone 0.37 bin off a bin centre in white noise of variance sigma^2. Each bin holds
    # 2 sigma^2 / N of noise on average, so the counted noise is that times the bins that are neither
    # DC (0 to LOBE_BINS) nor the tone's lobe; the tone's lobe also holds 2 LOBE_BINS + 1 bins of noise.
    # The band (700 kHz, bins 0 to 8126) is wide so that the estimate is tight: over 200 seeds its
    # spread is 0.087 dB, so +-0.5 dB is more than 5 of those and a factor of 2 in power (3 dB) fails.
    sigma = 0.01
    rng = np.random.default_rng(20261223)
    x = tone(AMP_3DB, 1234.37, 0.3) + sigma * rng.standard_normal(N)
    result = analyse(x, FS, 700e3)
    assert result.k_edge == 8126
    noise_bins = result.k_edge + 1 - DC_AND_SIGNAL_BINS
    noise = noise_bins * white_noise_per_bin(sigma)
    signal = AMP_3DB ** 2 / 2 + (2 * LOBE_BINS + 1) * white_noise_per_bin(sigma)
    assert result.sndr_db == pytest.approx(10 * np.log10(signal / noise), abs=0.5)
    assert result.noise_dbfs == pytest.approx(10 * np.log10(noise / 0.5), abs=0.5)
    assert result.signal_bin == 1234


def test_window_left_out_would_show():
    # A -3 dBFS tone half a bin off a bin centre over noise at -130 dBFS a bin: the Kaiser window keeps
    # the tone's leakage under the noise, while an unwindowed FFT spreads it over the whole band.
    sigma = np.sqrt(10 ** (-130 / 10) * 0.5 * N / 2)
    rng = np.random.default_rng(7)
    x = tone(AMP_3DB, 1234.5, 1.0) + sigma * rng.standard_normal(N)
    band_hz = 700e3
    result = analyse(x, FS, band_hz)
    noise = (result.k_edge + 1 - DC_AND_SIGNAL_BINS) * white_noise_per_bin(sigma)
    expected = 10 * np.log10((AMP_3DB ** 2 / 2) / noise)
    assert result.sndr_db == pytest.approx(expected, abs=0.5)

    # the same bins with a rectangular window, in a few lines of this test
    power = np.abs(np.fft.rfft(x)) ** 2 * 2 / N ** 2
    band = power[:result.k_edge + 1]
    peak = LOBE_BINS + 1 + int(np.argmax(band[LOBE_BINS + 1:]))
    signal = band[peak - LOBE_BINS:peak + LOBE_BINS + 1].sum()
    rectangular = 10 * np.log10(signal / (band[LOBE_BINS + 1:].sum() - signal))
    assert expected - rectangular > 40


def test_band_edge_bin_counted_and_next_not():
    # band_hz = 22080 Hz lies 0.35 bin above bin 256's centre, so bins 0 to 256 count. A -40 dBFS tone
    # on bin 256 keeps its lobe's centre and lower half in the band, one on bin 257 only its lower half
    # less its centre. The window's transform |W|^2 is even, so the shares are 1/2 + c and 1/2 - c with
    # c = |W(0)|^2 / (2 sum |W|^2) = 0.217 (computed below from the window); they add up to 1.
    # Counting one bin too many gives 0.959 and 0.717; one too few 0.283 and 0.041.
    assert analyse(tone(AMP_3DB, 100), FS, 22080).k_edge == 256
    assert analyse(tone(AMP_3DB, 100), FS, 256 * BIN_HZ).k_edge == 256
    assert analyse(tone(AMP_3DB, 100), FS, 256 * BIN_HZ - 0.001).k_edge == 255

    window_power = np.abs(np.fft.fft(kaiser(N, KAISER_BETA, sym=False))) ** 2
    c = window_power[0] / (2 * window_power.sum())
    small = 0.01
    noise = {}
    for edge_bin, share in ((256, 0.5 + c), (257, 0.5 - c)):
        x = tone(AMP_3DB, 100, 0.4) + tone(small, edge_bin, 1.1)
        result = analyse(x, FS, 22080)
        noise[edge_bin] = result.noise_power
        assert result.noise_power == pytest.approx(share * small ** 2 / 2, rel=1e-5)
    assert noise[256] + noise[257] == pytest.approx(small ** 2 / 2, rel=1e-5)


@pytest.mark.parametrize("large_bin, small_bin", [(40.3, 173.6), (173.6, 40.3)])
def test_larger_of_two_tones_is_the_signal(large_bin, small_bin):
    sigma = np.sqrt(10 ** (-150 / 10) * 0.5 * N / 2)      # -150 dBFS a bin
    rng = np.random.default_rng(11)
    small = 10 ** (-20 / 20)
    x = tone(AMP_3DB, large_bin, 0.2) + tone(small, small_bin, 2.0) + sigma * rng.standard_normal(N)
    result = analyse(x, FS, 22050)
    assert result.signal_bin == round(large_bin)
    noise = small ** 2 / 2 + (result.k_edge + 1 - DC_AND_SIGNAL_BINS) * white_noise_per_bin(sigma)
    assert result.sndr_db == pytest.approx(10 * np.log10((AMP_3DB ** 2 / 2) / noise), abs=0.01)
    assert result.signal_dbfs == pytest.approx(-3, abs=0.01)


@pytest.mark.parametrize("amplitude", [1.0, AMP_3DB, 0.5, 0.01])
@pytest.mark.parametrize("bin_position", [200, 200.25, 200.5])
def test_sine_amplitude_reads_as_its_dbfs(amplitude, bin_position):
    result = analyse(tone(amplitude, bin_position, 0.7), FS, 22050)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(amplitude), abs=0.01)
    lobe = slice(result.signal_bin - LOBE_BINS, result.signal_bin + LOBE_BINS + 1)
    lobe_sum = 10 * np.log10(np.sum(10 ** (result.spectrum_dbfs[lobe] / 10)))
    assert lobe_sum == pytest.approx(result.signal_dbfs, abs=1e-9)
    assert result.freqs_hz[result.signal_bin] == pytest.approx(result.signal_freq_hz)


def test_dc_is_neither_signal_nor_noise():
    # a +0.3 offset (power 0.09, over the tone's) changes neither the signal nor the noise
    sigma = 1e-4
    rng = np.random.default_rng(5)
    x = tone(AMP_3DB, 100.3, 0.2) + sigma * rng.standard_normal(N)
    plain, offset = analyse(x, FS, 22050), analyse(x + 0.3, FS, 22050)
    assert offset.signal_bin == plain.signal_bin
    assert offset.sndr_db == pytest.approx(plain.sndr_db, abs=0.01)
    assert offset.noise_power == pytest.approx(plain.noise_power, rel=1e-3)


def test_harmonic_in_band():
    # a tone on bin 40 with a 3rd harmonic at -90 dBc on bin 120 and a 2nd at -100 dBc on bin 80
    x = tone(AMP_3DB, 40, 0.1) + tone(AMP_3DB * 10 ** (-90 / 20), 120, 0.9) + tone(AMP_3DB * 1e-5, 80, 2.0)
    result = analyse(x, FS, 22050)
    assert result.largest_harmonic.order == 3
    assert result.largest_harmonic.frequency_hz == pytest.approx(120 * BIN_HZ)
    assert result.largest_harmonic.level_dbc == pytest.approx(-90, abs=0.01)
    levels = {harmonic.order: harmonic.level_dbc for harmonic in result.harmonics}
    assert levels[2] == pytest.approx(-100, abs=0.01)
    assert sorted(levels) == [2, 3, 4, 5, 6]          # bin 40 h up to 240; 280 lies beyond bin 256


def test_harmonic_folded_around_half_fs():
    # over the whole band to fs/2, the 3rd harmonic of bin 20000 (bin 60000) folds to bin 65536 - 60000
    x = tone(AMP_3DB, 20000, 0.1) + tone(AMP_3DB * 10 ** (-70 / 20), N - 60000, 0.4)
    result = analyse(x, FS, FS / 2)
    assert result.largest_harmonic.order == 3
    assert result.largest_harmonic.frequency_hz == pytest.approx((N - 60000) * BIN_HZ)
    assert result.largest_harmonic.level_dbc == pytest.approx(-70, abs=0.01)


def test_no_harmonic_in_band():
    # bin 200's 2nd harmonic, bin 400, is already past bin 256
    result = analyse(tone(AMP_3DB, 200.3), FS, 22050)
    assert result.harmonics == ()
    assert result.largest_harmonic is None


def second_order_loop(x, reference_gain):
    """Ideal loop: y1 += 0.25 (x - v), y2 += 0.5 y1 - reference_gain v, v = sign(y2) before the update."""
    y1 = y2 = 0.0
    bits = np.empty(len(x))
    for index, value in enumerate(x):
        v = 1.0 if y2 >= 0 else -1.0
        y2 += 0.5 * y1 - reference_gain * v
        y1 += 0.25 * (value - v)
        bits[index] = v
    return bits


@pytest.mark.parametrize("reference_gain", [
    0.25,
    pytest.param(0.125, marks=pytest.mark.xfail(strict=True, reason=(
        "with y2 += 0.5 y1 - 0.125 v the loop's denominator is 1 + (0.125 k - 2) z^-1 + z^-2 for any "
        "comparator gain k, so the linear loop's poles sit on the unit circle and it does not shape "
        "its noise as a second-order loop; this stream reads 42.4 dB SNDR, outside 75 to 100 dB, and "
        "its 3rd harmonic -49 dBc"))),
])
def test_ideal_second_order_loop_is_plausible(reference_gain):
    """Sanity check, not a known-answer test: a -3 dBFS sine through an ideal second-order loop
    (the modulator's coefficients at 0.25) at 5.6448 MHz, 2^16 samples, 22.05 kHz band, must read
    an SNDR in a broad physical range and no in-band harmonic above -80 dBc."""
    bits = second_order_loop(tone(AMP_3DB, 41.7, 0.5), reference_gain)
    result = analyse(bits, FS, 22050)
    assert 75 < result.sndr_db < 100
    if result.largest_harmonic is not None:
        assert result.largest_harmonic.level_dbc < -80


def test_too_short_record_fails():
    # 2^12 samples put bins 0 to 16 in the 22.05 kHz band: fewer than DC, a lobe and 8 noise bins
    with pytest.raises(SpectrumError, match="longer record"):
        analyse(tone(AMP_3DB, 15.3, n=2 ** 12), FS, 22050)


def test_signal_over_dc_bins_fails():
    with pytest.raises(SpectrumError, match="DC bins"):
        analyse(tone(AMP_3DB, 9), FS, 22050)


def test_record_not_finite_fails():
    x = tone(AMP_3DB, 100.3)
    x[1000] = np.nan
    with pytest.raises(SpectrumError, match="not finite"):
        analyse(x, FS, 22050)


def test_good_file():
    bits, fs_hz = read_bitstream(CASES / "bitstream_good.txt")
    assert fs_hz == 11289600
    assert bits.size == 256
    assert set(np.unique(bits)) == {-1.0, 1.0}
    # the first-order loop with +0.25 full scale at its input: ones (+1) are five in eight
    assert bits.mean() == pytest.approx(0.25)


def test_truncated_file_fails():
    with pytest.raises(SpectrumError) as caught:
        read_bitstream(CASES / "bitstream_truncated.txt")
    message = str(caught.value)
    assert "truncated" in message and "found 200 of 256" in message and "line" in message
    assert "bitstream_truncated.txt" in message


def test_garbled_file_fails():
    with pytest.raises(SpectrumError) as caught:
        read_bitstream(CASES / "bitstream_garbled.txt")
    message = str(caught.value)
    assert "line 104" in message and "'1O'" in message and "bitstream_garbled.txt" in message


def test_good_word_file_reads_its_known_sndr():
    # tests/cases/words_good.txt: a -3 dBFS sine on bin 100.37 plus triangular dither two words wide,
    # rounded to odd words (a step of 2), plus 30 (-1)^n. With that dither the rounding error is white
    # with variance step^2 / 4 = 1 whatever the sine, so each bin holds 2 / N of it on average; the
    # tone at fs/2 lies outside the band of fs/4 (bins 0 to 1024). The words are in units of VREF, so
    # the sine reads -3 dBFS as a bitstream's would. Over 1005 noise bins the estimate's spread is
    # about 0.14 dB: +-0.5 dB is over three of those, and a factor of 2 in either power (3 dB) fails.
    words, fs_hz = read_words(CASES / "words_good.txt")
    assert fs_hz == 11289600 and words.size == 4096
    assert set(np.unique(words)) <= set(range(-33, 34, 2))
    assert words.min() == -33 and words.max() == 33
    result = analyse(words, fs_hz, fs_hz / 4)
    assert result.k_edge == 1024 and result.signal_bin == 100
    n = words.size
    noise = (result.k_edge + 1 - DC_AND_SIGNAL_BINS) * white_noise_per_bin(1.0, n)
    signal = AMP_3DB ** 2 / 2 + (2 * LOBE_BINS + 1) * white_noise_per_bin(1.0, n)
    assert result.sndr_db == pytest.approx(10 * np.log10(signal / noise), abs=0.5)
    assert result.signal_dbfs == pytest.approx(10 * np.log10(signal / 0.5), abs=0.1)
    assert result.noise_dbfs == pytest.approx(10 * np.log10(noise / 0.5), abs=0.5)


def test_truncated_word_file_fails():
    with pytest.raises(SpectrumError) as caught:
        read_words(CASES / "words_truncated.txt")
    message = str(caught.value)
    assert "truncated" in message and "found 4000 of 4096" in message and "words_truncated.txt" in message


def test_garbled_word_file_fails():
    with pytest.raises(SpectrumError) as caught:
        read_words(CASES / "words_garbled.txt")
    message = str(caught.value)
    assert "line 105" in message and "x'" in message and "words_garbled.txt" in message


def test_command_line_reads_a_word_file(capsys):
    assert main([str(CASES / "words_good.txt"), "--band", str(11289600 / 4)]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    words, fs_hz = read_words(CASES / "words_good.txt")
    assert float(values["sndr_db"]) == pytest.approx(analyse(words, fs_hz, fs_hz / 4).sndr_db, abs=1e-3)
    bad = subprocess.run([sys.executable, "-m", "model.sndr", "tests/cases/words_truncated.txt", "--band", "22050"],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0 and "truncated" in bad.stderr and bad.stdout == ""


def test_each_reader_keeps_to_its_format():
    with pytest.raises(SpectrumError, match="not a bitstream"):
        read_bitstream(CASES / "words_good.txt")
    with pytest.raises(SpectrumError, match="not of words"):
        read_words(CASES / "bitstream_good.txt")
    bits, _, kind = read_record(CASES / "bitstream_good.txt")
    assert kind == "bits" and bits.mean() == pytest.approx(0.25)


def test_word_round_trip_and_levels(tmp_path):
    # Y = +-1 (CASCADE low) reads as the bit would; the words keep their values
    rng = np.random.default_rng(4)
    words = 2 * rng.integers(-17, 17, 500) + 1
    path = tmp_path / "words.txt"
    write_words(path, words, 5644800, comment="round trip")
    read, fs_hz = read_words(path)
    np.testing.assert_array_equal(read, words)
    assert path.read_text().startswith("# round trip\nfs_hz = 5644800\nsamples = 500\nformat = words\ndata\n")
    bits = np.where(rng.random(300) > 0.5, 1.0, -1.0)
    write_words(path, bits, 5644800)
    write_bitstream(tmp_path / "bits.txt", bits, 5644800)
    np.testing.assert_array_equal(read_words(path)[0], read_bitstream(tmp_path / "bits.txt")[0])
    for bad in ([1, 2, 3], [35, 1], [1.5, 1]):
        with pytest.raises(SpectrumError, match="not an odd integer"):
            write_words(tmp_path / "bad.txt", bad, 5644800)


WORDS = "fs_hz = 11289600\nsamples = 4\nformat = words\ndata\n"


@pytest.mark.parametrize("text, words", [
    (WORDS + "1\n-33\n33\n2\n", "line 8: value '2' is not an odd integer"),
    (WORDS + "1\n-35\n33\n1\n", "line 6: value '-35' is not an odd integer"),
    (WORDS + "1\n3.0\n33\n1\n", "line 6: value '3.0' is not a whole number"),
    (WORDS + "1\n- 3\n33\n1\n", "line 6: value '- 3' is not a whole number"),
    (WORDS + "1\n\n33\n1\n", "line 6: value '' is not a whole number"),
    (WORDS + "1\n-3\n33\n", "found 3 of 4"),
    (WORDS + "1\n-3\n33\n1\n5\n", "line 9"),
    ("fs_hz = 11289600\nsamples = 4\nformat = wordz\ndata\n1\n1\n1\n1\n", "format 'wordz'"),
    ("fs_hz = 11289600\nformat = words\nsamples = 4\nformat = words\ndata\n1\n1\n1\n1\n",
     "a second 'format'"),
])
def test_malformed_word_file_fails(tmp_path, text, words):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(SpectrumError, match="words.txt") as caught:
        read_record(path)
    assert words in str(caught.value)


HEADER = "# bitstream\nfs_hz = 11289600\nsamples = 4\ndata\n"


@pytest.mark.parametrize("text, words", [
    ("samples = 4\ndata\n1\n0\n1\n0\n", "no 'fs_hz"),
    ("fs_hz = 11289600\ndata\n1\n0\n1\n0\n", "no 'samples"),
    ("fs_hz = 11289600\nsamples = 4\n1\n0\n1\n0\n", "line 3"),
    ("fs_hz = 11289600\nsamples = 4\n", "no 'data' line"),
    ("fs_hz = -5\nsamples = 4\ndata\n1\n0\n1\n0\n", "line 1"),
    ("fs_hz = fast\nsamples = 4\ndata\n1\n0\n1\n0\n", "not a number"),
    ("fs_hz = 11289600\nsamples = 0\ndata\n", "not positive"),
    ("fs_hz = 11289600\nsamples = 4.5\ndata\n1\n0\n1\n0\n", "not a whole number"),
    ("fs_hz = 1\nfs_hz = 2\nsamples = 4\ndata\n1\n0\n1\n0\n", "a second 'fs_hz'"),
    (HEADER + "1\n2\n1\n0\n", "line 6: value '2'"),
    (HEADER + "1\n0.5\n1\n0\n", "line 6: value '0.5'"),
    (HEADER + "1\n\n1\n0\n", "line 6: value ''"),
    (HEADER + "1\n0\n1\n", "found 3 of 4"),
    (HEADER + "1\n0\n1\n0\n1\n", "line 9"),
])
def test_malformed_file_fails(tmp_path, text, words):
    path = tmp_path / "bitstream.txt"
    path.write_text(text)
    with pytest.raises(SpectrumError, match="bitstream.txt") as caught:
        read_bitstream(path)
    assert words in str(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpectrumError, match="cannot be read"):
        read_bitstream(tmp_path / "absent.txt")


@pytest.mark.parametrize("levels", ["plus_minus", "zero_one"])
def test_round_trip(tmp_path, levels):
    rng = np.random.default_rng(3)
    bits = np.where(rng.random(1000) > 0.4, 1.0, -1.0)
    written = bits if levels == "plus_minus" else (bits + 1) / 2
    path = tmp_path / "bitstream.txt"
    write_bitstream(path, written, 5644800, comment="round trip\nsecond line")
    read, fs_hz = read_bitstream(path)
    assert fs_hz == 5644800
    np.testing.assert_array_equal(read, bits)
    assert path.read_text().startswith("# round trip\n# second line\nfs_hz = 5644800\nsamples = 1000\ndata\n")


def test_command_line_prints_figures(tmp_path, capsys):
    bits = second_order_loop(tone(AMP_3DB, 41.7, 0.5), 0.25)
    path = tmp_path / "bitstream.txt"
    write_bitstream(path, bits, FS)
    assert main([str(path), "--band", "22050"]) == 0
    lines = capsys.readouterr().out.splitlines()
    values = dict(line.split(" = ") for line in lines)
    result = analyse(bits, FS, 22050)
    assert float(values["sndr_db"]) == pytest.approx(result.sndr_db, abs=1e-3)
    assert float(values["signal_dbfs"]) == pytest.approx(-3, abs=0.05)
    assert int(values["largest_harmonic_order"]) == result.largest_harmonic.order

    write_bitstream(path, np.sign(tone(AMP_3DB, 200.3) + 1e-9), FS)
    assert main([str(path), "--band", "22050"]) == 0
    assert "largest_harmonic: none of orders 2 to 9 lies in the band" in capsys.readouterr().out


def test_command_line_bad_file_exits_non_zero():
    bad = subprocess.run([sys.executable, "-m", "model.sndr", "tests/cases/bitstream_garbled.txt", "--band", "22050"],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert "line 104" in bad.stderr and "bitstream_garbled.txt" in bad.stderr
    assert bad.stdout == ""

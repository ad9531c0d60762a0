"""SNDR of a record: the modulator's bitstream or any sampled signal, from its windowed FFT.

Bitstream and word files
------------------------
The modulator's bitstream, or the canceller's word stream Y of the 2-1 cascade mode, is stored as text::

    # <free comment lines starting with '#'>
    fs_hz = 11289600
    samples = 8192
    format = words
    data
    1
    -7
    ...

The header holds comment lines, one ``fs_hz = <positive number>`` line (the clock, in Hz), one
``samples = <positive integer>`` line, at most one ``format = bits`` or ``format = words`` line (bits
when there is none) and, last, the line ``data``. After ``data`` come exactly ``samples`` lines of one
value each:

- bits: 0 or 1, the DOUT level, where 1 means the loop fed back +VREF. They read as +1.0 and -1.0.
- words: the canceller's Y, a decimal integer, odd, from -33 to +33, in units of VREF. It reads as its
  value, so Y = +-1 reads as the bit would.

Either way the record is in units of VREF and a full-scale sine has amplitude 1. Any other line, a
missing or repeated header line, a value outside its format's set and a count of values that differs
from ``samples`` are errors (SpectrumError naming the file and the line).

Measurement
-----------
The record is multiplied by a periodic Kaiser window (beta 16) and transformed. The band holds bins
0 to k_edge = floor(band_hz N / fs_hz), every bin whose centre lies at or under band_hz. Bins 0 to
LOBE_BINS are DC's and are neither signal nor noise. The signal is the largest band bin above them,
with LOBE_BINS bins either side; everything else in the band is noise and distortion. Levels are
relative to full scale, a sine of amplitude 1 (0 dBFS).

Command line: ``python3 -m model.sndr FILE --band HZ`` (either format) prints ``name = number`` lines; a bad file
exits 1 with the reason on stderr.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from typing import NamedTuple, Optional, Tuple

import numpy as np
from scipy.signal.windows import kaiser

# Periodic Kaiser window, beta 16. Its highest sidelobe is -122.2 dB, 5.28 bins from the peak, and
# its main lobe's first null lies 5.19 bins out (both from this window's spectrum zero-padded 32
# times at N = 2^16; tests/test_sndr.py measures them again). A modulator near 85 dB SNDR with a
# -3 dBFS tone holds -88 dBFS of in-band noise, spread over 256 to 512 bins in a 2^16 to 2^17 point
# record at OSR 128 (k_edge = N / 256): -112 to -115 dBFS a bin. The tone's sidelobes, at -125 dBFS
# or lower, stay under that, so a tone that is not on a bin centre does not leak into the noise.
KAISER_BETA = 16

# Bins either side of the signal's peak bin (and bins 0 to LOBE_BINS for DC) that belong to the tone:
# the main lobe's half-width of 5.19 bins rounded up, so that a tone half a bin off a bin centre
# still has its whole main lobe inside peak +- LOBE_BINS.
LOBE_BINS = 6

# Fewest noise bins the band must hold besides the DC bins and the signal's lobe; with fewer, the
# noise figure rests on too few bins to mean anything and the record is refused as too short.
MIN_NOISE_BINS = 8

# Harmonic orders searched for the largest in-band harmonic.
HARMONIC_ORDERS = range(2, 10)

_SAMPLES_PATTERN = re.compile(r"[+]?[0-9]+")
_WORD_PATTERN = re.compile(r"[-+]?[0-9]+")

# the canceller's words: odd, from -WORD_LIMIT to +WORD_LIMIT (v1 + 8 times a second difference of +-1)
WORD_LIMIT = 33
FORMATS = ("bits", "words")


class SpectrumError(Exception):
    pass


class Harmonic(NamedTuple):
    order: int
    frequency_hz: float
    level_dbc: float


@dataclass(frozen=True, eq=False)
class SpectrumResult:
    n: int                      # samples in the record
    fs_hz: float
    band_hz: float
    k_edge: int                 # last band bin
    signal_bin: int             # the signal's peak bin
    signal_freq_hz: float       # that bin's centre frequency
    signal_power: float         # signal power over its lobe, full-scale sine = 0.5
    noise_power: float          # in-band noise and distortion power, full-scale sine = 0.5
    sndr_db: float
    signal_dbfs: float
    noise_dbfs: float
    harmonics: Tuple[Harmonic, ...]        # every harmonic of orders 2 to 9 counted in the band
    largest_harmonic: Optional[Harmonic]   # the largest of those, None when there is none
    freqs_hz: np.ndarray        # centre frequency of each one-sided bin, 0 to fs/2
    spectrum_dbfs: np.ndarray   # power of each bin relative to a full-scale sine's power


def _positive_float(text, path, number, name):
    try:
        value = float(text)
    except ValueError:
        raise SpectrumError(f"{path}, line {number}: {name} '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise SpectrumError(f"{path}, line {number}: {name} = {text} is not a positive number")
    return value


def _positive_int(text, path, number, name):
    if not _SAMPLES_PATTERN.fullmatch(text):
        raise SpectrumError(f"{path}, line {number}: {name} '{text}' is not a whole number")
    value = int(text)
    if value <= 0:
        raise SpectrumError(f"{path}, line {number}: {name} = {text} is not positive")
    return value


def _word(token, path, number):
    """One value of a word file, checked to be the canceller's: an odd integer within +-WORD_LIMIT."""
    if not _WORD_PATTERN.fullmatch(token):
        raise SpectrumError(f"{path}, line {number}: value '{token}' is not a whole number")
    value = int(token)
    if value % 2 == 0 or abs(value) > WORD_LIMIT:
        raise SpectrumError(
            f"{path}, line {number}: value '{token}' is not an odd integer from -{WORD_LIMIT} to +{WORD_LIMIT}")
    return float(value)


def read_record(path):
    """Read a bitstream or word file; return (values in units of VREF as a numpy array, fs_hz, format)."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SpectrumError(f"{path}: cannot be read ({error})") from None

    fs_hz = samples = None
    kind = "bits"
    seen = {}
    data_line = None
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text.startswith("#"):
            continue
        if text == "data":
            data_line = number
            break
        key, equals, value = text.partition("=")
        key, value = key.strip(), value.strip()
        if equals and key in ("fs_hz", "samples", "format"):
            if key in seen:
                raise SpectrumError(f"{path}, line {number}: a second '{key}' line (the first is line {seen[key]})")
            seen[key] = number
            if key == "fs_hz":
                fs_hz = _positive_float(value, path, number, key)
            elif key == "samples":
                samples = _positive_int(value, path, number, key)
            elif value in FORMATS:
                kind = value
            else:
                raise SpectrumError(f"{path}, line {number}: format '{value}' is not 'bits' or 'words'")
            continue
        raise SpectrumError(
            f"{path}, line {number}: '{line}' is not a comment, 'fs_hz = ...', 'samples = ...', 'format = ...' "
            "or 'data'")

    if data_line is None:
        raise SpectrumError(f"{path}: no 'data' line (the file has {len(lines)} lines)")
    if "fs_hz" not in seen:
        raise SpectrumError(f"{path}: no 'fs_hz = ...' line before 'data' on line {data_line}")
    if "samples" not in seen:
        raise SpectrumError(f"{path}: no 'samples = ...' line before 'data' on line {data_line}")
    samples_line = seen["samples"]

    values = lines[data_line:]
    record = np.empty(min(len(values), samples))
    for index, line in enumerate(values):
        number = data_line + 1 + index
        token = line.strip()
        if index >= samples:
            raise SpectrumError(
                f"{path}, line {number}: '{token}' after the {samples} values declared by 'samples' on line "
                f"{samples_line} (more values than declared)")
        if kind == "words":
            record[index] = _word(token, path, number)
        elif token in ("0", "1"):
            record[index] = 1.0 if token == "1" else -1.0
        else:
            raise SpectrumError(f"{path}, line {number}: value '{token}' is not 0 or 1")
    if len(values) < samples:
        raise SpectrumError(
            f"{path}: truncated, found {len(values)} of {samples} values declared by 'samples' on line "
            f"{samples_line}; the data ends at line {data_line + len(values)}")
    return record, fs_hz, kind


def read_bitstream(path):
    """Read a bitstream file; return (bits as +-1.0 in a numpy array, fs_hz)."""
    bits, fs_hz, kind = read_record(path)
    if kind != "bits":
        raise SpectrumError(f"{path}: a file of {kind}, not a bitstream")
    return bits, fs_hz


def read_words(path):
    """Read a word file; return (the words Y in units of VREF as a numpy array, fs_hz)."""
    words, fs_hz, kind = read_record(path)
    if kind != "words":
        raise SpectrumError(f"{path}: a file of {kind}, not of words")
    return words, fs_hz


def _write_record(path, data, fs_hz, comment, format_lines):
    """Write a record file: the comment, fs_hz, samples, any format line, data, then the values' lines."""
    fs_hz = float(fs_hz)
    if not math.isfinite(fs_hz) or fs_hz <= 0:
        raise SpectrumError(f"{path}: fs_hz = {fs_hz} is not a positive number")
    fs_text = str(int(fs_hz)) if fs_hz.is_integer() else repr(fs_hz)
    header = [f"# {line}".rstrip() for line in comment.splitlines()]
    header += [f"fs_hz = {fs_text}", f"samples = {len(data)}"] + format_lines + ["data"]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(header + data) + "\n")


def write_bitstream(path, bits, fs_hz, comment=""):
    """Write bits (all +-1 or all 0/1; 1 and +1 are DOUT high) as a bitstream file read_bitstream reads back."""
    values = np.asarray(bits, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise SpectrumError(f"{path}: the bits must be a non-empty sequence, not shape {values.shape}")
    levels = set(np.unique(values).tolist())
    if not (levels <= {-1.0, 1.0} or levels <= {0.0, 1.0}):
        raise SpectrumError(f"{path}: the bits hold {sorted(levels)[:4]}, neither all +-1 nor all 0/1")
    _write_record(path, np.where(values > 0, "1", "0").tolist(), fs_hz, comment, [])


def write_words(path, words, fs_hz, comment=""):
    """Write the canceller's words Y (odd integers from -33 to +33) as a word file read_words reads back."""
    values = np.asarray(words, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise SpectrumError(f"{path}: the words must be a non-empty sequence, not shape {values.shape}")
    whole = np.round(values)
    bad = (whole != values) | (whole % 2 == 0) | (np.abs(whole) > WORD_LIMIT)
    if bad.any():
        index = int(np.argmax(bad))
        raise SpectrumError(f"{path}: word {index} is {values[index]}, not an odd integer from -{WORD_LIMIT} to "
                            f"+{WORD_LIMIT}")
    _write_record(path, [str(int(value)) for value in whole], fs_hz, comment, ["format = words"])


def analyse(x, fs_hz, band_hz):
    """SNDR and levels of the record x, sampled at fs_hz, over the band 0 to band_hz.

    x is in units of full scale (a sine of amplitude 1 is 0 dBFS). Raises SpectrumError for a record
    that is not finite, a band outside 0 to fs_hz / 2, a band too narrow for the record to hold the
    DC bins, the signal's lobe and MIN_NOISE_BINS noise bins, and a signal whose lobe reaches the DC bins.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise SpectrumError(f"the record must be one-dimensional, not shape {x.shape}")
    bad = ~np.isfinite(x)
    if bad.any():
        raise SpectrumError(f"sample {int(np.argmax(bad))} of the record is {x[np.argmax(bad)]}, not finite")
    fs_hz, band_hz = float(fs_hz), float(band_hz)
    if not math.isfinite(fs_hz) or fs_hz <= 0:
        raise SpectrumError(f"fs_hz = {fs_hz} is not a positive number")
    if not math.isfinite(band_hz) or not 0 < band_hz <= fs_hz / 2:
        raise SpectrumError(f"band_hz = {band_hz} is not between 0 and fs_hz / 2 = {fs_hz / 2}")

    n = x.size
    # exact arithmetic on the two given numbers, so that a band edge on a bin centre counts that bin
    k_edge = math.floor(Fraction(band_hz) * n / Fraction(fs_hz))
    needed = (LOBE_BINS + 1) + (2 * LOBE_BINS + 1) + MIN_NOISE_BINS
    if k_edge + 1 < needed:
        raise SpectrumError(
            f"{n} samples at {fs_hz:g} Hz put bins 0 to {k_edge} in the {band_hz:g} Hz band; the DC bins, "
            f"the signal's lobe and {MIN_NOISE_BINS} noise bins need {needed} bins (a longer record)")

    window = kaiser(n, KAISER_BETA, sym=False)
    spectrum = np.fft.rfft(x * window)
    # Power per bin, scaled so that a sine of amplitude A summed over its lobe gives A^2 / 2. By
    # Parseval the window's transform, shifted to any frequency, has sum |W|^2 = N sum w^2 over all N
    # bins; the sine puts (A / 2) W in its positive-frequency bins, so those sum to (A^2 / 4) N sum w^2,
    # and 2 / (N sum w^2) makes that A^2 / 2. White noise of variance s^2 then reads 2 s^2 / N a bin,
    # s^2 over the N / 2 bins. (Dividing by (sum w)^2 instead would set only an on-bin tone's peak bin
    # right and read a lobe's sum 2.30 times, the window's noise bandwidth in bins, too high.) DC and,
    # for even N, the Nyquist bin have no mirror image and take half the factor.
    power = np.abs(spectrum) ** 2 * (2.0 / (n * np.sum(window ** 2)))
    power[0] /= 2
    if n % 2 == 0:
        power[-1] /= 2

    band = power[:k_edge + 1]
    peak = LOBE_BINS + 1 + int(np.argmax(band[LOBE_BINS + 1:]))
    if peak - LOBE_BINS <= LOBE_BINS:
        raise SpectrumError(
            f"the signal's peak at bin {peak} puts its lobe (bins {peak - LOBE_BINS} to {peak + LOBE_BINS}) over "
            f"the DC bins 0 to {LOBE_BINS}; the tone must sit at bin {2 * LOBE_BINS + 1} or above")
    low, high = peak - LOBE_BINS, min(peak + LOBE_BINS, k_edge)
    signal_power = float(np.sum(band[low:high + 1]))
    if signal_power <= 0:
        raise SpectrumError("the record holds no signal (every band bin above DC is zero)")

    # The noise is the plain sum of the remaining band bins, not rescaled for the DC bins and the
    # signal's lobe that it leaves out.
    noise_bins = np.ones(k_edge + 1, dtype=bool)
    noise_bins[:LOBE_BINS + 1] = False
    noise_bins[low:high + 1] = False
    noise_power = float(np.sum(band[noise_bins]))

    # Harmonics of the peak bin, folded into 0 to N/2. One counts when its bin lies in the band and
    # outside the DC bins and the signal's lobe; its power is what its lobe (peak +- LOBE_BINS,
    # clipped to the band) adds to the noise, so lobe bins shared with DC or the signal are left out.
    harmonics = []
    for order in HARMONIC_ORDERS:
        k = (order * peak) % n
        if k > n // 2:
            k = n - k
        if k <= LOBE_BINS or k > k_edge or abs(k - peak) <= LOBE_BINS:
            continue
        lobe = np.zeros(k_edge + 1, dtype=bool)
        lobe[k - LOBE_BINS:min(k + LOBE_BINS, k_edge) + 1] = True
        harmonic_power = float(np.sum(band[lobe & noise_bins]))
        level = 10 * math.log10(harmonic_power / signal_power) if harmonic_power > 0 else -math.inf
        harmonics.append(Harmonic(order, k * fs_hz / n, level))
    largest = max(harmonics, key=lambda harmonic: harmonic.level_dbc) if harmonics else None

    full_scale = 0.5    # power of a sine of amplitude 1
    with np.errstate(divide="ignore"):
        sndr_db = float(10 * np.log10(signal_power / noise_power)) if noise_power > 0 else math.inf
        noise_dbfs = float(10 * np.log10(noise_power / full_scale)) if noise_power > 0 else -math.inf
        # floored at 1e-300 so that an empty bin plots as a very low level rather than -inf
        spectrum_dbfs = 10 * np.log10(np.maximum(power, 1e-300) / full_scale)

    return SpectrumResult(
        n=n,
        fs_hz=fs_hz,
        band_hz=band_hz,
        k_edge=k_edge,
        signal_bin=peak,
        signal_freq_hz=peak * fs_hz / n,
        signal_power=signal_power,
        noise_power=noise_power,
        sndr_db=sndr_db,
        signal_dbfs=float(10 * np.log10(signal_power / full_scale)),
        noise_dbfs=noise_dbfs,
        harmonics=tuple(harmonics),
        largest_harmonic=largest,
        freqs_hz=np.arange(power.size) * fs_hz / n,
        spectrum_dbfs=spectrum_dbfs,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.sndr", description="SNDR of a bitstream or word file over the band 0 to HZ.")
    parser.add_argument("file", help="bitstream or word file (formats in this module's docstring)")
    parser.add_argument("--band", type=float, required=True, metavar="HZ", help="upper edge of the band in Hz")
    args = parser.parse_args(argv)
    try:
        record, fs_hz, _ = read_record(args.file)
    except SpectrumError as error:
        print(f"model.sndr: {error}", file=sys.stderr)
        return 1
    try:
        result = analyse(record, fs_hz, args.band)
    except SpectrumError as error:
        print(f"model.sndr: {args.file}: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(result)))
    return 0


def report(result, prefix=""):
    """The result as 'name = number' lines, each name after the prefix."""
    lines = [f"{prefix}samples = {result.n}",
             f"{prefix}fs_hz = {result.fs_hz:.10g}",
             f"{prefix}band_hz = {result.band_hz:.10g}",
             f"{prefix}k_edge = {result.k_edge}",
             f"{prefix}sndr_db = {result.sndr_db:.3f}",
             f"{prefix}signal_dbfs = {result.signal_dbfs:.3f}",
             f"{prefix}noise_dbfs = {result.noise_dbfs:.3f}",
             f"{prefix}signal_bin = {result.signal_bin}",
             f"{prefix}signal_freq_hz = {result.signal_freq_hz:.3f}"]
    if result.largest_harmonic is None:
        lines.append(f"{prefix}largest_harmonic: none of orders 2 to 9 lies in the band")
    else:
        lines += [f"{prefix}largest_harmonic_order = {result.largest_harmonic.order}",
                  f"{prefix}largest_harmonic_freq_hz = {result.largest_harmonic.frequency_hz:.3f}",
                  f"{prefix}largest_harmonic_dbc = {result.largest_harmonic.level_dbc:.3f}"]
    return lines


if __name__ == "__main__":
    sys.exit(main())

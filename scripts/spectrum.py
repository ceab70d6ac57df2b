#!/usr/bin/python3
# ---------------------------------------------------------------------------
# spectrum.py  SNDR and spectrum of a bitstream or of filter words
# ---------------------------------------------------------------------------
import decimal
import math
import os
import re
import sys

import numpy as np

USAGE = """usage: /usr/bin/python3 scripts/spectrum.py [OPTION ...] FILE
  --fs HZ             sample rate, 256000
  --band LOW HIGH     band in Hz, 4 500 (the bins whose frequency lies in it)
  --tone              also print the signal bin, its frequency and its level
  --spectrum OUT      write rows "frequency_hz level_dbfs" to OUT, one bin a row
  --points COUNT      with --spectrum, at most COUNT rows on log-spaced groups of bins from bin 1, each
                      row the largest bin of its group
  --words             FILE holds decimation filter words, one signed integer a line
  --full-scale VALUE  with --words, the word at +full scale (required)
FILE holds one bit a line, either 1 and 0 or +1 and -1, with 1 read as +1 in both, or with --words one
word a line. Its length must be a power of two, and --fs must then give the word rate. The tone must fall on a bin (a whole number of cycles in FILE), because the side lobes of
the Hann window would carry a tone between bins into the noise. Relative file names are taken in
$SIGNOFF_DIR when it is set."""

SAMPLE_RATE  = 256000.0
BAND         = (4.0, 500.0)
LOBE         = 2
EDGE_SLACK   = 1e-9
TIE_FRACTION = 1e-6
FLOOR_DBFS   = -300.0
LARGEST      = 1.7976931348623157e308


class Failure(Exception):
    pass


# ---------------------------------------------------------------------------
# Numbers and files as the bench measurements read them
# ---------------------------------------------------------------------------

NUMBER  = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?")
INTEGER = re.compile(r"([-+]?)(0[xX][0-9a-fA-F]+|0[oO][0-7]+|0[bB][01]+|0[0-7]*|[1-9][0-9]*)")


def number(text, what):
    if not NUMBER.fullmatch(text):
        raise Failure(f'{what} is not a number: "{text}"')
    value = float(text)
    if abs(value) > LARGEST:
        raise Failure(f'{what} is out of range: "{text}"')
    return value


# Messages quote values as Tcl prints a double, so that they read as the
# measurement scripts' own.
def shown(value):
    if isinstance(value, int):
        return str(value)
    if math.isnan(value):
        return "NaN"
    if math.isinf(value):
        return "Inf" if value > 0 else "-Inf"
    digits = decimal.Decimal(repr(float(value)))
    exponent = digits.adjusted()
    if -5 < exponent < 17:
        fixed = format(digits, "f")
        return fixed if "." in fixed else fixed + ".0"
    sign, figures, _ = digits.as_tuple()
    mantissa = "".join(str(figure) for figure in figures).rstrip("0") or "0"
    if len(mantissa) > 1:
        mantissa = mantissa[0] + "." + mantissa[1:]
    return f"{'-' if sign else ''}{mantissa}e{'+' if exponent >= 0 else '-'}{abs(exponent)}"


# A whole number in any of Tcl's integer forms, or None
def whole_number(text):
    found = INTEGER.fullmatch(text.strip(" \t\n\r\v\f"))
    if not found:
        return None
    sign, body = found.groups()
    if body[:2] in ("0x", "0X"):
        value = int(body[2:], 16)
    elif body[:2] in ("0o", "0O"):
        value = int(body[2:], 8)
    elif body[:2] in ("0b", "0B"):
        value = int(body[2:], 2)
    elif body.startswith("0"):
        value = int(body, 8)
    else:
        value = int(body)
    return -value if sign == "-" else value


def resolve(path):
    folder = os.environ.get("SIGNOFF_DIR", "")
    return os.path.join(folder, path) if folder else path


def read_text(path):
    if not os.path.isfile(path):
        raise Failure(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8", errors="replace") as channel:
            return channel.read()
    except OSError as error:
        raise Failure(f'{path}: couldn\'t open "{path}": {error.strerror.lower()}')


# Line numbers and whitespace-separated fields of the lines that are not blank
def read_lines(path):
    lines = []
    for line_number, line in enumerate(read_text(path).split("\n"), 1):
        fields = line.split()
        if fields:
            lines.append((line_number, fields))
    if not lines:
        raise Failure(f"{path}: empty file")
    return lines


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def is_power_of_two(count):
    return count >= 2 and count & (count - 1) == 0


# Bits as +1.0 and -1.0. A file that holds both 0 and -1 has no single
# coding, so it is refused rather than guessed.
def read_bits(path):
    lines = read_text(path).split("\n")
    if lines[-1] == "":
        lines.pop()
    if not lines:
        raise Failure(f"{path}: empty file")

    bits = []
    zero_line = minus_line = None
    for line_number, line in enumerate(lines, 1):
        code = line.strip()
        if code in ("1", "+1"):
            bits.append(1.0)
        elif code == "-1":
            bits.append(-1.0)
            minus_line = minus_line or line_number
        elif code == "0":
            bits.append(-1.0)
            zero_line = zero_line or line_number
        else:
            raise Failure(f'{path} line {line_number}: "{line}" is not 1, 0, +1 or -1')
    if zero_line and minus_line:
        raise Failure(f"{path}: 0 on line {zero_line} and -1 on line {minus_line}, two codings in one file")
    if not is_power_of_two(len(bits)):
        raise Failure(f"{path}: {len(bits)} samples, not a power of two")
    return np.array(bits)


# Words as fractions of full scale
def read_words(path, full_scale):
    if full_scale <= 0:
        raise Failure(f"full scale {shown(full_scale)} is not positive")
    words = []
    for line_number, fields in read_lines(path):
        if len(fields) != 1 or not re.fullmatch(r"[-+]?[0-9]+", fields[0]):
            raise Failure(f'{path} line {line_number}: "{" ".join(fields)}" is not one whole number')
        words.append(number(fields[0], f"{path} line {line_number}") / full_scale)
    if not is_power_of_two(len(words)):
        raise Failure(f"{path}: {len(words)} samples, not a power of two")
    return np.array(words)


# ---------------------------------------------------------------------------
# Transform
# ---------------------------------------------------------------------------

def transform(samples):
    samples = np.asarray(samples, dtype=complex)
    if not is_power_of_two(len(samples)):
        raise Failure(f"fft: {len(samples)} points, a power of two expected")
    return np.fft.fft(samples)


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

# One-sided power of bins 0 to N/2 in full-scale units, so that a sine of
# amplitude 1 on a bin reads 1 (0 dBFS) in that bin. Also returns the
# window's noise bandwidth in bins, which turns a sum of bins into a power.
def levels(samples):
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if not is_power_of_two(count):
        raise Failure(f"{count} samples, not a power of two")

    # The periodic Hann window leaves a tone that falls on a bin in exactly
    # three bins, and DC in bins 0 and 1 only.
    weights = 0.5 - 0.5 * np.cos(2.0 * np.pi / count * np.arange(count))
    window_sum = weights.sum()
    spectrum = transform(weights * samples)[: count // 2 + 1]

    power = 4.0 / window_sum ** 2 * (spectrum.real ** 2 + spectrum.imag ** 2)
    power[0] /= 4.0
    power[-1] /= 4.0
    noise_bandwidth = count * (weights ** 2).sum() / window_sum ** 2
    return power, noise_bandwidth


def decibels(level):
    if level <= 0:
        return FLOOR_DBFS
    return max(FLOOR_DBFS, 10.0 * math.log10(level))


# First and last bin whose frequency lies in LOW to HIGH, edges included
def band_bins(count, sample_rate, low, high):
    if sample_rate <= 0:
        raise Failure(f"sample rate {shown(sample_rate)} Hz is not positive")
    if low < 0 or high <= low or high > sample_rate / 2.0:
        raise Failure(f"band {shown(low)} to {shown(high)} Hz does not lie within 0 to {shown(sample_rate / 2.0)} Hz")
    spacing = float(sample_rate) / count
    first = int(math.ceil(low / spacing - EDGE_SLACK))
    last = int(math.floor(high / spacing + EDGE_SLACK))
    return first, last


# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------

def sndr(samples, rate=SAMPLE_RATE, low=BAND[0], high=BAND[1]):
    first, last = band_bins(len(samples), rate, low, high)
    power, noise_bandwidth = levels(samples)
    return band_sndr(power, noise_bandwidth, len(samples), rate, first, last)


# Signal is the largest bin in the band and LOBE bins either side, and
# noise and distortion are all other bins of the band. The Hann main lobe
# reaches 2 bins either side, so a tone that misses its bin still counts
# whole as signal. The five signal bins also hold their share of the noise,
# which with a flat floor makes the SNDR read up to 0.2 dB high.
def band_sndr(power, noise_bandwidth, count, sample_rate, first, last):
    spacing = float(sample_rate) / count
    if last - first < 2 * LOBE + 1:
        raise Failure(f"band holds bins {first} to {last} at {spacing:.6g} Hz spacing, "
                      "too few for a tone and its noise")

    band = np.asarray(power[first : last + 1], dtype=float)
    peak = first + int(np.argmax(band))
    peak_level = power[peak]
    if not peak_level > 0:
        raise Failure("no signal in the band")

    # A second tone at the same level, within rounding, leaves the signal
    # undecided. Bins inside the lobe belong to the same tone.
    bins = np.arange(first, last + 1)
    outside = np.abs(bins - peak) > LOBE
    rivals = bins[outside & (band >= peak_level * (1.0 - TIE_FRACTION))]
    if len(rivals):
        raise Failure(f"bins {peak} and {rivals[0]} share the largest level, no single tone")
    if peak - LOBE < first or peak + LOBE > last:
        raise Failure(f"tone at bin {peak} ({peak * spacing:.6g} Hz) is within {LOBE} bins of the band edge")

    signal = band[~outside].sum()
    noise = band[outside].sum()
    if noise <= 0:
        raise Failure("no noise or distortion in the band, SNDR undecided")
    return {
        "sndr_db":     10.0 * math.log10(signal / noise),
        "signal_bin":  peak,
        "signal_hz":   peak * spacing,
        "signal_dbfs": 10.0 * math.log10(signal / noise_bandwidth),
    }


# ---------------------------------------------------------------------------
# Spectrum file
# ---------------------------------------------------------------------------

# Rows of frequency and level, every bin, or the largest bin of each of at
# most POINTS log-spaced groups for a plot
def spectrum_rows(power, sample_rate, points=None):
    top = len(power) - 1
    spacing = float(sample_rate) / (2 * top)
    if points is None:
        return [(index * spacing, decibels(level)) for index, level in enumerate(power)]

    count = whole_number(points)
    if count is None or count < 1:
        raise Failure(f'points "{points}" is not a positive whole number')
    rows = []
    first = 1
    for group in range(1, count + 1):
        last = min(top, int(math.floor(math.pow(top, float(group) / count) + 1e-9)))
        if group == count:
            last = top
        if last < first:
            continue
        peak = first + int(np.argmax(power[first : last + 1]))
        rows.append((peak * spacing, decibels(power[peak])))
        first = last + 1
    return rows


def write_rows(path, rows):
    try:
        with open(path, "w") as channel:
            for frequency, level in rows:
                channel.write(f"{frequency:.10g} {level:.3f}\n")
    except OSError as error:
        raise Failure(f'{path}: couldn\'t open "{path}": {error.strerror.lower()}')


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# An option's value, or an empty text where the arguments ran out
def take(arguments):
    return arguments.pop(0) if arguments else ""


def main(arguments):
    arguments = list(arguments)
    rate = SAMPLE_RATE
    low, high = BAND
    tone = False
    output = ""
    points = None
    path = ""
    words = False
    full_scale = None
    while arguments:
        argument = arguments.pop(0)
        if argument == "--fs":
            rate = number(take(arguments), "--fs")
        elif argument == "--band":
            low_text, high_text = take(arguments), take(arguments)
            low = number(low_text, "--band LOW")
            high = number(high_text, "--band HIGH")
        elif argument == "--tone":
            tone = True
        elif argument == "--spectrum":
            output = take(arguments)
            if output == "":
                raise Failure(f"--spectrum needs a file\n{USAGE}")
        elif argument == "--points":
            points = take(arguments) or None
        elif argument == "--words":
            words = True
        elif argument == "--full-scale":
            full_scale = number(take(arguments), "--full-scale")
        elif argument.startswith("-") or path:
            raise Failure(f'unknown or extra argument "{argument}"\n{USAGE}')
        else:
            path = argument
    if path == "":
        raise Failure(f"no bitstream file\n{USAGE}")
    if points is not None and output == "":
        raise Failure(f"--points without --spectrum\n{USAGE}")
    if words and full_scale is None:
        raise Failure(f"--words without --full-scale\n{USAGE}")
    if not words and full_scale is not None:
        raise Failure(f"--full-scale without --words\n{USAGE}")

    samples = read_words(resolve(path), full_scale) if words else read_bits(resolve(path))
    first, last = band_bins(len(samples), rate, low, high)
    power, noise_bandwidth = levels(samples)

    # The spectrum is written before the SNDR is judged, so that a failed
    # measurement can still be plotted and looked at.
    if output:
        write_rows(resolve(output), spectrum_rows(power, rate, points))
    result = band_sndr(power, noise_bandwidth, len(samples), rate, first, last)

    lines = [f"sndr_db = {result['sndr_db']:.6g}"]
    if tone:
        lines += [f"signal_bin = {result['signal_bin']:d}",
                  f"signal_hz = {result['signal_hz']:.6g}",
                  f"signal_dbfs = {result['signal_dbfs']:.6g}"]
    print("\n".join(lines))


def run(name, entry):
    try:
        entry(sys.argv[1:])
    except Failure as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run("spectrum.py", main)

#!/usr/bin/python3
# ---------------------------------------------------------------------------
# response.py  passband ripple and stopband of an impulse response
# ---------------------------------------------------------------------------
import math

import numpy as np

from spectrum import Failure, number, read_lines, resolve, run, shown, take, transform

USAGE = """usage: /usr/bin/python3 scripts/response.py [OPTION ...] --full-scale VALUE FILE
  --full-scale VALUE  sum of the response at a DC gain of 1 (the word at +full scale)
  --fs HZ             rate of the response, 256000
  --pass HZ           passband top, 500
  --stop HZ           stopband bottom, 1500 (the stopband ends at half the rate)
FILE holds the impulse response at the rate --fs, one value a line. Prints dc_gain (the response's sum
over the full scale), ripple_db (largest magnitude of the gain in dB from 0 to the passband top) and
stop_db (smallest attenuation in dB from the stopband bottom to half the rate), both relative to the
gain at DC. Relative file names are taken in $SIGNOFF_DIR when it is set."""

SAMPLE_RATE  = 256000.0
PASS_HZ      = 500.0
STOP_HZ      = 1500.0
OVERSAMPLING = 16
TINY         = 1e-300


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_response(path):
    values = []
    for line_number, fields in read_lines(path):
        if len(fields) != 1:
            raise Failure(f"{path} line {line_number}: one value expected, {len(fields)} found")
        values.append(number(fields[0], f"{path} line {line_number}"))
    if len(values) < 2:
        raise Failure(f"{path}: {len(values)} values, at least 2 needed")
    return np.array(values)


# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------

# Magnitude at each frequency by direct sums, for the band edges and for
# points off the transform's grid
def gain_at(values, frequencies, rate):
    values = np.asarray(values, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    angles = np.outer(-2.0 * np.pi * frequencies / rate, np.arange(len(values)))
    return np.hypot(np.cos(angles) @ values, np.sin(angles) @ values)


# Gain over the padded transform's grid from 0 to half the rate, as
# frequencies and magnitudes. The response is padded to at least
# OVERSAMPLING times its length, so the grid is fine against the width of
# its lobes.
def grid_gain(values, rate):
    count = 2
    while count < OVERSAMPLING * len(values):
        count *= 2
    padded = np.zeros(count)
    padded[: len(values)] = values
    spectrum = transform(padded)[: count // 2 + 1]
    frequencies = np.arange(count // 2 + 1) * (float(rate) / count)
    return frequencies, np.hypot(spectrum.real, spectrum.imag)


# The band edges are added by direct sums, because they fall between grid
# points in general.
def figures(values, full_scale, rate, pass_hz, stop_hz):
    if full_scale <= 0:
        raise Failure(f"full scale {shown(full_scale)} is not positive")
    if rate <= 0 or pass_hz <= 0 or stop_hz <= pass_hz or stop_hz >= rate / 2.0:
        raise Failure(f"bands 0 to {shown(pass_hz)} Hz and {shown(stop_hz)} to {shown(rate / 2.0)} Hz "
                      f"do not fit a rate of {shown(rate)} Hz")

    values = np.asarray(values, dtype=float)
    total = math.fsum(values)
    if total <= 0:
        raise Failure(f"response sums to {shown(total)}, a positive DC gain expected")

    frequencies, magnitudes = grid_gain(values, rate)
    gains = magnitudes / total
    passband = np.abs(20.0 * np.log10(np.maximum(gains[frequencies <= pass_hz], TINY)))
    stopband = gains[frequencies >= stop_hz]
    edges = gain_at(values, [pass_hz, stop_hz], rate) / total

    ripple = max(passband.max(), abs(20.0 * math.log10(max(edges[0], TINY))))
    peak = max(stopband.max() if len(stopband) else 0.0, edges[1])
    return {
        "dc_gain":   total / full_scale,
        "ripple_db": float(ripple),
        "stop_db":   -20.0 * math.log10(max(peak, TINY)),
    }


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments):
    arguments = list(arguments)
    rate = SAMPLE_RATE
    pass_hz = PASS_HZ
    stop_hz = STOP_HZ
    full_scale = None
    path = ""
    while arguments:
        argument = arguments.pop(0)
        if argument == "--fs":
            rate = number(take(arguments), "--fs")
        elif argument == "--pass":
            pass_hz = number(take(arguments), "--pass")
        elif argument == "--stop":
            stop_hz = number(take(arguments), "--stop")
        elif argument == "--full-scale":
            full_scale = number(take(arguments), "--full-scale")
        elif argument.startswith("-") or path:
            raise Failure(f'unknown or extra argument "{argument}"\n{USAGE}')
        else:
            path = argument
    if path == "":
        raise Failure(f"no response file\n{USAGE}")
    if full_scale is None:
        raise Failure(f"no --full-scale\n{USAGE}")

    result = figures(read_response(resolve(path)), full_scale, rate, pass_hz, stop_hz)
    print(f"dc_gain = {result['dc_gain']:.6f}")
    print(f"ripple_db = {result['ripple_db']:.6f}")
    print(f"stop_db = {result['stop_db']:.3f}")


if __name__ == "__main__":
    run("response.py", main)

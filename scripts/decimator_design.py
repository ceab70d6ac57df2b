#!/usr/bin/python3
# ---------------------------------------------------------------------------
# decimator_design.py  coefficients and response of the decimation filter
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

# ---------------------------------------------------------------------------
# Structure and limits
# ---------------------------------------------------------------------------
INPUT_RATE_HZ      = 256000.0
CIC_ORDER          = 5
CIC_RATIO          = 32
FIR_TAPS           = 21
FIR_STOP_HZ        = 2400.0
FIR_STOP_WEIGHT    = 300.0
HALFBAND_TAPS      = 23
HALFBAND_BETA      = 8.5
COEFFICIENT_SHIFT  = 17
PASS_HZ            = 500.0
STOP_HZ            = 1500.0
RIPPLE_LIMIT_DB    = 0.1
STOP_LIMIT_DB      = 80.0
RIPPLE_MARGIN_DB   = 0.05
STOP_MARGIN_DB     = 6.0

FIR_RATE_HZ      = INPUT_RATE_HZ / CIC_RATIO
HALFBAND_RATE_HZ = FIR_RATE_HZ / 2
OUTPUT_RATE_HZ   = HALFBAND_RATE_HZ / 2

# word widths of the RTL, checked against the bounds below
SAMPLE_WIDTH      = 22
SAMPLE_SCALE      = 2 ** 20
ACCUMULATOR_WIDTH = 40
WORD_WIDTH        = 22
WORD_SCALE        = 2 ** 20

HEADER = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                      "rtl", "decimator_coefficients.svh")


# ---------------------------------------------------------------------------
# Responses
# ---------------------------------------------------------------------------
def cic_response(frequency):
    angle = np.pi * frequency / INPUT_RATE_HZ
    sine = np.sin(angle)
    ratio = np.ones_like(angle)
    nonzero = np.abs(sine) > 1e-12
    ratio[nonzero] = np.sin(CIC_RATIO * angle[nonzero]) / (CIC_RATIO * sine[nonzero])
    return ratio ** CIC_ORDER


# Zero-phase response of a symmetric filter, so that its sign is kept.
def symmetric_response(taps, frequency, rate):
    offsets = np.arange(len(taps)) - (len(taps) - 1) / 2.0
    return np.cos(2.0 * np.pi * np.outer(frequency, offsets) / rate) @ taps / np.sum(taps)


# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
def halfband_design():
    offsets = np.arange(HALFBAND_TAPS) - (HALFBAND_TAPS - 1) / 2.0
    taps = 0.5 * np.sinc(offsets / 2.0) * np.kaiser(HALFBAND_TAPS, HALFBAND_BETA)
    return taps / np.sum(taps)


# Weighted least squares on a cosine basis. The passband target is the
# inverse of the CIC and half-band responses, so the FIR corrects the droop.
def fir_design(halfband):
    pass_grid = np.linspace(0.0, PASS_HZ, 200)
    stop_grid = np.linspace(FIR_STOP_HZ, FIR_RATE_HZ / 2, 400)
    grid = np.concatenate([pass_grid, stop_grid])
    target = np.concatenate([1.0 / (cic_response(pass_grid) * symmetric_response(halfband, pass_grid, HALFBAND_RATE_HZ)),
                             np.zeros_like(stop_grid)])
    weight = np.concatenate([np.ones_like(pass_grid), np.full_like(stop_grid, FIR_STOP_WEIGHT)])

    half = (FIR_TAPS - 1) // 2
    basis = np.cos(2.0 * np.pi * np.outer(grid, np.arange(half + 1)) / FIR_RATE_HZ)
    amplitudes = np.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)[0]
    return np.concatenate([amplitudes[:0:-1] / 2.0, [amplitudes[0]], amplitudes[1:] / 2.0])


# Integers that sum to exactly 2^COEFFICIENT_SHIFT, so the DC gain is exact.
# The rounding residue goes to the centre tap, which keeps the symmetry.
def quantize(taps):
    integers = np.round(taps / np.sum(taps) * 2 ** COEFFICIENT_SHIFT).astype(np.int64)
    integers[len(integers) // 2] += 2 ** COEFFICIENT_SHIFT - np.sum(integers)
    return integers


def signed_width(largest):
    width = 1
    while not (-(2 ** (width - 1)) <= -largest and largest <= 2 ** (width - 1) - 1):
        width += 1
    return width


# Impulse response of the cascade at the input rate, for the overflow bound.
def cascade_impulse(fir, halfband, stages):
    response = np.ones(1)
    for _ in range(CIC_ORDER):
        response = np.convolve(response, np.ones(CIC_RATIO) / CIC_RATIO)
    if stages >= 2:
        stretched = np.zeros(CIC_RATIO * (len(fir) - 1) + 1)
        stretched[::CIC_RATIO] = fir / np.sum(fir)
        response = np.convolve(response, stretched)
    if stages >= 3:
        stretched = np.zeros(2 * CIC_RATIO * (len(halfband) - 1) + 1)
        stretched[::2 * CIC_RATIO] = halfband / np.sum(halfband)
        response = np.convolve(response, stretched)
    return response


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------
def packed(name, count_name, width_name, integers, width):
    fields = [f"{width}'h{int(value) & (2 ** width - 1):0{(width + 3) // 4}x}" for value in integers[::-1]]
    lines = [f"localparam logic [{count_name}*{width_name}-1:0] {name} = {{"]
    for start in range(0, len(fields), 6):
        tail = "," if start + 6 < len(fields) else ""
        lines.append("    " + ", ".join(fields[start:start + 6]) + tail)
    lines.append("};")
    return lines


def write_header(fir, halfband, fir_width, halfband_width):
    rows = [
        "// ---------------------------------------------------------------------------",
        "// decimator_coefficients.svh  FIR and half-band coefficients of the decimator",
        "// ---------------------------------------------------------------------------",
        "// Generated by scripts/decimator_design.py (make decimator-coefficients).",
        "// Do not edit, rerun the script.",
        "",
        f"localparam int CIC_ORDER                  = {CIC_ORDER};",
        f"localparam int CIC_RATIO                  = {CIC_RATIO};",
        f"localparam int COEFFICIENT_SHIFT          = {COEFFICIENT_SHIFT};",
        f"localparam int FIR_TAPS                   = {FIR_TAPS};",
        f"localparam int FIR_COEFFICIENT_WIDTH      = {fir_width};",
        f"localparam int HALFBAND_TAPS              = {HALFBAND_TAPS};",
        f"localparam int HALFBAND_COEFFICIENT_WIDTH = {halfband_width};",
        "",
        "// tap 0 in the lowest bits",
    ]
    rows += packed("FIR_COEFFICIENTS", "FIR_TAPS", "FIR_COEFFICIENT_WIDTH", fir, fir_width)
    rows.append("")
    rows += packed("HALFBAND_COEFFICIENTS", "HALFBAND_TAPS", "HALFBAND_COEFFICIENT_WIDTH", halfband, halfband_width)
    with open(HEADER, "w") as handle:
        handle.write("\n".join(rows) + "\n")


# ---------------------------------------------------------------------------
# Proof
# ---------------------------------------------------------------------------
def main():
    halfband = quantize(halfband_design())
    fir = quantize(fir_design(halfband_design()))
    failures = []

    # half-band zeros, and a centre tap in the branch of the odd samples
    centre = HALFBAND_TAPS // 2
    if HALFBAND_TAPS % 4 != 3:
        failures.append(f"{HALFBAND_TAPS} half-band taps, 4k + 3 expected for the two polyphase branches")
    for index in range(HALFBAND_TAPS):
        if index != centre and (index - centre) % 2 == 0 and halfband[index] != 0:
            failures.append(f"half-band tap {index} is {halfband[index]}, zero expected")

    # response on a fine grid
    pass_grid = np.linspace(0.0, PASS_HZ, 5001)
    stop_grid = np.linspace(STOP_HZ, INPUT_RATE_HZ / 2, 1265001)

    def gain_db(frequency):
        gain = (cic_response(frequency)
                * symmetric_response(fir, frequency, FIR_RATE_HZ)
                * symmetric_response(halfband, frequency, HALFBAND_RATE_HZ))
        return 20.0 * np.log10(np.maximum(np.abs(gain), 1e-300))

    pass_db = gain_db(pass_grid)
    stop_db = np.concatenate([gain_db(part) for part in np.array_split(stop_grid, 64)])
    ripple = float(np.max(np.abs(pass_db)))
    attenuation = float(-np.max(stop_db))
    worst_hz = float(stop_grid[np.argmax(stop_db)])
    if ripple > RIPPLE_LIMIT_DB - RIPPLE_MARGIN_DB:
        failures.append(f"passband ripple {ripple:.4f} dB against {RIPPLE_LIMIT_DB} dB less {RIPPLE_MARGIN_DB} dB margin")
    if attenuation < STOP_LIMIT_DB + STOP_MARGIN_DB:
        failures.append(f"stopband attenuation {attenuation:.2f} dB against {STOP_LIMIT_DB} dB plus {STOP_MARGIN_DB} dB margin")

    # Word widths. A full-scale bitstream of any pattern must fit, so the
    # bound is the sum of absolute values of each stage's impulse response.
    fir_bound = float(np.sum(np.abs(cascade_impulse(fir, halfband, 2))))
    word_bound = float(np.sum(np.abs(cascade_impulse(fir, halfband, 3))))
    if fir_bound * SAMPLE_SCALE + 1 > 2 ** (SAMPLE_WIDTH - 1) - 1:
        failures.append(f"FIR output bound {fir_bound:.4f} of full scale overflows {SAMPLE_WIDTH} bits")
    if word_bound * WORD_SCALE + 1 > 2 ** (WORD_WIDTH - 1) - 1:
        failures.append(f"word bound {word_bound:.4f} of full scale overflows {WORD_WIDTH} bits")

    # Each sum is bounded by its largest input times its coefficient magnitudes.
    for name, taps, input_bound in (("FIR", fir, 1.0), ("half-band", halfband, fir_bound)):
        sum_bound = input_bound * SAMPLE_SCALE * float(np.sum(np.abs(taps)))
        if sum_bound + 2 ** COEFFICIENT_SHIFT > 2 ** (ACCUMULATOR_WIDTH - 1) - 1:
            failures.append(f"{name} sum bound {sum_bound:.4g} overflows {ACCUMULATOR_WIDTH} accumulator bits")

    fir_width = signed_width(int(np.max(np.abs(fir))))
    halfband_width = signed_width(int(np.max(np.abs(halfband))))

    # Rounding of the words, against the band noise of an 84 dB SNDR at -6 dBFS
    rounding_dbfs = 10.0 * np.log10((1.0 / WORD_SCALE) ** 2 / 12.0 / 0.5 * (PASS_HZ / (OUTPUT_RATE_HZ / 2)))
    noise_dbfs = -6.0 - 84.0
    rounding_cost = 10.0 * np.log10(1.0 + 10.0 ** ((rounding_dbfs - noise_dbfs) / 10.0))

    group_delay = CIC_ORDER * (CIC_RATIO - 1) / 2.0 + (FIR_TAPS - 1) / 2.0 * CIC_RATIO + (HALFBAND_TAPS - 1) / 2.0 * 2 * CIC_RATIO

    print(f"ripple_db = {ripple:.6f}")
    print(f"stop_db = {attenuation:.3f}")
    print(f"stop_worst_hz = {worst_hz:.1f}")
    print(f"fir_coefficient_width = {fir_width}")
    print(f"halfband_coefficient_width = {halfband_width}")
    print(f"fir_output_bound_fs = {fir_bound:.5f}")
    print(f"word_bound_fs = {word_bound:.5f}")
    print(f"word_rounding_dbfs = {rounding_dbfs:.2f}")
    print(f"word_rounding_cost_db = {rounding_cost:.4f}")
    print(f"group_delay_cycles = {group_delay:.1f}")

    if failures:
        for failure in failures:
            print(f"decimator_design.py: {failure}", file=sys.stderr)
        return 1
    write_header(fir, halfband, fir_width, halfband_width)
    return 0


if __name__ == "__main__":
    sys.exit(main())

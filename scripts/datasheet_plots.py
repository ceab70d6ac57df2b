#!/usr/bin/python3
# ---------------------------------------------------------------------------
# datasheet_plots.py  datasheet curves from the bench runs
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import tempfile

import numpy as np

from response import gain_at, grid_gain, read_response
from spectrum import Failure, number, read_lines, run

USAGE = "usage: /usr/bin/python3 scripts/datasheet_plots.py RUNS DOC"

WORD_FULL_SCALE = 1048576
RESPONSE_RATE   = 256000.0
PERIOD_S        = 3.90625e-6
PASS_HZ         = 500.0
STOP_HZ         = 1500.0
RIPPLE_LIMIT_DB = 0.1
STOP_LIMIT_DB   = 80.0

SIZE_INCHES = (6.4, 4.0)
DPI         = 100
COLOURS     = ("#1f5fa8", "#c0392b", "#2a8a3e", "#d9822b")
LIMIT       = "#888888"


# ---------------------------------------------------------------------------
# Run files
# ---------------------------------------------------------------------------

# A file of one bench's run at tt, in the folder that `make plot` gives it
def run_file(runs, bench, name, folder=None):
    path = os.path.join(runs, folder or bench, "spec", bench, "tt", name)
    if not os.path.isfile(path):
        raise Failure(f"no {path}; run make plot")
    return path


def read_rows(path, columns):
    rows = []
    for line_number, fields in read_lines(path):
        if len(fields) != columns:
            raise Failure(f"{path} line {line_number}: {columns} columns expected, {len(fields)} found")
        rows.append([number(field, f"{path} line {line_number}") for field in fields])
    if len(rows) < 2:
        raise Failure(f"{path}: {len(rows)} points, at least 2 needed")
    return np.array(rows)


# The loop gain comes from measure.tcl's Middlebrook combination, the one
# the stability bench's phase margins are taken from.
def loop_gain(voltage_path, current_path):
    # tclsh reading stdin goes on after an error, so the script exits itself.
    script = """if {[catch {
    source $env(MEASURE_SCRIPT)
    foreach row [measure::combine $env(VOLTAGE_PATH) $env(CURRENT_PATH)] {
        lassign $row frequency real imaginary
        puts "$frequency [expr {hypot($real, $imaginary)}]"
    }
} message]} {
    puts stderr $message
    exit 1
}
exit 0
"""
    environment = dict(os.environ, MEASURE_SCRIPT=os.path.join(os.path.dirname(os.path.abspath(__file__)), "measure.tcl"),
                       VOLTAGE_PATH=voltage_path, CURRENT_PATH=current_path)
    try:
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, env=environment)
    except OSError as error:
        raise Failure(f"tclsh: {error}")
    if result.returncode != 0:
        raise Failure(f"loop gain of {voltage_path}: {result.stderr.strip()}")
    rows = np.array([[number(field, f"loop gain of {voltage_path}") for field in line.split()]
                     for line in result.stdout.splitlines()])
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != 2 or np.any(rows[:, 1] <= 0):
        raise Failure(f"loop gain of {voltage_path}: no sweep")
    return rows[:, 0], 20.0 * np.log10(rows[:, 1])


def trim_rows(path):
    rows = []
    for line_number, fields in read_lines(path):
        if len(fields) != 2 or not set(fields[0]) <= {"0", "1"}:
            raise Failure(f'{path} line {line_number}: "{" ".join(fields)}" is not a binary code and an offset')
        rows.append((int(fields[0], 2), number(fields[1], f"{path} line {line_number}")))
    return np.array(sorted(rows))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figure(title, xlabel, ylabel):
    import matplotlib.pyplot as plt
    canvas, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.set_title(title, fontsize=11)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="#dddddd", linewidth=0.8)
    axes.set_axisbelow(True)
    return canvas, axes


def save(canvas, path):
    canvas.tight_layout()
    canvas.savefig(path, dpi=DPI, metadata={"Software": None})
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise Failure(f"matplotlib wrote no {path}")


def spectrum_plot(runs):
    rows = read_rows(run_file(runs, "sndr", "record.spectrum"), 2)
    canvas, axes = figure("Output spectrum, -6 dBFS at 89.8 Hz, model at tt (estimate)",
                          "Frequency (Hz)", "Level (dBFS)")
    axes.semilogx(rows[:, 0], rows[:, 1], color=COLOURS[0], linewidth=1.0)
    axes.set_xlim(1, 128000)
    axes.set_ylim(-160, 0)
    return "spectrum.png", canvas


def sndr_level_plot(runs):
    rows = read_rows(run_file(runs, "sweep", "sweep.txt", "sweep.tt"), 3)
    canvas, axes = figure("SNDR in 4 to 500 Hz against input level, model at tt (estimate)",
                          "Input level (dBFS)", "SNDR (dB)")

    # The curves lie within a tenth of a dB, so the bitstream's is drawn wide
    # beneath the words' to leave both visible.
    axes.plot(rows[:, 0], rows[:, 1], color=COLOURS[0], linewidth=4, alpha=0.45, label="bitstream")
    axes.plot(rows[:, 0], rows[:, 2], color=COLOURS[1], marker="o", markersize=2.5, linestyle="--",
              linewidth=1.2, label="filter words")
    axes.set_xlim(-80, 0)
    axes.set_ylim(0, 90)
    axes.legend(loc="lower right")
    return "sndr_level.png", canvas


def trim_plot(runs):
    rows = trim_rows(run_file(runs, "calibration", "trim.txt"))
    canvas, axes = figure("Input-referred offset against trim code, tt", "Trim code", "Offset (mV)")
    axes.plot(rows[:, 0], rows[:, 1], color=COLOURS[0], marker="o", markersize=3)
    axes.set_xlim(0, 31)
    return "trim_transfer.png", canvas


# The step's phase 2 starts at 7.5 periods.
def settling_plot(runs):
    path = run_file(runs, "settling", "settle.txt")
    rows = read_rows(path, 2)
    start = 7.5 * PERIOD_S
    kept = rows[(rows[:, 0] >= start - 50e-9) & (rows[:, 0] <= start + 1.5e-6)]
    if len(kept) < 2:
        raise Failure(f"{path} holds no phase-2 step")
    canvas, axes = figure("First integrator output, 0.3 V phase-2 step, tt",
                          "Time from phase 2 (us)", "Differential output (V)")
    axes.plot((kept[:, 0] - start) * 1e6, kept[:, 1], color=COLOURS[0], linewidth=1.2)
    axes.set_xlim(-0.05, 1.5)
    return "settling.png", canvas


def loop_gain_plot(runs):
    canvas, axes = figure("OTA1 differential loop gain, tt", "Frequency (Hz)", "Loop gain (dB)")
    for copy, label, colour in (("a", "hold (phase 1)", COLOURS[0]), ("b", "integrate (phase 2)", COLOURS[1])):
        frequencies, gains = loop_gain(run_file(runs, "stability", f"dm_tv_{copy}.txt"),
                                       run_file(runs, "stability", f"dm_ti_{copy}.txt"))
        axes.semilogx(frequencies, gains, color=colour, linewidth=1.2, label=label)
    axes.set_xlim(frequencies[0], frequencies[-1])
    axes.legend(loc="upper right")
    return "loop_gain.png", canvas


# Gain from the filter's input in full-scale units to its word over full
# scale. The inset has the passband on a linear axis, framed at a little
# more than the ripple limit.
def filter_response_plot(runs):
    path = run_file(runs, "sndr", "response.txt")
    values = read_response(path)
    if math.fsum(values) <= 0:
        raise Failure(f"{path}: no positive DC gain")
    rate = RESPONSE_RATE
    frequencies, magnitudes = grid_gain(values, rate)
    gains = 20.0 * np.log10(np.maximum(magnitudes / WORD_FULL_SCALE, 1e-15))
    passband = np.linspace(0.0, PASS_HZ, 251)
    passband_gains = 20.0 * np.log10(gain_at(values, passband, rate) / WORD_FULL_SCALE)

    canvas, axes = figure("Decimation filter gain, RTL impulse response at tt",
                          "Frequency (Hz)", "Gain (dB)")
    axes.semilogx(frequencies[1:], gains[1:], color=COLOURS[0], linewidth=1.0)
    axes.plot([STOP_HZ, rate / 2.0], [-STOP_LIMIT_DB] * 2, color=LIMIT, linestyle="--", linewidth=1.0)
    axes.set_xlim(10, rate / 2.0)
    axes.set_ylim(-140, 10)

    inset = axes.inset_axes([0.1, 0.1, 0.38, 0.42])
    inset.plot(passband, passband_gains, color=COLOURS[0], linewidth=1.2)
    for limit in (-RIPPLE_LIMIT_DB, RIPPLE_LIMIT_DB):
        inset.axhline(limit, color=LIMIT, linestyle="--", linewidth=1.0)
    inset.set_xlim(0, PASS_HZ)
    inset.set_ylim(-1.5 * RIPPLE_LIMIT_DB, 1.5 * RIPPLE_LIMIT_DB)
    inset.set_title("0 to 500 Hz", fontsize=8)
    inset.tick_params(labelsize=7)
    inset.grid(True, color="#dddddd", linewidth=0.6)
    inset.set_facecolor("white")
    return "filter_response.png", canvas


PLOTS = (spectrum_plot, sndr_level_plot, filter_response_plot, trim_plot, settling_plot, loop_gain_plot)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2 or not all(arguments):
        raise Failure(USAGE)
    runs, doc = arguments
    if not os.path.isdir(doc):
        raise Failure(f"{doc}: no such folder")

    # Matplotlib keeps its font cache under HOME, which may be empty or
    # read-only, so the cache goes to a folder of its own for this run.
    with tempfile.TemporaryDirectory(prefix="matplotlib-") as cache:
        os.environ.setdefault("MPLCONFIGDIR", cache)
        try:
            import matplotlib
        except ImportError:
            raise Failure("no matplotlib for /usr/bin/python3; install python3-matplotlib")
        matplotlib.use("Agg")

        # Every figure is drawn before the first PNG is replaced.
        drawn = [plot(runs) for plot in PLOTS]
        for name, canvas in drawn:
            save(canvas, os.path.join(doc, name))


if __name__ == "__main__":
    run("datasheet_plots.py", main)

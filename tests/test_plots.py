#!/usr/bin/python3
# ---------------------------------------------------------------------------
# test_plots.py  tests of the datasheet curve script
# ---------------------------------------------------------------------------
import os
import shutil
import struct
import subprocess
import sys

from script_runs import CASES, SCRIPTS, ScriptCase, main

RUNS = os.path.join(CASES, "plot_runs")
PNGS = ("spectrum.png", "sndr_level.png", "filter_response.png", "trim_transfer.png", "settling.png",
        "loop_gain.png")


def png_size(path):
    with open(path, "rb") as channel:
        head = channel.read(24)
    if head[:8] != b"\x89PNG\r\n\x1a\n" or head[12:16] != b"IHDR":
        return None
    return struct.unpack(">II", head[16:24])


class Plots(ScriptCase):
    script = "datasheet_plots.py"

    def setUp(self):
        self.doc = self.path(self.id().split(".")[-1])
        os.makedirs(self.doc)

    def copy_runs(self):
        runs = os.path.join(self.doc, "runs")
        shutil.copytree(RUNS, runs)
        return runs

    def test_plots_1_1(self):
        """tiny runs give every PNG at 640 by 400"""
        status, output, errors = self.front_end([RUNS, self.doc])
        self.assertEqual((status, output, errors), (0, "", ""))
        for name in PNGS:
            with self.subTest(png=name):
                self.assertEqual(png_size(os.path.join(self.doc, name)), (640, 400))

    # CI runs with an empty HOME, which must leave no matplotlib folder in
    # the working folder.
    def test_plots_1_2(self):
        """empty HOME writes nothing outside DOC"""
        environment = {key: value for key, value in os.environ.items() if key != "MPLCONFIGDIR"}
        environment["HOME"] = ""
        done = subprocess.run([sys.executable, os.path.join(SCRIPTS, self.script), RUNS, "doc"],
                              cwd=self.doc, env=environment, capture_output=True, text=True)
        os.makedirs(os.path.join(self.doc, "doc"), exist_ok=True)
        self.assertEqual((done.returncode, done.stderr), (1, "datasheet_plots.py: doc: no such folder\n"))
        done = subprocess.run([sys.executable, os.path.join(SCRIPTS, self.script), RUNS, "doc"],
                              cwd=self.doc, env=environment, capture_output=True, text=True)
        self.assertEqual((done.returncode, done.stderr), (0, ""))
        self.assertEqual(sorted(os.listdir(self.doc)), ["doc"])
        self.assertEqual(sorted(os.listdir(os.path.join(self.doc, "doc"))), sorted(PNGS))

    def test_plots_2_1(self):
        """missing run file fails before any PNG is written"""
        runs = self.copy_runs()
        os.remove(os.path.join(runs, "stability", "spec", "stability", "tt", "dm_ti_b.txt"))
        self.assertFails([runs, self.doc], "", "dm_ti_b.txt; run make plot")
        self.assertEqual([name for name in os.listdir(self.doc) if name.endswith(".png")], [])

    def test_plots_2_2(self):
        """sweep without the words column fails"""
        runs = self.copy_runs()
        path = os.path.join(runs, "sweep.tt", "spec", "sweep", "tt", "sweep.txt")
        with open(path) as channel:
            rows = [line.split()[:2] for line in channel]
        with open(path, "w") as channel:
            channel.write("".join(" ".join(row) + "\n" for row in rows))
        self.assertFails([runs, self.doc], "", "line 1: 3 columns expected, 2 found")

    def test_plots_2_3(self):
        """garbled or empty response fails"""
        runs = self.copy_runs()
        path = os.path.join(runs, "sndr", "spec", "sndr", "tt", "response.txt")
        for text, reason in (("4096.0\n4096.0 1\n", "line 2: one value expected"), ("", "empty file"),
                             ("-4096.0\n-4096.0\n", "no positive DC gain")):
            with self.subTest(reason=reason):
                with open(path, "w") as channel:
                    channel.write(text)
                self.assertFails([runs, self.doc], "", reason)
        self.assertEqual([name for name in os.listdir(self.doc) if name.endswith(".png")], [])

    def test_plots_2_3a(self):
        """garbled loop sweep fails through measure.tcl"""
        runs = self.copy_runs()
        with open(os.path.join(runs, "stability", "spec", "stability", "tt", "dm_tv_a.txt"), "w") as channel:
            channel.write("1e3 x 0\n1e4 0.5 0\n")
        self.assertFails([runs, self.doc], "", "loop gain of")

    def test_plots_2_3b(self):
        """loop sweeps of different lengths fail through measure.tcl"""
        runs = self.copy_runs()
        with open(os.path.join(runs, "stability", "spec", "stability", "tt", "dm_ti_a.txt"), "w") as channel:
            channel.write("1e3 1 0\n1e4 0.5 0\n")
        self.assertFails([runs, self.doc], "", "different sweeps")

    def test_plots_2_4(self):
        """wrong arguments fail"""
        self.assertFails([RUNS], "", "usage:")
        self.assertFails([RUNS, self.doc, "extra"], "", "usage:")


if __name__ == "__main__":
    main(sys.modules[__name__])

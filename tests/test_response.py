#!/usr/bin/python3
# ---------------------------------------------------------------------------
# test_response.py  tests of the impulse-response measurement
# ---------------------------------------------------------------------------
import math
import sys

from script_runs import ScriptCase, figures, main
import response
import spectrum

RATE = 256000.0


# A moving average of LENGTH taps of value SCALE / LENGTH has the gain
# |sin(pi f LENGTH / fs) / (LENGTH sin(pi f / fs))|.
def average_gain(length, frequency):
    angle = math.pi * frequency / RATE
    return abs(math.sin(length * angle) / (length * math.sin(angle)))


# Three taps -a, 1 + 2a, -a rise as 1 + 2a (1 - cos(2 pi f / fs)).
def sharpen_gain(a, frequency):
    return 1.0 + 2.0 * a * (1.0 - math.cos(2.0 * math.pi * frequency / RATE))


class ResponseCase(ScriptCase):
    script = "response.py"

    @classmethod
    def write_values(cls, name, values):
        return cls.write_text(name, "".join(f"{value}\n" for value in values))

    def assertRaisesText(self, pattern, call, *arguments):
        with self.assertRaises(spectrum.Failure) as caught:
            call(*arguments)
        self.assertRegex(str(caught.exception), pattern)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

class Figures(ResponseCase):

    # A 256-tap average droops 3.92 dB at 500 Hz, and from 1500 Hz up its
    # largest gain is at 1500 Hz, past the first side lobe's peak at 1430 Hz.
    def test_figures_1_1(self):
        """moving average gives its closed-form ripple and stopband"""
        path = self.write_values("average.txt", [4.0] * 256)
        result = figures(self.front_end(["--full-scale", "1024", path])[1])
        self.assertNear(result["dc_gain"], 1.0, 1e-9)
        self.assertNear(result["ripple_db"], -20.0 * math.log10(average_gain(256, 500.0)), 1e-6)
        self.assertNear(result["stop_db"], -20.0 * math.log10(average_gain(256, 1500.0)), 1e-3)

    def test_figures_1_2(self):
        """rising passband reads as positive ripple and gain in the stopband as negative attenuation"""
        a = 1000.0
        result = response.figures([-a, 1.0 + 2.0 * a, -a], 1.0, RATE, 500.0, 1500.0)
        self.assertNear(result["ripple_db"], 20.0 * math.log10(sharpen_gain(a, 500.0)), 1e-6)
        self.assertNear(result["stop_db"], -20.0 * math.log10(sharpen_gain(a, RATE / 2.0)), 1e-6)

    def test_figures_1_3(self):
        """droop and rise of unequal size give the larger, in both orders"""
        droop = response.figures([1.0] * 256, 256.0, RATE, 500.0, 1500.0)
        rise = response.figures([-1000.0, 2001.0, -1000.0], 1.0, RATE, 500.0, 1500.0)
        small_rise = response.figures([-10.0, 21.0, -10.0], 1.0, RATE, 500.0, 1500.0)
        self.assertNear(droop["ripple_db"], 3.922, 0.001)
        self.assertNear(rise["ripple_db"], 1.218, 0.001)
        self.assertNear(small_rise["ripple_db"], 20.0 * math.log10(sharpen_gain(10.0, 500.0)), 1e-9)

    def test_figures_1_4(self):
        """a factor of 2 shows in the DC gain and not in the shape"""
        result = response.figures([8.0] * 256, 1024.0, RATE, 500.0, 1500.0)
        self.assertNear(result["dc_gain"], 2.0, 1e-9)
        self.assertNear(result["ripple_db"], -20.0 * math.log10(average_gain(256, 500.0)), 1e-6)

    # 530 and 1530 Hz fall between the grid's 62.5 Hz points, and the
    # average's droop and stopband gain are both largest at those edges.
    def test_figures_1_5(self):
        """band edges between grid points are taken by direct sums"""
        result = response.figures([4.0] * 256, 1024.0, RATE, 530.0, 1530.0)
        self.assertNear(result["ripple_db"], -20.0 * math.log10(average_gain(256, 530.0)), 1e-6)
        self.assertNear(result["stop_db"], -20.0 * math.log10(average_gain(256, 1530.0)), 1e-6)

    # The average sharpened by a = 3600 rises 0.226 dB near 322 Hz and droops
    # 0.160 dB at 500 Hz. Its reference is a direct sum every 0.5 Hz.
    def test_figures_1_6(self):
        """a rise inside the passband larger than the droop at its edge"""
        a = 3600.0
        values = [0.0] * 258
        for start, tap in enumerate((-a, 1.0 + 2.0 * a, -a)):
            for index in range(256):
                values[start + index] += tap
        total = sum(values)
        worst = 0.0
        for step in range(1001):
            turn = -2.0 * math.pi * 0.5 * step / RATE
            real = sum(value * math.cos(turn * index) for index, value in enumerate(values))
            imaginary = sum(value * math.sin(turn * index) for index, value in enumerate(values))
            worst = max(worst, abs(20.0 * math.log10(math.hypot(real, imaginary) / total)))
        result = response.figures(values, total, RATE, 500.0, 1500.0)
        self.assertNear(worst, 0.226, 0.001)
        self.assertNear(result["ripple_db"], worst, 0.001)

    def test_figures_2_1(self):
        """a swapped sign fails"""
        self.assertRaisesText("positive DC gain expected", response.figures, [-4.0] * 256, 1024.0, RATE, 500.0, 1500.0)

    def test_figures_2_2(self):
        """bands that do not fit the rate fail"""
        self.assertRaisesText("do not fit", response.figures, [1.0] * 16, 16.0, 2000.0, 500.0, 1500.0)


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

class Command(ResponseCase):

    def test_command_1_1(self):
        """figures print in order"""
        path = self.write_values("short.txt", [1.0] * 32)
        status, output, _ = self.front_end(["--full-scale", "32", path])
        self.assertEqual(status, 0)
        self.assertEqual(list(figures(output)), ["dc_gain", "ripple_db", "stop_db"])

    def test_command_2_1(self):
        """missing file fails"""
        self.assertFails(["--full-scale", "1", self.path("absent.txt")], "", "no such file")

    def test_command_2_2(self):
        """garbled line fails"""
        path = self.write_text("garbled.txt", "1.0\n2.0 3.0\n1.0\n")
        self.assertFails(["--full-scale", "1", path], "", "line 2")

    def test_command_2_3(self):
        """text in place of a number fails"""
        path = self.write_text("text.txt", "1.0\nnan\n1.0\n")
        self.assertFails(["--full-scale", "1", path], "", "not a number")

    def test_command_2_4(self):
        """empty file fails"""
        path = self.write_text("empty.txt", "")
        self.assertFails(["--full-scale", "1", path], "", "empty file")

    def test_command_2_5(self):
        """missing full scale or file fails"""
        path = self.write_values("plain.txt", [1.0] * 32)
        cases = [
            ([path], "no --full-scale"),
            (["--full-scale", "1"], "no response file"),
            (["--full-scale", "1", "--window", path], "unknown or extra argument"),
        ]
        for arguments, reason in cases:
            with self.subTest(arguments=arguments):
                self.assertFails(arguments, "", reason)


if __name__ == "__main__":
    main(sys.modules[__name__])

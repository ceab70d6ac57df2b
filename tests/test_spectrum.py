#!/usr/bin/python3
# ---------------------------------------------------------------------------
# test_spectrum.py  tests of the bitstream SNDR measurement
# ---------------------------------------------------------------------------
import cmath
import math
import os
import subprocess
import sys

import numpy as np

from script_runs import SCRIPTS, ScriptCase, figures, main
import spectrum

# A 1024-point record at 4 kHz has the bin spacing of the full 65,536-point
# record at 256 kHz (3.90625 Hz), so its band holds the same bins 2 to 128.
SHORT_COUNT = 1024
SHORT_RATE  = 4000.0

# 512 words at 2 kS/s have the bins of the bitstream's record.
WORD_COUNT = 512
WORD_RATE  = 2000.0
WORD_SCALE = 1048576


# ---------------------------------------------------------------------------
# Signals
# ---------------------------------------------------------------------------

def decibels(ratio):
    return 10.0 * math.log10(ratio)


# Sum of sines, each a bin (may be fractional) and an amplitude, plus DC
def tones(count, components, offset=0.0):
    index = np.arange(count)
    samples = np.full(count, offset)
    for bin_number, amplitude in components:
        samples = samples + amplitude * np.sin(2.0 * np.pi * bin_number * index / count)
    return samples


# +1 for the first HIGH samples of every PERIOD, -1 for the rest
def pulse_bits(count, period, high):
    return [1 if index % period < high else -1 for index in range(count)]


# Amplitude of harmonic M of that pulse wave, from its exact DFT
def pulse_harmonic(period, high, harmonic):
    return 4.0 / period * abs(math.sin(math.pi * harmonic * high / period)) / math.sin(math.pi * harmonic / period)


# A coherent tone puts 1, 1/4 and 1/4 of its squared amplitude into its bin
# and the two beside it. Harmonics 1 to 4 of a 32-sample period fall on bins
# 32, 64, 96 and 128 of a 1024-point record, and bin 129 lies above 500 Hz.
def pulse_expected(period, high):
    first, second, third, fourth = (pulse_harmonic(period, high, harmonic) ** 2 for harmonic in (1, 2, 3, 4))
    noise = 1.5 * second + 1.5 * third + 1.25 * fourth
    return decibels(1.5 * first / noise), decibels(first)


# Tcl's round, half away from zero
def rounded(value):
    return int(math.copysign(math.floor(abs(value) + 0.5), value))


class SpectrumCase(ScriptCase):
    script = "spectrum.py"

    @classmethod
    def write_bits(cls, name, bits, one="1", zero="-1"):
        return cls.write_text(name, "".join(f"{one if bit > 0 else zero}\n" for bit in bits))

    @classmethod
    def write_words(cls, name, components):
        return cls.write_text(name, "".join(f"{rounded(sample * WORD_SCALE)}\n"
                                             for sample in tones(WORD_COUNT, components)))

    def assertRaisesText(self, pattern, call, *arguments):
        with self.assertRaises(spectrum.Failure) as caught:
            call(*arguments)
        self.assertRegex(str(caught.exception), pattern)


# ---------------------------------------------------------------------------
# Transform
# ---------------------------------------------------------------------------

class Transform(SpectrumCase):

    def test_fft_1_1(self):
        """impulse gives a flat transform"""
        impulse = np.zeros(8)
        impulse[0] = 1.0
        result = spectrum.transform(impulse)
        self.assertEqual(list(result.real), [1.0] * 8)
        self.assertEqual(list(result.imag), [0.0] * 8)

    def test_fft_1_2(self):
        """sine on bin 3 of 16 gives -j N/2 at bin 3 and +j N/2 at bin 13"""
        result = spectrum.transform(tones(16, [(3, 1.0)]))
        for index, value in enumerate(result):
            expected = -8.0 if index == 3 else 8.0 if index == 13 else 0.0
            self.assertNear(value.real, 0.0, 1e-12)
            self.assertNear(value.imag, expected, 1e-12)

    def test_fft_1_3(self):
        """complex 32-point sequence matches a direct DFT"""
        count = 32
        samples = [complex(math.sin(0.37 * index * index) + 0.1 * index, math.cos(1.3 * index) - 0.05 * index)
                   for index in range(count)]
        fast = spectrum.transform(samples)
        worst = 0.0
        for index in range(count):
            direct = sum(sample * cmath.exp(-2j * math.pi * index * position / count)
                         for position, sample in enumerate(samples))
            worst = max(worst, abs(direct.real - fast[index].real), abs(direct.imag - fast[index].imag))
        self.assertNear(worst, 0.0, 1e-9)

    def test_fft_2_1(self):
        """length that is not a power of two fails"""
        self.assertRaisesText("power of two", spectrum.transform, np.zeros(12))


# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------

class Levels(SpectrumCase):

    def test_level_1_1(self):
        """full-scale sine reads 0 dBFS in its bin and -6.02 dBFS beside it"""
        power, bandwidth = spectrum.levels(tones(SHORT_COUNT, [(32, 1.0)]))
        self.assertNear(decibels(power[32]), 0.0, 1e-9)
        self.assertNear(decibels(power[31]), -6.0206, 1e-4)
        self.assertNear(decibels(power[33]), -6.0206, 1e-4)
        self.assertNear(bandwidth, 1.5, 1e-12)

    def test_level_1_2(self):
        """sine of half amplitude reads -6.02 dBFS"""
        result = spectrum.sndr(tones(SHORT_COUNT, [(32, 0.5), (100, 1e-3)]), SHORT_RATE)
        self.assertTrue(str(result["signal_dbfs"]).startswith("-6.020"), result["signal_dbfs"])

    def test_level_1_3(self):
        """DC stays in bins 0 and 1"""
        power, _ = spectrum.levels(tones(SHORT_COUNT, [], 0.5))
        self.assertNear(power[0], 0.25, 1e-12)
        self.assertNear(power[1], 0.25, 1e-12)
        self.assertNear(power[2], 0.0, 1e-20)

    def test_level_1_4(self):
        """tone 0.3 bin off its bin keeps its level within 0.005 dB"""
        result = spectrum.sndr(tones(SHORT_COUNT, [(32.3, 0.5)]), SHORT_RATE)
        self.assertEqual(result["signal_bin"], 32)
        self.assertNear(result["signal_dbfs"], -6.0206, 0.005)


# ---------------------------------------------------------------------------
# Band
# ---------------------------------------------------------------------------

class Band(SpectrumCase):

    def test_band_1_1(self):
        """4 to 500 Hz holds bins 2 to 128 at full length and at the short length"""
        self.assertEqual(spectrum.band_bins(65536, 256000, 4, 500), (2, 128))
        self.assertEqual(spectrum.band_bins(SHORT_COUNT, SHORT_RATE, 4, 500), (2, 128))

    def test_band_1_2(self):
        """edges on a bin are included"""
        self.assertEqual(spectrum.band_bins(65536, 256000, 7.8125, 496.09375), (2, 127))

    def test_band_2_1(self):
        """band above half the sample rate fails"""
        self.assertRaisesText("does not lie within", spectrum.band_bins, 1024, 4000, 4, 2001)

    def test_band_2_2(self):
        """reversed band fails"""
        self.assertRaisesText("does not lie within", spectrum.band_bins, 1024, 4000, 500, 4)

    def test_band_2_3(self):
        """zero sample rate fails"""
        self.assertRaisesText("not positive", spectrum.band_bins, 1024, 0, 4, 500)


# ---------------------------------------------------------------------------
# SNDR
# ---------------------------------------------------------------------------

class Sndr(SpectrumCase):

    # Signal 0.5 on bin 32. In the band: 2e-3 on bins 2, 100 and 128, which
    # give 1.25, 1.5 and 1.25 times their square because bins 1 and 129 lie
    # outside. Outside: DC 0.1 (bins 0 and 1) and 0.05 on bin 131.
    def test_sndr_1_1(self):
        """known tones in and out of the band"""
        samples = tones(SHORT_COUNT, [(32, 0.5), (2, 2e-3), (100, 2e-3), (128, 2e-3), (131, 0.05)], 0.1)
        result = spectrum.sndr(samples, SHORT_RATE)
        self.assertEqual(result["signal_bin"], 32)
        self.assertNear(result["sndr_db"], decibels(1.5 * 0.25 / (4.0 * 4e-6)), 0.01)
        self.assertNear(result["signal_hz"], 125.0, 1e-9)

    def test_sndr_1_2(self):
        """larger tone first"""
        result = spectrum.sndr(tones(SHORT_COUNT, [(20, 0.5), (80, 0.05)]), SHORT_RATE)
        self.assertEqual(result["signal_bin"], 20)
        self.assertNear(result["sndr_db"], 20.0, 0.001)

    def test_sndr_1_3(self):
        """larger tone second"""
        result = spectrum.sndr(tones(SHORT_COUNT, [(20, 0.05), (80, 0.5)]), SHORT_RATE)
        self.assertEqual(result["signal_bin"], 80)
        self.assertNear(result["sndr_db"], 20.0, 0.001)

    def test_sndr_1_4(self):
        """larger tone above the band is ignored"""
        result = spectrum.sndr(tones(SHORT_COUNT, [(40, 0.1), (60, 0.01), (300, 0.8)]), SHORT_RATE)
        self.assertEqual(result["signal_bin"], 40)
        self.assertNear(result["sndr_db"], 20.0, 0.001)

    def test_sndr_1_5(self):
        """default rate and band at full length"""
        result = spectrum.sndr(tones(65536, [(64, 0.5), (96, 5e-4)]))
        self.assertEqual(result["signal_bin"], 64)
        self.assertNear(result["sndr_db"], 60.0, 0.001)

    def test_sndr_1_6(self):
        """tone half-way between two bins is one tone at its level"""
        result = spectrum.sndr(tones(SHORT_COUNT, [(32.5, 0.5)]), SHORT_RATE)
        self.assertNear(result["signal_dbfs"], -6.0206, 0.005)

    def test_sndr_2_1(self):
        """tone within two bins of the band edge fails"""
        self.assertRaisesText("bin 127.*within 2 bins of the band edge",
                              spectrum.sndr, tones(SHORT_COUNT, [(127, 0.5), (40, 1e-3)]), SHORT_RATE)

    def test_sndr_2_2(self):
        """two tones at one level fail"""
        self.assertRaisesText("share the largest level",
                              spectrum.sndr, tones(SHORT_COUNT, [(40, 0.25), (80, 0.25)]), SHORT_RATE)

    def test_sndr_2_3(self):
        """silence fails"""
        self.assertRaisesText("no signal", spectrum.sndr, np.zeros(SHORT_COUNT), SHORT_RATE)

    def test_sndr_2_4(self):
        """band too narrow for a tone and its noise fails"""
        self.assertRaisesText("too few", spectrum.sndr, tones(SHORT_COUNT, [(32, 0.5)]), SHORT_RATE, 110, 130)

    def test_sndr_2_5(self):
        """a tone alone leaves the SNDR undecided"""
        power = np.zeros(SHORT_COUNT // 2 + 1)
        power[31:34] = (0.0625, 0.25, 0.0625)
        self.assertRaisesText("no noise or distortion", spectrum.band_sndr, power, 1.5, SHORT_COUNT, SHORT_RATE, 2, 128)


# ---------------------------------------------------------------------------
# Bitstream files
# ---------------------------------------------------------------------------

PATTERN = [1, -1, -1, 1, 1, 1, -1, 1]


class Bits(SpectrumCase):

    def test_read_1_1(self):
        """+1/-1 and 1/0 codings read alike"""
        signed = spectrum.read_bits(self.write_bits("bits_signed.txt", PATTERN, "+1", "-1"))
        binary = spectrum.read_bits(self.write_bits("bits_binary.txt", PATTERN, "1", "0"))
        self.assertEqual(list(signed), [float(bit) for bit in PATTERN])
        self.assertEqual(list(binary), [float(bit) for bit in PATTERN])

    def test_read_1_2(self):
        """1 without a sign and surrounding blanks are read"""
        bits = spectrum.read_bits(self.write_text("bits_loose.txt", " 1\n-1 \n1\r\n+1"))
        self.assertEqual(list(bits), [1.0, -1.0, 1.0, 1.0])

    def test_read_2_1(self):
        """missing file fails"""
        self.assertRaisesText("no such file", spectrum.read_bits, self.path("bits_absent.txt"))

    def test_read_2_2(self):
        """empty file fails"""
        self.assertRaisesText("empty file", spectrum.read_bits, self.write_text("bits_empty.txt", ""))

    def test_read_2_3(self):
        """garbled lines fail"""
        for line in ("2", "1.0", "x", "1 0", "-0", ""):
            with self.subTest(line=line):
                path = self.write_text("bits_garbled.txt", f"1\n-1\n{line}\n1\n")
                self.assertRaisesText(r"line 3: .*is not 1, 0, \+1 or -1$", spectrum.read_bits, path)

    def test_read_2_4(self):
        """two codings in one file fail"""
        self.assertRaisesText("0 on line 2 and -1 on line 4",
                              spectrum.read_bits, self.write_text("bits_mixed.txt", "1\n0\n1\n-1\n"))

    def test_read_2_5(self):
        """length that is not a power of two fails"""
        self.assertRaisesText("1000 samples, not a power of two",
                              spectrum.read_bits, self.write_bits("bits_odd.txt", [1] * 1000))

    def test_read_2_6(self):
        """single sample fails"""
        self.assertRaisesText("1 samples, not a power of two",
                              spectrum.read_bits, self.write_text("bits_single.txt", "1\n"))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# Pulse wave of 12 in 32 samples: fundamental at 125 Hz, harmonics 2 to 4 in
# the band, DC of -0.25.
PULSE_SNDR, PULSE_DBFS = pulse_expected(32, 12)


class Command(SpectrumCase):

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.short_bits = cls.write_bits("pulse_short.txt", pulse_bits(SHORT_COUNT, 32, 12))

    def test_command_1_1(self):
        """pulse wave at full length and the default rate"""
        self.write_bits("pulse_full.txt", pulse_bits(65536, 2048, 768))
        expected_sndr, expected_dbfs = pulse_expected(2048, 768)
        status, output, errors = self.front_end(["--tone", "pulse_full.txt"], self.work)
        result = figures(output)
        self.assertEqual((status, errors), (0, ""))
        self.assertEqual(list(result), ["sndr_db", "signal_bin", "signal_hz", "signal_dbfs"])
        self.assertNear(result["sndr_db"], expected_sndr, 0.001)
        self.assertEqual(result["signal_bin"], "32")
        self.assertNear(result["signal_hz"], 125, 0.001)
        self.assertNear(result["signal_dbfs"], expected_dbfs, 0.001)

    def test_command_1_2(self):
        """short record with its rate prints SNDR alone"""
        status, output, _ = self.front_end(["--fs", str(SHORT_RATE), self.short_bits])
        result = figures(output)
        self.assertEqual(status, 0)
        self.assertEqual(list(result), ["sndr_db"])
        self.assertNear(result["sndr_db"], PULSE_SNDR, 0.001)

    def test_command_1_3(self):
        """band option moves the upper edge"""
        _, output, _ = self.front_end(["--fs", str(SHORT_RATE), "--band", "4", "1000", self.short_bits])
        noise = sum(1.5 * pulse_harmonic(32, 12, harmonic) ** 2 for harmonic in (2, 3, 4, 5, 6, 7))
        noise += 1.25 * pulse_harmonic(32, 12, 8) ** 2
        expected = decibels(1.5 * pulse_harmonic(32, 12, 1) ** 2 / noise)
        self.assertNear(figures(output)["sndr_db"], expected, 0.001)

    def test_command_1_4(self):
        """whole spectrum, every bin"""
        output = self.path("spectrum_all.txt")
        status, _, _ = self.front_end(["--fs", str(SHORT_RATE), "--spectrum", output, self.short_bits])
        rows = [line.split() for line in self.read_text(output).strip().split("\n")]
        self.assertEqual(status, 0)
        self.assertEqual(len(rows), 513)
        self.assertEqual((rows[0][0], rows[-1][0], rows[32][0]), ("0", "2000", "125"))
        self.assertNear(rows[32][1], PULSE_DBFS, 0.001)

    def test_command_1_5(self):
        """decimated spectrum keeps the tones and rises in frequency"""
        self.front_end(["--fs", str(SHORT_RATE), "--spectrum", "spectrum_some.txt", "--points", "60",
                        "pulse_short.txt"], self.work)
        rows = [[float(field) for field in line.split()]
                for line in self.read_text(self.path("spectrum_some.txt")).strip().split("\n")]
        frequencies = [row[0] for row in rows]
        tone = [row for row in rows if row[0] == 125.0]
        self.assertTrue(30 < len(rows) <= 60, len(rows))
        self.assertTrue(all(later > earlier for earlier, later in zip([0.0] + frequencies, frequencies)))
        self.assertEqual((frequencies[0], frequencies[-1]), (3.90625, 1875.0))
        self.assertEqual(len(tone), 1)
        self.assertNear(tone[0][1], PULSE_DBFS, 0.001)

    def test_command_1_6(self):
        """1/0 file named in SIGNOFF_DIR"""
        self.write_bits("pulse_binary.txt", pulse_bits(SHORT_COUNT, 32, 12), "1", "0")
        status, output, _ = self.front_end(["--fs", str(SHORT_RATE), "pulse_binary.txt"], self.work)
        self.assertEqual(status, 0)
        self.assertNear(figures(output)["sndr_db"], PULSE_SNDR, 0.001)

    def test_command_1_7(self):
        """importing from another program runs no front end"""
        driver = self.write_text("driver.py", f"import sys\nsys.path.insert(0, {SCRIPTS!r})\nimport spectrum\n"
                                              "print(*spectrum.band_bins(1024, 4000, 4, 500))\n")
        done = subprocess.run([sys.executable, driver], capture_output=True, text=True)
        self.assertEqual((done.returncode, done.stdout, done.stderr), (0, "2 128\n", ""))

    def test_command_2_1(self):
        """missing file fails"""
        self.assertFails(["bits_absent.txt"], self.work, "no such file")

    def test_command_2_2(self):
        """garbled file fails"""
        self.write_text("bits_garbled.txt", "1\n-1\nx\n1\n")
        self.assertFails(["bits_garbled.txt"], self.work, "line 3")

    def test_command_2_3(self):
        """length that is not a power of two fails"""
        self.write_bits("bits_odd.txt", [1] * 1000)
        self.assertFails(["bits_odd.txt"], self.work, "not a power of two")

    def test_command_2_4(self):
        """empty file fails"""
        self.write_text("bits_empty.txt", "")
        self.assertFails(["bits_empty.txt"], self.work, "empty file")

    def test_command_2_5(self):
        """undecided SNDR prints nothing and still writes the spectrum"""
        self.write_bits("square_edge.txt", pulse_bits(SHORT_COUNT, 8, 4))
        output = self.path("spectrum_edge.txt")
        if os.path.exists(output):
            os.remove(output)
        self.assertFails(["--fs", str(SHORT_RATE), "--spectrum", output, "square_edge.txt"], self.work, "band edge")
        self.assertEqual(len(self.read_text(output).strip().split("\n")), 513)

    def test_command_2_6(self):
        """bad options fail"""
        cases = [
            ([], "", "no bitstream file"),
            (["--fs", "4k", "pulse_short.txt"], self.work, "not a number"),
            (["--window", "pulse_short.txt"], self.work, "unknown or extra argument"),
            (["pulse_short.txt", "pulse_short.txt"], self.work, "unknown or extra argument"),
            (["--points", "10", "pulse_short.txt"], self.work, "without --spectrum"),
            (["--spectrum", "out.txt", "--points", "0", "pulse_short.txt"], self.work, "not a positive whole number"),
            (["--band", "4", "pulse_short.txt"], self.work, "not a number"),
        ]
        for arguments, directory, reason in cases:
            with self.subTest(arguments=arguments):
                self.assertFails(arguments, directory, reason)


# ---------------------------------------------------------------------------
# Words
# ---------------------------------------------------------------------------

# A half-scale tone on bin 23 against two tones of 0.5e-3 / sqrt(2) at bins
# 60 and 90 gives 60 dB, with the words rounded at a full scale of 2^20.
NOISE_AMPLITUDE = 0.5e-3 / math.sqrt(2.0)


class Words(SpectrumCase):

    @classmethod
    def setUpClass(cls):
        super().setUpClass()
        cls.write_words("words_tone.txt", [(23, 0.5), (60, NOISE_AMPLITUDE), (90, NOISE_AMPLITUDE)])
        cls.write_words("words_loud.txt", [(23, 0.5), (60, 2.0 * NOISE_AMPLITUDE), (90, 2.0 * NOISE_AMPLITUDE)])

    def words(self, name, *options):
        return ["--words", "--full-scale", str(WORD_SCALE), "--fs", str(WORD_RATE), *options, name]

    def test_words_1_1(self):
        """half-scale tone against known noise gives 60 dB at -6.02 dBFS"""
        status, output, _ = self.front_end(self.words("words_tone.txt", "--tone"), self.work)
        result = figures(output)
        self.assertEqual(status, 0)
        self.assertNear(result["sndr_db"], 60.0, 0.05)
        self.assertNear(result["signal_dbfs"], decibels(0.25), 0.05)
        self.assertEqual(result["signal_bin"], "23")

    def test_words_1_2(self):
        """noise twice as large reads 6.02 dB lower"""
        _, output, _ = self.front_end(self.words("words_loud.txt"), self.work)
        self.assertNear(figures(output)["sndr_db"], 60.0 - decibels(4.0), 0.05)

    def test_words_1_3(self):
        """full scale given at half reads the tone 6.02 dB louder"""
        arguments = ["--words", "--full-scale", str(WORD_SCALE // 2), "--fs", str(WORD_RATE), "--tone",
                     "words_tone.txt"]
        _, output, _ = self.front_end(arguments, self.work)
        self.assertNear(figures(output)["signal_dbfs"], decibels(0.25) + decibels(4.0), 0.05)

    def test_words_2_1(self):
        """missing words file fails"""
        self.assertFails(self.words("words_absent.txt"), self.work, "no such file")

    def test_words_2_2(self):
        """garbled word fails"""
        lines = self.read_text(self.path("words_tone.txt")).split("\n")
        for name, garbled in (("words_fraction.txt", "12.5"), ("words_pair.txt", "12 13")):
            with self.subTest(word=garbled):
                self.write_text(name, "\n".join(lines[:2] + [garbled] + lines[3:]))
                self.assertFails(self.words(name), self.work, "line 3")

    def test_words_2_3(self):
        """short, empty or unscaled words fail"""
        lines = self.read_text(self.path("words_tone.txt")).split("\n")
        self.write_text("words_short.txt", "\n".join(lines[:500]))
        self.write_text("words_empty.txt", "")
        cases = [
            (self.words("words_short.txt"), "not a power of two"),
            (self.words("words_empty.txt"), "empty file"),
            (["--words", "--fs", str(WORD_RATE), "words_tone.txt"], "without --full-scale"),
            (["--full-scale", str(WORD_SCALE), "words_tone.txt"], "without --words"),
            (["--words", "--full-scale", "0", "--fs", str(WORD_RATE), "words_tone.txt"], "not positive"),
        ]
        for arguments, reason in cases:
            with self.subTest(arguments=arguments):
                self.assertFails(arguments, self.work, reason)


if __name__ == "__main__":
    main(sys.modules[__name__])

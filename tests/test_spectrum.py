# ---------------------------------------------------------------------------
# test_spectrum.py   tests of the bitstream SNDR measurement
# ---------------------------------------------------------------------------

import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "tools"))
import spectrum  # noqa: E402

FS = 12.8e6


def sine(amplitude, length, cycles):
    return amplitude * numpy.sin(2 * math.pi * cycles * numpy.arange(length) / length)


# Second-order DT loop with NTF (1 - z^-1)^2 and STF z^-1
def second_order_bits(amplitude, length, cycles):
    signal = sine(amplitude, length, cycles)
    x1 = x2 = 0.0
    output = numpy.empty(length)
    for n in range(length):
        v = 1.0 if x2 >= 0.0 else -1.0
        x1 += signal[n] - v
        x2 += x1 - v
        output[n] = v
    return output


def run_main(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = spectrum.main(arguments)
    return code, output.getvalue(), errors.getvalue()


# ---------------------------------------------------------------------------
# Known signals
# ---------------------------------------------------------------------------

class KnownSignals(unittest.TestCase):

    # 2^20 samples give 4092 band bins, so the noise reads within 0.1 dB.
    length = 2 ** 20
    cycles = 411

    def noisy_sine(self, amplitude, sigma, seed=3):
        generator = numpy.random.default_rng(seed)
        return sine(amplitude, self.length, self.cycles) \
            + sigma * generator.standard_normal(self.length)

    def test_sine_in_white_noise_reads_its_sndr(self):
        amplitude, sigma = 0.5, 1e-3
        resolution = FS / self.length
        low = max(math.ceil(20 / resolution), 5)
        high = math.floor(50e3 / resolution)
        noise_bins = high - low + 1 - 9
        expected = 10 * math.log10((amplitude ** 2 / 2)
                                   / (sigma ** 2 * 2 * noise_bins / self.length))
        result = spectrum.analyse(self.noisy_sine(amplitude, sigma), FS)
        self.assertAlmostEqual(result["sndr_db"], expected, delta=0.3)
        self.assertAlmostEqual(result["signal_hz"], self.cycles * resolution)

    # The noise bins start above the window's DC bins 0 to 4: at 61 Hz in 2^20
    # samples, at 1953 Hz in 2^15
    def test_noise_starts_above_the_dc_bins(self):
        long = spectrum.analyse(self.noisy_sine(0.5, 1e-3), FS)
        short = spectrum.analyse(sine(0.5, 2 ** 15, 13), FS)
        self.assertAlmostEqual(long["noise_from_hz"], 5 * FS / 2 ** 20)
        self.assertAlmostEqual(short["noise_from_hz"], 5 * FS / 2 ** 15)

    def test_full_scale_sine_reads_0_dbfs_and_half_reads_6_db_less(self):
        full = spectrum.analyse(sine(1.0, self.length, self.cycles), FS)
        half = spectrum.analyse(sine(0.5, self.length, self.cycles), FS)
        self.assertAlmostEqual(full["signal_dbfs"], 0.0, delta=0.01)
        self.assertAlmostEqual(full["signal_dbfs"] - half["signal_dbfs"], 6.02, delta=0.01)

    def test_signal_forced_off_the_tone_reads_far_lower(self):
        values = self.noisy_sine(0.5, 1e-3)
        right = spectrum.analyse(values, FS, signal_hz=self.cycles * FS / self.length)
        wrong = spectrum.analyse(values, FS, signal_hz=(self.cycles + 40) * FS / self.length)
        self.assertGreater(right["sndr_db"], 70)
        self.assertLess(wrong["sndr_db"], 0)

    def test_tone_outside_the_band_is_refused(self):
        with self.assertRaises(spectrum.SpectrumError):
            spectrum.analyse(sine(0.5, 4096, 101), FS, signal_hz=60e3)

    # An ideal second-order loop at OSR 128 and -6 dBFS reads about 85 dB with
    # 2^15 samples, under the 94 dB of the linear noise model, because the
    # one-bit quantizer's gain is not 1.
    def test_second_order_loop_at_minus_6_dbfs(self):
        bits = second_order_bits(10 ** (-6 / 20), 2 ** 15, 13)
        result = spectrum.analyse(bits, FS)
        self.assertAlmostEqual(result["signal_dbfs"], -6.0, delta=0.05)
        self.assertGreater(result["sndr_db"], 80)
        self.assertLess(result["sndr_db"], 92)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

class Files(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_bitstream_file_reads_like_the_values(self):
        bits = second_order_bits(0.5, 4096, 33)
        text = "# model bitstream\n" + "\n".join(
            "".join("1" if value > 0 else "0" for value in bits[start:start + 64]) + "  "
            for start in range(0, len(bits), 64))
        path = self.write("loop.bits", text)
        expected = spectrum.analyse(bits, FS)
        code, output, errors = run_main([path])
        self.assertEqual((code, errors), (0, ""))
        self.assertEqual(output, f"sndr_db = {expected['sndr_db']:.2f}\n"
                                 f"signal_dbfs = {expected['signal_dbfs']:.2f}\n")

    def test_missing_file_fails(self):
        code, output, errors = run_main([os.path.join(self.folder.name, "none.bits")])
        self.assertEqual((code, output), (1, ""))
        self.assertIn("cannot read", errors)

    def test_garbled_file_fails(self):
        path = self.write("garbled.bits", "0110" * 300 + "\n01201\n")
        code, output, errors = run_main([path])
        self.assertEqual((code, output), (1, ""))
        self.assertIn("line 2: expected '0' or '1', got '2'", errors)

    def test_short_file_fails(self):
        path = self.write("short.bits", "01" * 511)
        code, output, errors = run_main([path])
        self.assertEqual((code, output), (1, ""))
        self.assertIn("holds 1022 samples, at least 1024", errors)


if __name__ == "__main__":
    unittest.main()

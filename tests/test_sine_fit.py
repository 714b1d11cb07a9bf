# ---------------------------------------------------------------------------
# test_sine_fit.py   harmonic figures of tools/sine_fit.py on known records
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import sine_fit  # noqa: E402

FS = 12.8e6
TONE = 12.5e3
COUNT = 2048


def tones(levels, phases=(0.0, 0.4, 1.1)):
    time = np.arange(COUNT) / FS
    return sum(level * np.sin(2 * math.pi * (order + 1) * TONE * time + phases[order])
               for order, level in enumerate(levels))


def modulated(amplitude, distortion=0.0, periods=COUNT + 64):
    """A second-order loop with ideal integrators, its input bent by a cube term."""
    signal = amplitude * np.sin(2 * math.pi * TONE * np.arange(periods) / FS)
    signal = signal + distortion * signal ** 3
    first = second = 0.0
    out = []
    for value in signal:
        bit = 1.0 if second >= 0 else -1.0
        first += value - bit
        second += first - 2 * bit
        out.append(bit)
    return np.array(out[64:])


class Fit(unittest.TestCase):

    def test_known_harmonics(self):
        figures = sine_fit.figures(tones([0.7, 0.7e-3, 0.7e-4]), FS, TONE)
        self.assertAlmostEqual(figures["fundamental_dbfs"], 20 * math.log10(0.7), places=6)
        self.assertAlmostEqual(figures["hd2_dbc"], -60.0, places=6)
        self.assertAlmostEqual(figures["hd3_dbc"], -80.0, places=6)
        self.assertLess(figures["in_band_error_dbfs"], -200)

    def test_offset_is_not_distortion(self):
        figures = sine_fit.figures(tones([0.5, 0.0, 1e-3]) + 0.1, FS, TONE)
        self.assertAlmostEqual(figures["hd3_dbc"], 20 * math.log10(1e-3 / 0.5), places=6)

    def test_in_band_rms(self):
        # a residual tone of 1e-3 peak in the band is -60 dBFS, one above it is left out
        time = np.arange(COUNT) / FS
        weights = sine_fit.spectrum.window(COUNT)
        inside = 1e-3 * np.sin(2 * math.pi * 5 * FS / COUNT * time)
        outside = np.sin(2 * math.pi * 40 * FS / COUNT * time)
        rms = sine_fit.in_band_rms(inside + outside, weights, FS, 50e3)
        self.assertAlmostEqual(20 * math.log10(rms * math.sqrt(2)), -60.0, delta=0.01)

    def test_in_band_content_near_the_harmonics_is_partly_fitted(self):
        # two cycles put every in-band bin inside a harmonic's window lobe, so the
        # fit takes up part of a tone that it does not name
        time = np.arange(COUNT) / FS
        record = tones([0.5, 0, 0]) + 1e-3 * np.sin(2 * math.pi * 7 * FS / COUNT * time)
        error = sine_fit.figures(record, FS, TONE)["in_band_error_dbfs"]
        self.assertGreater(error, -70)
        self.assertLess(error, -60)

    def test_bitstream_floor_and_a_cube_term(self):
        clean = sine_fit.figures(modulated(0.7), FS, TONE)
        bent = sine_fit.figures(modulated(0.7, distortion=-0.02), FS, TONE)
        self.assertAlmostEqual(clean["fundamental_dbfs"], -3.1, delta=0.2)
        self.assertLess(clean["hd3_dbc"], -70)
        # -0.02 x^3 at 0.7 peak gives a third harmonic of 0.02 * 0.7^2 / 4 of the fundamental
        self.assertAlmostEqual(bent["hd3_dbc"], 20 * math.log10(0.02 * 0.49 / 4), delta=3)

    def test_refusals(self):
        with self.assertRaises(sine_fit.FitError):
            sine_fit.figures(np.ones(100), FS, TONE)
        with self.assertRaises(sine_fit.FitError):
            sine_fit.figures(np.ones(COUNT), FS, 3e6)
        with self.assertRaises(sine_fit.FitError):
            sine_fit.figures(np.ones(COUNT), FS, 1e3)


class Command(unittest.TestCase):

    def run_tool(self, *arguments):
        return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "sine_fit.py"),
                               *arguments], capture_output=True, text=True)

    def test_file(self):
        bits = "".join("1" if bit > 0 else "0" for bit in modulated(0.7, periods=COUNT + 128))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "sine.bits")
            with open(path, "w") as handle:
                handle.write("# a test record\n" + bits + "\n")
            result = self.run_tool(path, "--frequency", "12500", "--skip", "64")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertRegex(result.stdout, r"hd2_dbc = -\d+\.\d\d\nhd3_dbc = ")

    def test_bad_input(self):
        result = self.run_tool("/nonexistent/sine.bits", "--frequency", "12500")
        self.assertEqual(result.returncode, 1)
        self.assertIn("sine_fit:", result.stderr)
        result = self.run_tool("/nonexistent/sine.bits", "--frequency", "-5")
        self.assertEqual(result.returncode, 1)


if __name__ == "__main__":
    unittest.main()

# ---------------------------------------------------------------------------
# test_noise_sequence.py   tests of the seeded input noise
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
import noise_sequence  # noqa: E402

FS = 12.8e6
NOISE_SEED_TEST = 42


def one_sided_density(values, low_hz, high_hz):
    """Mean periodogram density in A^2/Hz over bins from low to high."""
    transform = numpy.fft.rfft(values)
    frequencies = numpy.fft.rfftfreq(len(values), 1 / FS)
    density = 2 * numpy.abs(transform) ** 2 / (len(values) * FS)
    chosen = (frequencies >= low_hz) & (frequencies <= high_hz)
    return float(numpy.mean(density[chosen])), frequencies[chosen]


def decibels(ratio):
    return 10 * math.log10(ratio)


def run_main(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        code = noise_sequence.main(arguments)
    return code, output.getvalue(), errors.getvalue()


# ---------------------------------------------------------------------------
# Shape
# ---------------------------------------------------------------------------

class Shape(unittest.TestCase):

    def test_flat_table_gives_d_times_root_half_fs(self):
        density = 1e-12
        table = noise_sequence.parse_table(f"1 {density}\n1e6 {density}\n")
        values = noise_sequence.make_sequence(table, 2 ** 16, NOISE_SEED_TEST)
        rms = math.sqrt(numpy.mean(values ** 2))
        self.assertAlmostEqual(rms / (density * math.sqrt(FS / 2)), 1.0, delta=0.03)

        low, _ = one_sided_density(values, 1e3, 100e3)
        high, _ = one_sided_density(values, 1e6, 6e6)
        self.assertLess(abs(decibels(low / density ** 2)), 1.0)
        self.assertLess(abs(decibels(high / density ** 2)), 1.0)

    # 1/f below 10 kHz: the density falls as f^-1/2 from the 1 Hz row to the
    # corner row, which is a straight line in log-log, and is flat above.
    def test_flicker_corner_holds_below_and_above(self):
        floor, corner = 0.3e-12, 10e3
        table = noise_sequence.parse_table(
            f"# .noise estimate\n1 {floor * math.sqrt(corner)}\n{corner:g} {floor}\n"
            f"6.4e6 {floor}\n")
        values = noise_sequence.make_sequence(table, 2 ** 20, NOISE_SEED_TEST)

        below, frequencies = one_sided_density(values, 200, 2000)
        wanted = float(numpy.mean(floor ** 2 * corner / frequencies))
        self.assertLess(abs(decibels(below / wanted)), 1.0)

        above, _ = one_sided_density(values, 20e3, 50e3)
        self.assertLess(abs(decibels(above / floor ** 2)), 1.0)
        self.assertGreater(decibels(below / above), 7.0)

    def test_density_is_flat_beyond_the_ends(self):
        table = noise_sequence.parse_table("100 4e-12\n1e4 1e-12\n")
        values = noise_sequence.density_at(table, [0.0, 10.0, 1e3, 1e5, 6.4e6])
        numpy.testing.assert_allclose(values, [4e-12, 4e-12, 2e-12, 1e-12, 1e-12], rtol=1e-12)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

class Files(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def write(self, name, text):
        with open(self.path(name), "w") as handle:
            handle.write(text)
        return self.path(name)

    def read(self, name):
        with open(self.path(name)) as handle:
            return handle.read()

    def test_same_seed_gives_the_same_file(self):
        table = self.write("flat.txt", "10 1e-12\n1e5 1e-12\n")
        for name, seed in (("first", "7"), ("again", "7"), ("other", "8")):
            code, output, errors = run_main([table, self.path(name), "--count", "4096",
                                             "--seed", seed])
            self.assertEqual((code, errors), (0, ""))
            self.assertIn("rms_a = ", output)
        self.assertEqual(self.read("first"), self.read("again"))
        self.assertNotEqual(self.read("first"), self.read("other"))
        self.assertEqual(len(self.read("first").split()), 4096)

    def test_bad_tables_fail(self):
        cases = {
            "one row": ("10 1e-12\n", "holds 1 rows"),
            "falling": ("100 1e-12\n10 1e-12\n", "frequencies must increase"),
            "negative": ("10 1e-12\n100 -1e-12\n", "density must be more than 0"),
            "zero hertz": ("0 1e-12\n100 1e-12\n", "frequency must be more than 0"),
            "word": ("10 1e-12\n100 1pA\n", "is not two numbers"),
            "three columns": ("10 1e-12 3\n100 1e-12\n", "got 3 fields"),
            "empty": ("# nothing\n", "holds 0 rows"),
        }
        for name, (text, message) in cases.items():
            with self.subTest(name):
                table = self.write("table.txt", text)
                code, output, errors = run_main([table, self.path("out"), "--count", "16",
                                                 "--seed", "1"])
                self.assertEqual((code, output), (1, ""))
                self.assertIn(message, errors)
                self.assertFalse(os.path.exists(self.path("out")))

    def test_missing_table_fails(self):
        code, output, errors = run_main([self.path("none.txt"), self.path("out"),
                                         "--count", "16", "--seed", "1"])
        self.assertEqual((code, output), (1, ""))
        self.assertIn("cannot read", errors)


if __name__ == "__main__":
    unittest.main()

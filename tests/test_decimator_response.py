# ---------------------------------------------------------------------------
# test_decimator_response.py   tests of the decimator frequency response
# ---------------------------------------------------------------------------

import contextlib
import io
import math
import os
import re
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "tools"))
import decimator_response as response  # noqa: E402

FS = 12.8e6
N = 128


def sinc3_loss_db(frequency):
    ratio = (abs(math.sin(math.pi * frequency * N / FS))
             / (N * abs(math.sin(math.pi * frequency / FS))))
    return -3 * 20 * math.log10(ratio)


# Words of the two decimators from a direct convolution, as the bench prints them
def bench_log(taps, words=None):
    flips = numpy.zeros(response.FLIP_BITS, dtype=numpy.int64)
    flips[response.flip_positions()] = 1
    base = numpy.convolve(-numpy.ones(response.FLIP_BITS, dtype=numpy.int64), taps)
    flipped = numpy.convolve(2 * flips - 1, taps)
    count = response.FLIP_BITS // N + 1 if words is None else words
    lines = ["word 0 0 0"]
    for word in range(1, count):
        end = N * word - 1
        lines.append(f"word {word} {base[end]} {flipped[end]}")
    lines.append(f"decimator_impulse_tb summary: words = {count} unknown_outputs = 0 "
                 f"valid_mismatch = 0")
    return "\n".join(lines) + "\n"


def run_main(arguments):
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        try:
            status = response.main(arguments)
        except SystemExit as stop:
            status = stop.code
    return status, output.getvalue(), errors.getvalue()


class ClosedForm(unittest.TestCase):
    def test_shape(self):
        taps = response.closed_form_taps()
        self.assertEqual(len(taps), 382)
        self.assertEqual(int(numpy.sum(taps)), 1 << 21)
        self.assertEqual(int(taps[0]), 1)
        self.assertEqual(int(taps[-1]), 1)
        self.assertEqual(int(taps[191]), 12288)
        self.assertTrue(numpy.array_equal(taps, taps[::-1]))


class Response(unittest.TestCase):
    def setUp(self):
        self.taps = response.closed_form_taps()

    def test_dc_and_known_frequencies(self):
        losses = response.loss_db(self.taps, [0.0, 20e3, 37.5e3, 80e3])
        self.assertAlmostEqual(losses[0], 0.0, places=12)
        for loss, frequency in zip(losses[1:], (20e3, 37.5e3, 80e3)):
            self.assertAlmostEqual(loss, sinc3_loss_db(frequency), places=9)

    def test_figures(self):
        figures = response.figures_of(self.taps)
        self.assertEqual(figures["taps"], 382)
        self.assertEqual(figures["dc_gain"], 1 << 21)
        self.assertAlmostEqual(figures["droop_20khz_db"], sinc3_loss_db(20e3), places=9)
        self.assertAlmostEqual(figures["droop_50khz_db"], sinc3_loss_db(50e3), places=9)
        self.assertAlmostEqual(sinc3_loss_db(figures["band_1db_hz"]), 1.0, places=3)
        self.assertAlmostEqual(figures["alias_rejection_db"], sinc3_loss_db(50e3), places=6)
        self.assertEqual(figures["alias_worst_hz"], 50e3)
        self.assertAlmostEqual(figures["alias_rejection_20khz_db"], sinc3_loss_db(80e3),
                               places=6)
        self.assertEqual(figures["alias_worst_20khz_hz"], 80e3)


class TapCheck(unittest.TestCase):
    def setUp(self):
        self.taps = numpy.zeros(response.FLIP_SPACING, dtype=numpy.int64)
        self.taps[:382] = response.closed_form_taps()

    def test_exact_passes(self):
        response.check_taps(self.taps)

    def test_doubled_fails(self):
        with self.assertRaisesRegex(response.ResponseError, "differ"):
            response.check_taps(2 * self.taps)

    def test_swapped_fails(self):
        self.taps[[10, 200]] = self.taps[[200, 10]]
        with self.assertRaisesRegex(response.ResponseError, "first tap 10"):
            response.check_taps(self.taps)

    def test_delayed_fails(self):
        with self.assertRaisesRegex(response.ResponseError, "delayed by 3 bits"):
            response.check_taps(numpy.roll(self.taps, 3))


class Words(unittest.TestCase):
    def test_taps_from_words(self):
        base, flip = response.parse_log(bench_log(response.closed_form_taps()))
        taps = response.taps_from_words(base, flip)
        response.check_taps(taps)
        response.check_background(base, taps)

    def test_wrong_response_fails(self):
        taps = response.closed_form_taps()
        taps[5] += 1
        base, flip = response.parse_log(bench_log(taps))
        with self.assertRaisesRegex(response.ResponseError, "first tap 5"):
            response.check_taps(response.taps_from_words(base, flip))

    def test_short_run_fails(self):
        base, flip = response.parse_log(bench_log(response.closed_form_taps(), words=400))
        with self.assertRaisesRegex(response.ResponseError, "do not reach"):
            response.taps_from_words(base, flip)

    def test_garbled_logs_fail(self):
        text = bench_log(response.closed_form_taps())
        cases = {
            "unknown": re.sub(r"^word 7 .*$", "word 7 x x", text, flags=re.MULTILINE),
            "garbled": re.sub(r"^word 9 .*$", "word 9 12a 5", text, flags=re.MULTILINE),
            "order": text.replace("word 4 ", "word 5 ", 1),
            "summary": text.split("decimator_impulse_tb")[0],
            "count": text.replace("words = ", "words = 1", 1),
            "outputs": text.replace("unknown_outputs = 0", "unknown_outputs = 2"),
        }
        for name, garbled in cases.items():
            with self.subTest(name=name):
                with self.assertRaises(response.ResponseError):
                    response.parse_log(garbled)


class CommandLine(unittest.TestCase):
    def test_missing_log(self):
        status, output, errors = run_main(["--log", "/nonexistent/bench.log"])
        self.assertEqual(status, 1)
        self.assertIn("cannot read", errors)
        self.assertEqual(output, "")

    def test_garbled_log(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bench.log")
            with open(path, "w") as handle:
                handle.write("word 0 0 0\nnothing else\n")
            status, _, errors = run_main(["--log", path])
        self.assertEqual(status, 1)
        self.assertIn("no summary line", errors)

    def test_bad_argument(self):
        status, _, _ = run_main(["--frequency", "3"])
        self.assertEqual(status, 2)

    def test_from_log(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "bench.log")
            with open(path, "w") as handle:
                handle.write(bench_log(response.closed_form_taps()))
            status, output, errors = run_main(["--log", path])
        self.assertEqual(status, 0, errors)
        self.assertIn("droop_20khz_db = 1.738", output)
        self.assertIn("alias_rejection_20khz_db = 37.860", output)


class Icarus(unittest.TestCase):
    def test_rtl_response(self):
        with tempfile.TemporaryDirectory() as folder:
            status, output, errors = run_main(["--run", folder])
        self.assertEqual(status, 0, errors)
        self.assertIn("taps = 382", output)
        self.assertIn("droop_50khz_db = 11.767", output)


if __name__ == "__main__":
    unittest.main()

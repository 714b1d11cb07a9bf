# ---------------------------------------------------------------------------
# test_model_sweep.py   tests of the loop model sweeps
# ---------------------------------------------------------------------------

import contextlib
import io
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_sweep  # noqa: E402
import sine_fit  # noqa: E402

IDEAL = os.path.join(ROOT, "tests", "cases", "model_ideal.params")
IDEAL_CASE = os.path.join(ROOT, "tests", "cases", "model_sine_m6dbfs.bits")
SOURCES = [os.path.join(ROOT, "model", name) for name in ("loop_model.sv", "model_run.sv")]


def figures(output):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


class Sweeps(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory()
        cls.model = os.path.join(cls.scratch.name, "model_run.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.model] + SOURCES, check=True,
                       capture_output=True)

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def sweep(self, *arguments, params=IDEAL, density=None):
        options = ["--model", self.model, "--folder", self.folder.name, "--params", params]
        if density:
            options += ["--density", density]
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = model_sweep.main(options + list(arguments))
        return code, output.getvalue(), errors.getvalue()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    # -----------------------------------------------------------------------
    # Ideal loop
    # -----------------------------------------------------------------------

    def test_ideal_peak_sndr(self):
        code, output, errors = self.sweep("sndr", "--amplitudes", "-20,-6,-4,-2,-1",
                                          "--periods", "32768")
        self.assertEqual((code, errors), (0, ""))
        result = figures(output)
        self.assertGreater(result["peak_sndr_db"], 80)
        self.assertLess(result["peak_sndr_db"], 100)
        self.assertGreaterEqual(result["peak_amplitude_dbfs"], -6)
        self.assertLessEqual(result["peak_amplitude_dbfs"], -1)

        # -20 dBFS sits 14 dB under -6 dBFS and reads about that much lower
        rows = {float(fields[0]): float(fields[2]) for fields in
                (line.split() for line in output.splitlines() if " = " not in line)
                if fields[0] != "amplitude_dbfs"}
        self.assertAlmostEqual(rows[-6.0] - rows[-20.0], 14, delta=3)

    def test_ideal_offset(self):
        code, output, errors = self.sweep("offset", "--periods", "32768")
        self.assertEqual((code, errors), (0, ""))
        self.assertLessEqual(abs(figures(output)["offset_pct"]), 0.05)

    def test_offset_follows_a_block_offset_with_its_sign(self):
        with open(IDEAL) as handle:
            text = handle.read().replace("offset1_a       0", "offset1_a       -2e-7")
        code, output, errors = self.sweep("offset", "--periods", "8192",
                                          params=self.write("offset.params", text))
        self.assertEqual((code, errors), (0, ""))
        self.assertAlmostEqual(figures(output)["offset_pct"], -2.0, delta=0.05)

    def test_mean_from_start_states(self):
        results = []
        for current in ("5e-6", "-5e-6"):
            code, output, errors = self.sweep("mean", "--start-x1", "1e-6", "--start-x2",
                                              "-2e-6", "--input-dc", current)
            self.assertEqual((code, errors), (0, ""))
            bits = re.search(r"^bitstream ([01]+)$", output, re.MULTILINE).group(1)
            self.assertEqual(len(bits), 384)
            mean = figures(output)["model_mean"]
            self.assertAlmostEqual(mean, sum(2 * int(bit) - 1 for bit in bits) / 384, places=5)
            results.append(mean)
        self.assertAlmostEqual(results[0], 0.5, delta=0.01)
        self.assertAlmostEqual(results[1], -0.5, delta=0.01)

    def test_transfer_is_linear(self):
        code, output, errors = self.sweep("transfer", "--from", "-0.6", "--to", "0.6",
                                          "--steps", "3", "--periods", "4096")
        self.assertEqual((code, errors), (0, ""))
        self.assertLess(figures(output)["transfer_error_pct"], 0.1)

    # -----------------------------------------------------------------------
    # Large-signal transfer
    # -----------------------------------------------------------------------

    # The case was written before the model took the transfer, so a linear
    # transfer must give its bits exactly. The amplitude is the one that awk
    # wrote into the case's parameters, at six digits.
    def test_linear_transfer_repeats_the_recorded_case(self):
        with open(IDEAL_CASE) as handle:
            recorded = "".join(line.strip() for line in handle if not line.startswith("#"))
        model = model_sweep.Model(self.model, self.folder.name, IDEAL)
        bits = model.run("case", 8192, input_dc_a=0.0, input_amp_a=5.01187e-6,
                         input_freq_hz=10000, loss1_span_a=2e-5, loss2_span_a=3e-5)
        self.assertEqual("".join(str(bit) for bit in bits), recorded)

    # A cube k3 i^3 lost at the first summing node, with i the input u plus
    # the RZ pulse of DAC1 (level D over 3T/4), averages over a period to
    # k3 (1.25 D^2 u - 2 u^3), so the input reaches the loop as
    # u (1 - 1.25 k3 D^2) + 2 k3 u^3.
    def test_cubic_loss_gives_its_third_harmonic(self):
        amplitude = 10e-6 * 10 ** (-3 / 20)
        level = 4 / 3 * 10e-6
        cube = 1.26e8
        model = model_sweep.Model(self.model, self.folder.name, IDEAL)
        bits = model.run("cube", 64 + 16384, input_dc_a=0.0, input_amp_a=amplitude,
                         input_freq_hz=12.5e3, loss1_k3_per_a2=cube)
        result = sine_fit.figures(2.0 * bits[64:] - 1, model.fs, 12.5e3)
        fundamental = 1 - 1.25 * cube * level ** 2 + 1.5 * cube * amplitude ** 2
        expected = 20 * math.log10(0.5 * cube * amplitude ** 2 / fundamental)
        self.assertAlmostEqual(result["hd3_dbc"], expected, delta=0.5)

        linear = model.run("linear", 64 + 16384, input_dc_a=0.0, input_amp_a=amplitude,
                           input_freq_hz=12.5e3)
        self.assertLess(sine_fit.figures(2.0 * linear[64:] - 1, model.fs, 12.5e3)["hd3_dbc"],
                        expected - 25)

    # A flat density d over the 115 noise bins of a 2^15 record (44.9 kHz)
    # sets the SNDR of a -6 dBFS tone far above the loop's own noise floor.
    def test_density_sets_the_noise_floor(self):
        density = 1e-10
        table = self.write("flat.txt", f"10 {density}\n1e6 {density}\n")
        code, output, errors = self.sweep("sndr", "--amplitudes", "-6", "--periods", "32768",
                                          density=table)
        self.assertEqual((code, errors), (0, ""))
        signal = (10e-6 * 10 ** (-6 / 20)) ** 2 / 2
        noise = density ** 2 * 115 * 12.8e6 / 32768
        self.assertAlmostEqual(figures(output)["peak_sndr_db"],
                               10 * math.log10(signal / noise), delta=1.5)

    # -----------------------------------------------------------------------
    # Bad input
    # -----------------------------------------------------------------------

    def test_bad_parameter_file_fails(self):
        with open(IDEAL) as handle:
            text = handle.read().replace("leak2           0", "leak2           none")
        code, output, errors = self.sweep("offset", "--periods", "1024",
                                          params=self.write("bad.params", text))
        self.assertEqual((code, output), (1, ""))
        self.assertIn("leak2 must be a number", errors)

    def test_missing_name_and_missing_file_fail(self):
        with open(IDEAL) as handle:
            text = handle.read().replace("dac2_zero_a", "# dac2_zero_a")
        code, output, errors = self.sweep("offset", params=self.write("short.params", text))
        self.assertEqual((code, output), (1, ""))
        self.assertIn('no value for "dac2_zero_a"', errors)

        code, output, errors = self.sweep("offset", params=os.path.join(self.folder.name, "no"))
        self.assertEqual((code, output), (1, ""))
        self.assertIn("cannot read parameter file", errors)

    def test_missing_folder_and_model_fail(self):
        missing = os.path.join(self.folder.name, "absent")
        output, problems = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(problems):
            folder = model_sweep.main(["--model", self.model, "--folder", missing,
                                       "--params", IDEAL, "offset"])
            model = model_sweep.main(["--model", missing, "--folder", self.folder.name,
                                      "--params", IDEAL, "offset"])
        self.assertEqual((folder, model), (1, 1))
        self.assertIn("run folder", problems.getvalue())
        self.assertIn("compiled model", problems.getvalue())


if __name__ == "__main__":
    unittest.main()

# ---------------------------------------------------------------------------
# test_loop_bench.py   waveform measures of the command benches
# ---------------------------------------------------------------------------

import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "tools"))
import loop_bench  # noqa: E402

PERIOD = loop_bench.PERIOD
VDD = 3.3


def write_table(path, columns, names):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def dac_waveform(path, high1, low1, zero1, high2, low2, opens, width, periods=24):
    """STROBE rises at 20 ns plus whole periods; decisions alternate, high first."""
    time = np.arange(0, periods * PERIOD, PERIOD / 4000)
    strobe = np.zeros_like(time)
    dac1 = np.full_like(time, zero1)
    dac2 = np.zeros_like(time)
    for k in range(periods):
        edge = 20e-9 + k * PERIOD
        strobe[(time >= edge) & (time < edge + PERIOD / 2)] = VDD
        inside = (time >= edge + opens) & (time < edge + opens + width)
        dac1[inside] = high1 if k % 2 == 0 else low1
        dac2[inside] = high2 if k % 2 == 0 else low2
    split = np.zeros_like(time)
    write_table(path, [time, strobe, dac1 / 2, -dac1 / 2, dac2 / 2, -dac2 / 2, split, split,
                       split, split], ["time"] + [f"v{index}" for index in range(9)])


class DacFigures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "dac.txt")

    def test_levels_and_window(self):
        dac_waveform(self.path, -13.0e-6, 13.6e-6, 50e-9, -21.5e-6, 22.0e-6,
                     PERIOD / 4 + 0.5e-9, 3 * PERIOD / 4 - 1e-9)
        figures = loop_bench.dac_figures(self.path, VDD)
        self.assertAlmostEqual(figures["dac1_high_a"] * 1e6, -13.0, delta=0.02)
        self.assertAlmostEqual(figures["dac1_low_a"] * 1e6, 13.6, delta=0.02)
        self.assertAlmostEqual(figures["dac2_high_a"] * 1e6, -21.5, delta=0.03)
        self.assertAlmostEqual(figures["dac2_low_a"] * 1e6, 22.0, delta=0.03)
        self.assertAlmostEqual(figures["dac1_zero_a"] * 1e9, 50, delta=1)
        self.assertAlmostEqual(figures["window_start_s"] * 1e9, PERIOD / 4 * 1e9 + 0.5,
                               delta=0.1)
        self.assertAlmostEqual(figures["window_width_s"] * 1e9, 3 * PERIOD / 4 * 1e9 - 1,
                               delta=0.1)

    def test_swapped_sign_swaps_the_states(self):
        dac_waveform(self.path, 13.0e-6, -13.6e-6, 0, 21.5e-6, -22.0e-6, PERIOD / 4,
                     3 * PERIOD / 4)
        figures = loop_bench.dac_figures(self.path, VDD)
        self.assertAlmostEqual(figures["dac1_high_a"] * 1e6, -13.6, delta=0.02)
        self.assertAlmostEqual(figures["dac2_high_a"] * 1e6, -22.0, delta=0.03)

    def test_missing_and_garbled_tables_fail(self):
        with self.assertRaises(loop_bench.BenchError):
            loop_bench.dac_figures(self.path, VDD)
        with open(self.path, "w") as handle:
            handle.write("time a b\n1 2 3\nx y z\n")
        with self.assertRaises(loop_bench.BenchError):
            loop_bench.dac_figures(self.path, VDD)

    def test_too_few_periods_fail(self):
        dac_waveform(self.path, -13.0e-6, 13.6e-6, 0, -21.5e-6, 22.0e-6, PERIOD / 4,
                     3 * PERIOD / 4, periods=5)
        with self.assertRaises(loop_bench.BenchError):
            loop_bench.dac_figures(self.path, VDD)

    def test_no_pulse_fails(self):
        dac_waveform(self.path, 0, 0, 0, 0, 0, PERIOD / 4, 3 * PERIOD / 4)
        with self.assertRaises(loop_bench.BenchError):
            loop_bench.dac_figures(self.path, VDD)


class TransferFigures(unittest.TestCase):
    """State rows y = g w + c w^3, summing rows loss = k1 i + k3 i^3."""

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "loop_integrators.log")

    def write_log(self, slope=1.75e-4, cube=-1.5e-5, rows=True):
        lines = ["range1_a = 1e-4"]
        for state in np.arange(-7, 8) * 0.125 if rows else []:
            output = slope * state + cube * state ** 3
            level = output
            # beyond the range the servo lets go and the row is dropped
            if abs(output) > 100.5e-6:
                level = 1.5 * output
            lines.append(f"state_row {level:.9e} {output:.9e} {state:.9e} 1e-9 {output:.9e}"
                         f" {state:.9e} 1e-9")
        for step in range(-8, 9):
            through1, through2 = step * 3e-6, step * 8e-6
            lines.append(f"summing_row {through1:.6e} {5e-4 * through1 + 2e5 * through1 ** 3:.9e}"
                         f" 0 {through2:.6e} {3e-4 * through2 + 1.4e4 * through2 ** 3:.9e} 0")
        with open(self.path, "w") as handle:
            handle.write("\n".join(lines) + "\n")

    def test_known_cubes(self):
        self.write_log()
        figures = loop_bench.transfer_figures(self.path, 100e-6)
        self.assertAlmostEqual(figures["out1_k2_per_a"], 0, delta=1e-3)
        # y = x + (c / g^3) x^3 with x = g w
        self.assertAlmostEqual(figures["out1_k3_per_a2"] / (-1.5e-5 / 1.75e-4 ** 3), 1, places=4)
        self.assertAlmostEqual(figures["loss1_k1"], 5e-4, places=9)
        self.assertAlmostEqual(figures["loss1_k3_per_a2"] / 2e5, 1, places=4)
        self.assertAlmostEqual(figures["loss2_k3_per_a2"] / 1.4e4, 1, places=4)
        self.assertAlmostEqual(figures["loss1_span_a"], 24e-6)
        self.assertAlmostEqual(figures["loss2_span_a"], 64e-6)

    def test_missing_rows_fail(self):
        self.write_log(rows=False)
        with self.assertRaisesRegex(loop_bench.BenchError, "no state row"):
            loop_bench.transfer_figures(self.path, 100e-6)
        with self.assertRaisesRegex(loop_bench.BenchError, "was not written"):
            loop_bench.transfer_figures(os.path.join(self.folder, "none.log"), 100e-6)

    def test_falling_output_fails(self):
        self.write_log(slope=1.75e-4, cube=-1.5e-5)
        with open(self.path) as handle:
            text = handle.read()
        flipped = []
        for line in text.split("\n"):
            fields = line.split()
            if fields[:1] == ["state_row"]:
                fields[3] = f"{-float(fields[3]):.9e}"
            flipped.append(" ".join(fields))
        with open(self.path, "w") as handle:
            handle.write("\n".join(flipped))
        with self.assertRaisesRegex(loop_bench.BenchError, "does not rise"):
            loop_bench.transfer_figures(self.path, 100e-6)


class ComparatorOffset(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.path = os.path.join(self.folder, "comparator.txt")

    def ramp(self, turn):
        """Decision 1 from the STROBE rise of period turn on."""
        time = np.arange(0, 130 * PERIOD, PERIOD / 200)
        strobe = np.zeros_like(time)
        decision = np.zeros_like(time)
        for k in range(130):
            edge = 20e-9 + k * PERIOD
            strobe[(time >= edge) & (time < edge + PERIOD / 2)] = VDD
            if k >= turn:
                decision[(time >= edge + 5e-9) & (time < edge + PERIOD / 2)] = VDD
        write_table(self.path, [time, strobe, decision], ["time", "strobe", "comp"])

    def test_turn_in_the_middle(self):
        # period 66 sees step 65, +250 nA; period 65 sees 0
        self.ramp(66)
        self.assertAlmostEqual(loop_bench.comparator_offset(self.path, VDD) * 1e9, 125,
                               delta=0.01)

    def test_negative_turn(self):
        self.ramp(30)
        self.assertAlmostEqual(loop_bench.comparator_offset(self.path, VDD) * 1e9, -8875,
                               delta=0.01)

    def test_no_turn_fails(self):
        self.ramp(200)
        with self.assertRaises(loop_bench.BenchError):
            loop_bench.comparator_offset(self.path, VDD)


class NoiseDensity(unittest.TestCase):
    def test_weighted_states(self):
        folder = tempfile.mkdtemp()
        frequency = np.logspace(np.log10(20), np.log10(50e3), 20)
        np.savetxt(os.path.join(folder, "noise_zero.txt"),
                   np.column_stack([frequency, np.full(20, 2e-12)]))
        np.savetxt(os.path.join(folder, "noise_pulse.txt"),
                   np.column_stack([frequency, np.full(20, 1e-12)]))
        path = loop_bench.noise_density(folder)
        table = np.loadtxt(path)
        self.assertTrue(np.allclose(table[:, 1], np.sqrt(0.25 * 4 + 0.75) * 1e-12, rtol=1e-5))

    def test_missing_state_fails(self):
        folder = tempfile.mkdtemp()
        with self.assertRaises(loop_bench.BenchError):
            loop_bench.noise_density(folder)


class Coefficients(unittest.TestCase):
    def test_nominal_and_short_window(self):
        params = {"dac1_high_a": -40e-6 / 3, "dac1_low_a": 40e-6 / 3, "dac2_high_a": -65e-6 / 3,
                  "dac2_low_a": 65e-6 / 3, "window_width_s": 3 * PERIOD / 4}
        lines = loop_bench.coefficients(params)
        self.assertEqual(lines, ["a2_coefficient = -1.33333", "a1_coefficient = -2.16667"])
        params["window_width_s"] = 3 * PERIOD / 8
        lines = loop_bench.coefficients(params)
        self.assertEqual(lines, ["a2_coefficient = -0.66667", "a1_coefficient = -1.08333"])


class Crossings(unittest.TestCase):
    def test_rising_only(self):
        time = np.linspace(0, 1, 1001)
        signal = np.sin(2 * np.pi * 2 * time)
        edges = loop_bench.rising_crossings(time, signal, 0.0)
        self.assertTrue(np.allclose(edges, [0.5], atol=1e-3))

    def test_integral_of_a_ramp(self):
        time = np.linspace(0, 1, 11)
        self.assertAlmostEqual(loop_bench.integral(time, time, 0.25, 0.75), 0.25, places=9)


if __name__ == "__main__":
    unittest.main()


class RunParameters(unittest.TestCase):
    """The whole-modulator benches take their input from the run, and refuse one they don't read."""

    def setUp(self):
        self.saved = dict(os.environ)
        for name in list(os.environ):
            if name.startswith("SIGNOFF_"):
                del os.environ[name]

    def tearDown(self):
        os.environ.clear()
        os.environ.update(self.saved)

    def test_unread_parameter_fails(self):
        os.environ["SIGNOFF_CORNER"] = "typical"
        os.environ["SIGNOFF_IAMP"] = "5u"
        with self.assertRaisesRegex(loop_bench.BenchError, "reads no parameter iamp"):
            loop_bench.check_parameters({"iin"})

    def test_read_parameter_passes(self):
        os.environ["SIGNOFF_IIN"] = "-7.3u"
        os.environ["SIGNOFF_VDDD"] = "1.2"
        loop_bench.check_parameters({"iin"})

    def test_currents(self):
        for text, value in (("5u", 5e-6), ("-7.3u", -7.3e-6), ("-7.3e-6", -7.3e-6), ("0.37u", 3.7e-7)):
            os.environ["SIGNOFF_IIN"] = text
            self.assertAlmostEqual(loop_bench.current_setting("iin", 1.0), value, places=15)
        del os.environ["SIGNOFF_IIN"]
        self.assertEqual(loop_bench.current_setting("iin", 5e-6), 5e-6)
        for text in ("5 uA", "five", "5x"):
            os.environ["SIGNOFF_IIN"] = text
            with self.assertRaises(loop_bench.BenchError):
                loop_bench.current_setting("iin", 1.0)

    def test_input_beyond_full_scale_fails(self):
        os.environ["SIGNOFF_IIN"] = "12u"
        with self.assertRaisesRegex(loop_bench.BenchError, "beyond"):
            loop_bench.dc_input()

    def test_header_follows_the_defaults(self):
        os.environ["SIGNOFF_HEADER"] = "/run/header.spice"
        os.environ["SIGNOFF_NETLIST"] = "/run/cells.spice"
        text = loop_bench.deck_text("modulator.sp", {"iin": 5e-6})
        default = text.index(".param iin = 5e-06")
        header = text.index(".include /run/header.spice")
        self.assertLess(default, header)
        self.assertEqual(text.count(".param iin"), 1)
        self.assertNotIn(".include $ROOT", text)
        self.assertNotRegex(text, r"(?m)^\.include\s+\S+\.inc\s*$")   # bench includes inlined
        self.assertIn("netlist/wire_loads.spice", text)


class SupplySplit(unittest.TestCase):
    """The power bench puts each block's supply pins on a 0 V source of its own."""

    TOP = """* a top level
.subckt modulator INP INN VDDA VDDD VSS
xa INP INN n1 VDDA VSS blocka
xb n1 VDDA VDDD VSS blockb
.ends modulator
"""

    def test_split(self):
        text, sources = loop_bench.split_supplies(self.TOP)
        self.assertEqual(sources, [("xa", "VDDA", "vsa_xa"), ("xb", "VDDA", "vsa_xb"),
                                   ("xb", "VDDD", "vsd_xb")])
        self.assertIn("xa INP INN n1 vdda_xa VSS blocka", text)
        self.assertIn("xb n1 vdda_xb vddd_xb VSS blockb", text)
        self.assertIn("vsd_xb VDDD vddd_xb 0\n.ends modulator", text)

    def test_continued_line_is_refused(self):
        with self.assertRaisesRegex(loop_bench.BenchError, "continued"):
            loop_bench.split_supplies(self.TOP.replace("xb n1 VDDA", "xb n1\n+ VDDA"))

    def test_no_supply_is_refused(self):
        with self.assertRaisesRegex(loop_bench.BenchError, "no block"):
            loop_bench.split_supplies(self.TOP.replace("VDDA VSS blocka", "VSS blocka")
                                      .replace("n1 VDDA VDDD", "n1"))


class SineSpread(unittest.TestCase):
    def test_draws_are_fixed_and_bounded(self):
        first = loop_bench.spread_draws()
        self.assertEqual(first, loop_bench.spread_draws())
        self.assertEqual(len(first), loop_bench.SPREAD_RECORDS)
        for amplitude, ugf in first:
            self.assertLessEqual(abs(amplitude), loop_bench.SPREAD_AMPLITUDE)
            self.assertLessEqual(abs(ugf), loop_bench.SPREAD_UGF1)
        self.assertNotEqual(first, loop_bench.spread_draws(seed=loop_bench.SPREAD_SEED + 1))

    def test_median_and_worst(self):
        records = [{"hd2_dbc": -100.0 + k, "hd3_dbc": -90.0 - k, "in_band_error_dbfs": -95.0}
                   for k in range(5)]
        summary = loop_bench.spread_figures(records)
        self.assertEqual(summary["hd2_dbc"], (-98.0, -96.0))
        self.assertEqual(summary["hd3_dbc"], (-92.0, -90.0))
        self.assertEqual(summary["in_band_error_dbfs"], (-95.0, -95.0))

    def test_no_records_fail(self):
        with self.assertRaisesRegex(loop_bench.BenchError, "no model records"):
            loop_bench.spread_figures([])

    def test_infinite_figure_fails(self):
        records = [{"hd2_dbc": -float("inf"), "hd3_dbc": -90.0, "in_band_error_dbfs": -95.0}]
        with self.assertRaisesRegex(loop_bench.BenchError, "not finite"):
            loop_bench.spread_figures(records)


class DacBend(unittest.TestCase):
    INPUTS = (-7e-6, 0.0, 7e-6)

    def pulses(self, k1, k2, follow, pulse=13.3e-6):
        highs, lows = [], []
        for current in self.INPUTS:
            scale = 1 + k1 * current + k2 * current ** 2
            highs.append(-pulse * scale + follow * current)
            lows.append(pulse * scale + follow * current)
        return highs, lows

    def test_recovers_the_bend(self):
        highs, lows = self.pulses(6.5, -4.9e6, -3.5e-3)
        bend = loop_bench.dac_bend(self.INPUTS, highs, lows)
        self.assertAlmostEqual(bend["dac1_k1_per_a"], 6.5, places=6)
        self.assertAlmostEqual(bend["dac1_k2_per_a2"] / -4.9e6, 1.0, places=6)
        self.assertAlmostEqual(bend["dac1_follow"], -3.5e-3, places=9)

    def test_no_bend(self):
        highs, lows = self.pulses(0.0, 0.0, 0.0)
        bend = loop_bench.dac_bend(self.INPUTS, highs, lows)
        # each term over the outer input, against the pulse
        self.assertLess(abs(bend["dac1_k1_per_a"] * 7e-6), 1e-12)
        self.assertLess(abs(bend["dac1_k2_per_a2"] * 49e-12), 1e-12)
        self.assertLess(abs(bend["dac1_follow"]), 1e-12)

    def test_swapped_levels_fail(self):
        highs, lows = self.pulses(0.0, 0.0, 0.0)
        with self.assertRaisesRegex(loop_bench.BenchError, "does not lie above"):
            loop_bench.dac_bend(self.INPUTS, lows, highs)

    def test_two_inputs_fail(self):
        with self.assertRaisesRegex(loop_bench.BenchError, "one input, or three"):
            loop_bench.dac_run(self.id(), 3.3, (0.0, 1e-6))

    def test_inputs_must_straddle_zero(self):
        # refused before any transient runs
        with self.assertRaisesRegex(loop_bench.BenchError, "below, at and above zero"):
            loop_bench.dac_run(self.id(), 3.3, (0.0, 1e-6, 2e-6))

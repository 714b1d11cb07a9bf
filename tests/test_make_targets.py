# ---------------------------------------------------------------------------
# test_make_targets.py   the main job and the long records build what they need
# ---------------------------------------------------------------------------
# make -n -B prints every command of a target as if nothing had been built, as
# on a fresh clone, without running any of them.

import os
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def dry_run(target):
    result = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise AssertionError(f"make -n -B {target} failed: {result.stderr.strip()}")
    return result.stdout


class MakeTargets(unittest.TestCase):

    def assert_builds_bench_needs(self, text):
        self.assertIn("xschem", text)                     # leaf netlists
        self.assertIn("magic", text)                      # drawn cells
        self.assertIn("signoff extract", text)            # their extraction
        self.assertIn("build/model/verilator", text)      # the loop model of the bench

    def test_main_job(self):
        text = dry_run("modulator")
        self.assert_builds_bench_needs(text)
        runs = [line for line in text.split("\n") if line.startswith("signoff sim")]
        self.assertEqual(len(runs), 1)
        self.assertIn("modulator --corner typical --samples 0", runs[0])
        # the model is built before the run
        self.assertLess(text.index("build/model/verilator"), text.index("signoff sim"))

    def test_long_records(self):
        for target in ("modulator-dc-sweep", "modulator-overload", "modulator-sine",
                       "modulator-sine-amplitudes",
                       "modulator-start-8u", "modulator-mismatch-16"):
            with self.subTest(target=target):
                self.assert_builds_bench_needs(dry_run(target))


if __name__ == "__main__":
    unittest.main()

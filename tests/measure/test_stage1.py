"""measure.stage1 tests"""
import os
import subprocess
import sys
import tempfile
import unittest

from measure import stage1
from measure.common import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def run_post(text):
    """Write text as run.log in a fresh folder and run measure.stage1 on it."""
    with tempfile.TemporaryDirectory() as d:
        with open(os.path.join(d, "run.log"), "w") as f:
            f.write(text)
        return subprocess.run([sys.executable, "-m", "measure.stage1", d], cwd=ROOT,
                              capture_output=True, text=True)


class Stage1(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(stage1.tap_error({0: -0.02, 14: 13.93}), 0.07)

    def test_worst_either_tap(self):
        self.assertAlmostEqual(stage1.tap_error({0: 0.25, 14: 14.1}), 0.25)
        self.assertAlmostEqual(stage1.tap_error({0: 0.1, 14: 13.75}), 0.25)

    def test_sign_counts(self):
        self.assertAlmostEqual(stage1.tap_error({0: -0.4, 14: 14.0}), 0.4)

    def test_missing_tap_fails(self):
        with self.assertRaises(MeasureError):
            stage1.tap_error({0: 0.0})

    # input resistances of the first cut: 43.3 kohm at 0 dB, 14.5 kohm at 14 dB
    def test_rin_step_known_answer(self):
        self.assertAlmostEqual(stage1.rin_step({0: 43300.0, 14: 14500.0}), -0.7301, places=4)

    def test_rin_step_sign_follows_taps(self):
        self.assertAlmostEqual(stage1.rin_step({0: 14500.0, 14: 43300.0}), 0.7301, places=4)

    def test_rin_step_alike_is_zero(self):
        self.assertAlmostEqual(stage1.rin_step({0: 14400.0, 14: 14400.0}), 0.0)

    def test_rin_step_half_resistance(self):
        self.assertAlmostEqual(stage1.rin_step({0: 14400.0, 14: 7200.0}), -0.9995, places=4)

    def test_rin_step_missing_tap_fails(self):
        with self.assertRaises(MeasureError):
            stage1.rin_step({0: 14400.0})

    def test_rin_not_positive_fails(self):
        with self.assertRaises(MeasureError):
            stage1.rin_step({0: 14400.0, 14: 0.0})
        with self.assertRaises(MeasureError):
            stage1.rin_step({0: -14400.0, 14: 14400.0})

    def test_from_log(self):
        out = run_post("gdb_0 = -0.015\nrin_0 = 43300\ngdb_14 = 13.934\nrin_14 = 14500\n")
        self.assertEqual(out.returncode, 0)
        self.assertIn("err_db = 0.066", out.stdout)
        self.assertIn("rin_0db_kohm = 43.3\n", out.stdout)
        self.assertIn("rin_14db_kohm = 14.5\n", out.stdout)
        self.assertIn("rin_step_db = -0.730113", out.stdout)

    def test_missing_log_value_fails(self):
        out = run_post("gdb_0 = -0.015\n")
        self.assertNotEqual(out.returncode, 0)
        out = run_post("gdb_0 = -0.015\nrin_0 = 43300\ngdb_14 = 13.934\n")
        self.assertNotEqual(out.returncode, 0)

    def test_garbled_log_value_fails(self):
        out = run_post("gdb_0 = -0.015\nrin_0 = 43300\ngdb_14 = nan-ish\nrin_14 = 14500\n")
        self.assertNotEqual(out.returncode, 0)
        out = run_post("gdb_0 = -0.015\nrin_0 = 43,3k\ngdb_14 = 13.934\nrin_14 = 14500\n")
        self.assertNotEqual(out.returncode, 0)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as d:
            out = subprocess.run([sys.executable, "-m", "measure.stage1", os.path.join(d, "none")],
                                 cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(out.returncode, 0)


if __name__ == "__main__":
    unittest.main()

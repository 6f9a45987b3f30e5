"""Short tests of measure.stage1: a known answer, the worst tap picked whichever tap holds it, and
a missing or garbled input failing. Run: python3 -m unittest discover -s tests/measure -t .
"""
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

    def test_from_log(self):
        out = run_post("gdb_0 = -0.015\ngdb_14 = 13.934\n")
        self.assertEqual(out.returncode, 0)
        self.assertIn("err_db = 0.066", out.stdout)

    def test_missing_log_value_fails(self):
        out = run_post("gdb_0 = -0.015\n")
        self.assertNotEqual(out.returncode, 0)

    def test_garbled_log_value_fails(self):
        out = run_post("gdb_0 = -0.015\ngdb_14 = nan-ish\n")
        self.assertNotEqual(out.returncode, 0)

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as d:
            out = subprocess.run([sys.executable, "-m", "measure.stage1", os.path.join(d, "none")],
                                 cwd=ROOT, capture_output=True, text=True)
        self.assertNotEqual(out.returncode, 0)


if __name__ == "__main__":
    unittest.main()

"""Datasheet results tables"""
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import datasheet_results as dr  # noqa: E402


class Worst(unittest.TestCase):
    def test_max_row_takes_largest_either_order(self):
        self.assertEqual(dr.worst({"max": 5}, [1.0, 4.0, 2.0]), 4.0)
        self.assertEqual(dr.worst({"max": 5}, [4.0, 1.0]), 4.0)

    def test_min_row_takes_least_either_order(self):
        self.assertEqual(dr.worst({"min": 45}, [61.0, 51.4, 70.0]), 51.4)
        self.assertEqual(dr.worst({"min": 45}, [51.4, 61.0]), 51.4)


class Values(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "values.csv")
        with open(path, "w") as f:
            f.write(text)
        return path

    def test_reads_corner_of_samples_and_means(self):
        path = self.write('row,where,value,unit,netlist\nm,tt sample 2,0.5,mV,schematic\n'
                          'y,"ss_cold, mean of 40 samples",0.95,,schematic\n')
        self.assertEqual([(r, c, v) for r, c, v, _ in dr.read_values(path)],
                         [("m", "tt", 0.5), ("y", "ss_cold", 0.95)])

    def test_garbled_and_missing_fail(self):
        with self.assertRaises(dr.ResultsError):
            dr.read_values(self.write("row,where,value,unit,netlist\nm,tt,abc,mV,x\n"))
        with self.assertRaises(dr.ResultsError):
            dr.read_values("/nonexistent/values.csv")
        with self.assertRaises(dr.ResultsError):
            dr.read_values(self.write("row,where,value,unit,netlist\n"))


if __name__ == "__main__":
    unittest.main()

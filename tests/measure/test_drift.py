"""Tests of the held-code offset measure"""
import math
import os
import sys
import tempfile
import unittest

from measure import drift
from measure.common import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__)))), "scripts"))
import drift_report  # noqa: E402

SPANS = ((0.0, 4e-6, 0), (4e-6, 6.5e-6, 14), (6.5e-6, 9e-6, 28))


def record(final_by_gain, cm=0.5, step=5e-9, tau=100e-9, kick=3e-3):
    """A hold record: vod settling from final + kick to each gain's final value."""
    d = {"time": [], "vod": [], "gain": [], "cm": []}
    for t0, t1, g in SPANS:
        n = round((t1 - t0) / step)
        for i in range(n + 1 if g == 28 else n):
            t = t0 + i * step
            d["time"].append(t)
            d["vod"].append(final_by_gain[g] + kick * math.exp(-(t - t0) / tau))
            d["gain"].append(g)
            d["cm"].append(cm)
    return d


def write(path, d):
    with open(path, "w") as f:
        f.write("time vod gain cm\n")
        for row in zip(d["time"], d["vod"], d["gain"], d["cm"]):
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")


class Offsets(unittest.TestCase):
    def setUp(self):
        print(f"test_drift: {self._testMethodName}", flush=True)

    def test_known_finals(self):
        offs = drift.offsets(record({0: 1.0e-3, 14: -2.0e-3, 28: 3.5e-3}))
        self.assertAlmostEqual(offs[0], 1.0e-3, delta=1e-8)
        self.assertAlmostEqual(offs[14], -2.0e-3, delta=1e-8)
        self.assertAlmostEqual(offs[28], 3.5e-3, delta=1e-8)

    def test_window_is_at_the_end(self):
        offs = drift.offsets(record({0: 0.0, 14: 0.0, 28: 0.0}, tau=200e-9, kick=0.01))
        for g in drift.GAINS:
            self.assertLess(abs(offs[g]), 1e-6)

    def test_worst_either_order(self):
        self.assertAlmostEqual(drift.worst({0: 1e-3, 14: -3e-3, 28: 2e-3}), 3e-3)
        self.assertAlmostEqual(drift.worst({0: -3e-3, 14: 1e-3, 28: 2e-3}), 3e-3)
        self.assertAlmostEqual(drift.worst({0: 2e-3, 14: 1e-3, 28: -4e-3}), 4e-3)
        self.assertAlmostEqual(drift.worst({0: 4e-3, 14: 1e-3, 28: -2e-3}), 4e-3)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(MeasureError):
            drift.worst({})

    def test_missing_gain_fails(self):
        d = record({0: 1e-3, 14: 1e-3, 28: 1e-3})
        d["gain"] = [14 if g == 28 else g for g in d["gain"]]
        with self.assertRaises(MeasureError):
            drift.offsets(d)

    def test_short_span_fails(self):
        d = record({0: 1e-3, 14: 1e-3, 28: 1e-3})
        keep = [i for i, t in enumerate(d["time"]) if t <= 7.0e-6]
        d = {k: [v[i] for i in keep] for k, v in d.items()}
        with self.assertRaises(MeasureError):
            drift.offsets(d)

    def test_outputs_off_common_mode_fail(self):
        with self.assertRaises(MeasureError):
            drift.offsets(record({0: 0.0, 14: 0.0, 28: 0.0}, cm=0.02))

    def test_file_read(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "hold.dat")
            write(path, record({0: 0.5e-3, 14: 1.5e-3, 28: -2.5e-3}))
            offs = drift.read(path)
            self.assertAlmostEqual(offs[28], -2.5e-3, delta=1e-8)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(MeasureError):
                drift.read(os.path.join(tmp, "hold.dat"))

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "hold.dat")
            write(path, record({0: 0.0, 14: 0.0, 28: 0.0}))
            with open(path) as f:
                lines = f.readlines()
            lines[50] = lines[50].replace("e-", "x-", 1)
            with open(path, "w") as f:
                f.writelines(lines)
            with self.assertRaises(MeasureError):
                drift.read(path)


class Pins(unittest.TestCase):
    PINS = ["sh1", "sh2", "shb"] + [f"{n}{b}" for n in ("tb", "t2", "t1", "d1", "d2")
                                    for b in range(7)]
    CODES = {"tb": 50, "t2": 77, "t1": 1, "d1": 126, "d2_0": 63, "d2_1": 66}

    def setUp(self):
        print(f"test_drift: {self._testMethodName}", flush=True)

    def table(self, d2, late=None):
        """Pins at 0 before 1 us, then the codes (d2 as given), and `late` from 2 us on."""
        t = [0.0, 0.5e-6, 1.0e-6, 1.5e-6, 2.0e-6, 2.5e-6]
        out = {"time": t}
        for p in self.PINS:
            if p.startswith("sh"):
                level = 0.0
            else:
                name, bit = p[:-1], int(p[-1])
                code = d2 if name == "d2" else self.CODES[name]
                level = 0.98 * ((code >> bit) & 1)
            out[f"{drift.PIN_PREFIX}{p}"] = [0.0, 0.0, level, level,
                                             late if late is not None else level, level]
        return out

    def test_levels_and_codes(self):
        lv = drift.levels_at(self.table(63), self.PINS, 1.7e-6)
        self.assertEqual(drift.code_of(lv, "tb"), 50)
        self.assertEqual(drift.code_of(lv, "t2"), 77)
        self.assertEqual(drift.code_of(lv, "d1"), 126)
        drift.check_codes(lv, self.CODES, 0)

    def test_wrong_d2_at_28db_fails(self):
        lv = drift.levels_at(self.table(63), self.PINS, 1.7e-6)
        with self.assertRaises(MeasureError):
            drift.check_codes(lv, self.CODES, 28)
        drift.check_codes(drift.levels_at(self.table(66), self.PINS, 1.7e-6), self.CODES, 28)

    def test_before_the_codes_fails(self):
        lv = drift.levels_at(self.table(63), self.PINS, 0.7e-6)
        with self.assertRaises(MeasureError):
            drift.check_codes(lv, self.CODES, 0)

    def test_level_between_fails(self):
        with self.assertRaises(MeasureError):
            drift.levels_at(self.table(63, late=0.5), self.PINS, 2.2e-6)

    def test_time_past_record_fails(self):
        with self.assertRaises(MeasureError):
            drift.levels_at(self.table(63), self.PINS, 3e-6)

    def test_closed_short_fails(self):
        tab = self.table(63)
        tab[f"{drift.PIN_PREFIX}sh2"] = [1.0] * 6
        with self.assertRaises(MeasureError):
            drift.check_codes(drift.levels_at(tab, self.PINS, 1.7e-6), self.CODES, 0)


class Report(unittest.TestCase):
    def setUp(self):
        print(f"test_drift: {self._testMethodName}", flush=True)

    def test_p95_of_ten(self):
        values = [float(k) for k in range(1, 11)]
        self.assertAlmostEqual(drift_report.p95(values), 9.55)
        self.assertAlmostEqual(drift_report.p95(list(reversed(values))), 9.55)

    def test_p95_of_one_fails(self):
        with self.assertRaises(MeasureError):
            drift_report.p95([1.0])

    def test_reach_each_way(self):
        points = {-40: 9.0, 0: 3.0, 27: 1.0, 50: 4.0, 85: 6.0}
        got = drift_report.reach(points)
        self.assertAlmostEqual(got[-1], 27 + 2.0 / 6.0 * 40)
        self.assertAlmostEqual(got[1], 23 + 1.0 / 2.0 * 35)

    def test_reach_not_met(self):
        got = drift_report.reach({-40: 4.0, 27: 1.0, 85: 4.9})
        self.assertIsNone(got[-1])
        self.assertIsNone(got[1])

    def test_reach_at_start(self):
        self.assertEqual(drift_report.reach({-40: 9.0, 27: 5.5, 85: 9.0})[1], 0.0)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            records, problems, _ = drift_report.collect(tmp)
            self.assertTrue(problems)
            self.assertTrue(all(r["status"].startswith("failed") for r in records))

    def test_table_without_provenance_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, "drift.csv")
            with open(path, "w") as f:
                f.write("bench,corner,temp,status\ndrift_span,tt,27,ok\n")
            with self.assertRaises(MeasureError):
                drift_report.read_csv(path)


if __name__ == "__main__":
    unittest.main()

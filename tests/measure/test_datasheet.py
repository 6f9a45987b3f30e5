"""Tests of the datasheet plots' readers."""
import importlib.util
import math
import os
import tempfile
import unittest

from measure.common import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
spec = importlib.util.spec_from_file_location("datasheet_plots",
                                              os.path.join(ROOT, "scripts", "datasheet_plots.py"))
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

STEP = 1e-9


def settling_record(changes, hold=400e-9):
    """Gain code and output of a record with one settling per entry (code, final V, tau s): each
    change starts an exponential from the previous final value."""
    t, gain, vod = [], [], []
    now, level = 0.0, changes[0][1]
    for code, final, tau in changes:
        start = level
        for k in range(int(round(hold / STEP))):
            x = k * STEP
            t.append(now + x)
            gain.append(float(code))
            vod.append(final + (start - final) * math.exp(-x / tau) if tau else final)
        now += hold
        level = final
    return t, vod, gain


def time_to_band(start, final, tau):
    return tau * math.log(abs(final - start) / (0.01 * abs(final)))


class GainSteps(unittest.TestCase):
    def write_logs(self, folder, drop=None):
        for corner in plots.CORNERS:
            run = plots.run_folder(folder, "gain", corner)
            os.makedirs(run)
            with open(os.path.join(run, "run.log"), "w") as f:
                for k in plots.CODES:
                    if k != drop:
                        f.write(f"gdb_{k} = {k + 0.01 * k}\n")

    def test_reads_every_code_at_every_corner(self):
        print("datasheet plots: gain at every code from each corner's log")
        with tempfile.TemporaryDirectory() as d:
            self.write_logs(d)
            gains = plots.gain_steps(d)
        self.assertEqual(sorted(gains), sorted(plots.CORNERS))
        self.assertAlmostEqual(gains["ss_hot"][28], 28.28)
        self.assertAlmostEqual(gains["tt"][3], 3.03)

    def test_missing_code_fails(self):
        with tempfile.TemporaryDirectory() as d:
            self.write_logs(d, drop=17)
            with self.assertRaisesRegex(MeasureError, "gdb_17"):
                plots.gain_steps(d)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaisesRegex(MeasureError, "missing"):
                plots.gain_steps(d)


class Responses(unittest.TestCase):
    def test_missing_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaisesRegex(MeasureError, "response_0.dat: missing"):
                plots.responses(d)


class Settling(unittest.TestCase):
    def test_slowest_change_is_picked_in_either_order(self):
        print("datasheet plots: the slowest of two gain changes, both orders")
        fast, slow = 10e-9, 30e-9
        for taus in ((fast, slow), (slow, fast)):
            t, vod, gain = settling_record([(3, 0.10, 0), (4, 0.12, taus[0]), (5, 0.14, taus[1])])
            a, b, t0, _, ts, final = plots.slowest_change(t, vod, gain)
            which = 0 if taus[0] > taus[1] else 1
            self.assertEqual((a, b), ((3, 4), (4, 5))[which])
            self.assertAlmostEqual(final, (0.12, 0.14)[which], places=6)
            expect = time_to_band((0.10, 0.12)[which], (0.12, 0.14)[which], slow)
            self.assertAlmostEqual(ts, expect, delta=2 * STEP)

    def test_swap_stretch_is_left_out(self):
        t, vod, gain = settling_record([(14, 0.1, 0), (-1, 0.1, 0), (15, 0.2, 50e-9)])
        with self.assertRaisesRegex(MeasureError, "no gain change"):
            plots.gain_changes(t, gain)

    def test_flat_record_has_no_change(self):
        t, vod, gain = settling_record([(7, 0.1, 0)])
        with self.assertRaises(MeasureError):
            plots.slowest_change(t, vod, gain)


class Wakes(unittest.TestCase):
    def record(self):
        """en high 0-1 us (before cal_done), low, then high from 3 us with an exponential."""
        t, vod, en, done = [], [], [], []
        tau, final = 100e-9, 0.25
        for k in range(6000):
            x = k * STEP
            t.append(x)
            on = x < 1e-6 or x >= 3e-6
            en.append(1.0 if on else 0.0)
            done.append(1.0 if x >= 2e-6 else 0.0)
            vod.append(final * (1 - math.exp(-(x - 3e-6) / tau)) if x >= 3e-6 else 0.0)
        return t, vod, en, done, tau, final

    def test_only_wakes_after_calibration(self):
        print("datasheet plots: wake records after cal_done")
        t, vod, en, done, tau, final = self.record()
        records = plots.wake_records(t, vod, en, done)
        self.assertEqual(len(records), 1)
        start, end, ts, got = records[0]
        self.assertAlmostEqual(start, 3e-6, delta=STEP)
        self.assertAlmostEqual(got, final, places=4)
        self.assertAlmostEqual(ts, tau * math.log(100), delta=2 * STEP)

    def test_no_wake_after_calibration_fails(self):
        t, vod, en, done, _, _ = self.record()
        with self.assertRaisesRegex(MeasureError, "no enable edge"):
            plots.wake_records(t, vod, en, [0.0] * len(t))


class Window(unittest.TestCase):
    def test_cuts_every_column(self):
        tw, (a, b) = plots.window([0, 1, 2, 3], [[10, 11, 12, 13], [5, 6, 7, 8]], 1, 2)
        self.assertEqual((tw, a, b), ([1, 2], [11, 12], [6, 7]))

    def test_empty_window_fails(self):
        with self.assertRaises(MeasureError):
            plots.window([0, 1, 2], [[0, 0, 0]], 5, 6)


class Offsets(unittest.TestCase):
    def write(self, text):
        f = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        f.write(text)
        f.close()
        self.addCleanup(os.unlink, f.name)
        return f.name

    def test_reads_rows(self):
        print("datasheet plots: residual offset table")
        path = self.write("# made by the yield bench\ncorner,sample,gain,offset_mv\n"
                          "tt,1,0,-1.25\nss_hot,7,28,3.5\n")
        self.assertEqual(plots.read_offsets(path), [("tt", "1", 0, -1.25), ("ss_hot", "7", 28, 3.5)])

    def test_missing_file_fails_clearly(self):
        with self.assertRaisesRegex(MeasureError, "missing.*offset_mv"):
            plots.read_offsets("/nonexistent/yield_offsets.csv")

    def test_missing_column_fails(self):
        path = self.write("corner,sample,offset_mv\ntt,1,0.5\n")
        with self.assertRaisesRegex(MeasureError, "gain"):
            plots.read_offsets(path)

    def test_garbled_number_fails(self):
        path = self.write("corner,sample,gain,offset_mv\ntt,1,4,0.5x\n")
        with self.assertRaisesRegex(MeasureError, "not a number"):
            plots.read_offsets(path)

    def test_gain_out_of_range_fails(self):
        path = self.write("corner,sample,gain,offset_mv\ntt,1,29,0.5\n")
        with self.assertRaisesRegex(MeasureError, "outside"):
            plots.read_offsets(path)

    def test_header_only_fails(self):
        path = self.write("corner,sample,gain,offset_mv\n")
        with self.assertRaisesRegex(MeasureError, "no rows"):
            plots.read_offsets(path)


class Provenance(unittest.TestCase):
    def test_missing_results_fail(self):
        with self.assertRaisesRegex(MeasureError, "datasheet-runs"):
            plots.provenance("/nonexistent/datasheet.csv")


if __name__ == "__main__":
    unittest.main()

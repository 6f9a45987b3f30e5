"""Short tests of the bench measurements (measure/): known answers tight enough to catch a factor
of 2 or a swapped sign, the worst picked whichever order the cases come in, and missing or garbled
input failing. Run: python3 -m unittest discover -s tests/measure -t .
"""
import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest

from measure import bw, calib, common, gain, loop, settle, supply, wake
from measure.common import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def write(folder, name, header, rows):
    with open(os.path.join(folder, name), "w") as f:
        f.write(" ".join(header) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.12e}" for x in r) + "\n")


class ReadTable(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.d = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def test_reads_columns_by_name(self):
        write(self.d, "a.dat", ["time", "x", "y"], [(0, 1, 2), (1, 3, 4)])
        t = common.read_table(os.path.join(self.d, "a.dat"), ["time", "y"])
        self.assertEqual(t["y"], [2.0, 4.0])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            common.read_table(os.path.join(self.d, "none.dat"), ["time"])

    def test_missing_column_fails(self):
        write(self.d, "a.dat", ["time", "x"], [(0, 1), (1, 2)])
        with self.assertRaises(MeasureError):
            common.read_table(os.path.join(self.d, "a.dat"), ["time", "y"])

    def test_garbled_number_fails(self):
        with open(os.path.join(self.d, "a.dat"), "w") as f:
            f.write("time x\n0 1\n1 abc\n")
        with self.assertRaises(MeasureError):
            common.read_table(os.path.join(self.d, "a.dat"), ["time", "x"])

    def test_ragged_row_fails(self):
        with open(os.path.join(self.d, "a.dat"), "w") as f:
            f.write("time x\n0 1\n1\n")
        with self.assertRaises(MeasureError):
            common.read_table(os.path.join(self.d, "a.dat"), ["time", "x"])

    def test_complex_pair_refused(self):
        write(self.d, "a.dat", ["frequency", "v", "v"], [(1, 1, 0), (2, 1, 0)])
        with self.assertRaises(MeasureError):
            common.read_table(os.path.join(self.d, "a.dat"), ["frequency", "v"])

    def test_log_value_missing_fails(self):
        with open(os.path.join(self.d, "run.log"), "w") as f:
            f.write("gdb_0 = 0.1\n")
        with self.assertRaises(MeasureError):
            common.read_log_values(os.path.join(self.d, "run.log"), ["gdb_0", "gdb_1"])


class Gain(unittest.TestCase):
    def test_worst_error_either_order(self):
        g = {k: k + 0.01 for k in range(29)}
        g[3] = 3.25
        self.assertAlmostEqual(gain.gain_error(g), 0.25)
        g[3], g[27] = 3.0, 26.6
        self.assertAlmostEqual(gain.gain_error(g), 0.4)

    def test_sign_counts(self):
        g = {k: float(k) for k in range(29)}
        g[10] = 9.5
        self.assertAlmostEqual(gain.gain_error(g), 0.5)

    def test_missing_code_fails(self):
        with self.assertRaises(MeasureError):
            gain.gain_error({k: float(k) for k in range(28)})

    def test_step_from_source(self):
        # the old input resistances: 14 -> 15 steps 1.25 dB, every other step 1 dB
        s = {k: k - 0.39 + (0.0 if k <= 14 else -0.87) for k in range(29)}
        self.assertAlmostEqual(gain.step_error(s), 0.87)
        s = {k: float(k) for k in range(29)}
        s[5], s[20] = 5.1, 19.7
        self.assertAlmostEqual(gain.step_error(s), 0.3)
        s[5], s[20] = 4.7, 20.1
        self.assertAlmostEqual(gain.step_error(s), 0.3)

    def test_step_missing_code_fails(self):
        with self.assertRaises(MeasureError):
            gain.step_error({k: float(k) for k in range(28)})

    def test_from_log(self):
        with tempfile.TemporaryDirectory() as d:
            with open(os.path.join(d, "run.log"), "w") as f:
                for k in range(29):
                    f.write(f"gdb_{k} = {k + (0.2 if k == 28 else 0.0)}\n")
                    f.write(f"gsdb_{k} = {k - 0.4 - (0.25 if k >= 15 else 0.0)}\n")
            out = subprocess.run([sys.executable, "-m", "measure.gain", d], cwd=ROOT,
                                 capture_output=True, text=True)
            self.assertEqual(out.returncode, 0)
            self.assertIn("err_db = 0.2", out.stdout)
            self.assertIn("step_err_db = 0.25", out.stdout)

    def test_log_without_source_gain_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with open(os.path.join(d, "run.log"), "w") as f:
                for k in range(29):
                    f.write(f"gdb_{k} = {k}\n")
            out = subprocess.run([sys.executable, "-m", "measure.gain", d], cwd=ROOT,
                                 capture_output=True, text=True)
            self.assertNotEqual(out.returncode, 0)


class Bandwidth(unittest.TestCase):
    def pole(self, fp, a0=25.0):
        f = [1e5 * 10 ** (i / 50) for i in range(200)]
        return f, [a0 / abs(1 + 1j * x / fp) for x in f]

    def test_single_pole(self):
        f, m = self.pole(7e6)
        self.assertAlmostEqual(bw.bandwidth(f, m) / 7e6, 1.0, delta=0.01)

    def test_factor_two_seen(self):
        f, m = self.pole(3.5e6)
        self.assertLess(bw.bandwidth(f, m), 4e6)

    def test_no_crossing_fails(self):
        f = [1e5, 1e6, 1e7]
        with self.assertRaises(MeasureError):
            bw.bandwidth(f, [1.0, 1.0, 0.9])


def two_pole(f, a0, p1, p2):
    s = [1j * x for x in f]
    return [a0 / ((1 + x / (2 * math.pi * p1)) * (1 + x / (2 * math.pi * p2))) for x in s]


def exact_pm(a0, p1, p2):
    lo, hi = 1.0, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        t = two_pole([mid], a0, p1, p2)[0]
        lo, hi = (mid, hi) if abs(t) > 1 else (lo, mid)
    return 180 + math.degrees(cmath.phase(two_pole([lo], a0, p1, p2)[0]))


class Loop(unittest.TestCase):
    f = [1e3 * 10 ** (i / 40) for i in range(281)]

    def test_phase_margin_known(self):
        t = two_pole(self.f, 1000, 1e5, 5e7)
        pm = loop.phase_margin(self.f, t)
        self.assertAlmostEqual(pm, exact_pm(1000, 1e5, 5e7), delta=0.5)
        self.assertAlmostEqual(pm, 38.8, delta=1.0)      # the second pole at half the crossing

    def test_second_pole_lower_is_worse(self):
        a = loop.phase_margin(self.f, two_pole(self.f, 1000, 1e5, 5e7))
        b = loop.phase_margin(self.f, two_pole(self.f, 1000, 1e5, 2.5e7))
        self.assertLess(b, a - 10)

    def test_positive_feedback_fails(self):
        t = [-x for x in two_pole(self.f, 1000, 1e5, 5e7)]
        with self.assertRaises(MeasureError):
            loop.phase_margin(self.f, t)

    def test_tian_recovers_loaded_loop(self):
        # driver with loop transmission a and output impedance Zo into a load Zi (r = Zo/Zi)
        a = two_pole(self.f, 1000, 1e5, 5e7)
        r = [0.3 + 0.1j] * len(a)
        tv = [x + y for x, y in zip(a, r)]
        ti = [(1 + x) / y for x, y in zip(a, r)]
        vf = [1.0] * len(a)
        vo = [-x for x in tv]
        ir = [x / (1 + x) for x in ti]
        t = loop.tian(vo, vf, ir)
        for got, x, y in zip(t, a, r):
            self.assertAlmostEqual(abs(got - x / (1 + y)) / abs(x / (1 + y)), 0, delta=1e-9)

    def test_closed_loop_form(self):
        t = two_pole(self.f, 1000, 1e5, 5e7)
        h = [x / (1 + x) for x in t]
        back = loop.from_closed_loop(h)
        self.assertAlmostEqual(loop.phase_margin(self.f, back), loop.phase_margin(self.f, t), delta=1e-6)

    def test_worst_of_loops_either_order(self):
        with tempfile.TemporaryDirectory() as d:
            good = two_pole(self.f, 1000, 1e5, 5e7)
            bad = two_pole(self.f, 1000, 1e5, 2e7)
            names = loop.EXPECTED
            for k, n in enumerate(names):
                t = bad if k == 4 else good
                h = [x / (1 + x) for x in t]
                write(d, f"loop_{n}_h.dat", ["frequency", "h_re", "h_im"],
                      [(f, x.real, x.imag) for f, x in zip(self.f, h)])
            out = subprocess.run([sys.executable, "-m", "measure.loop", d], cwd=ROOT,
                                 capture_output=True, text=True)
            self.assertEqual(out.returncode, 0, out.stdout + out.stderr)
            vals = dict(l.split(" = ") for l in out.stdout.strip().splitlines())
            self.assertAlmostEqual(float(vals["pm_deg"]), float(vals["pm_" + names[4]]), places=3)
            self.assertLess(float(vals["pm_deg"]), float(vals["pm_" + names[0]]) - 5)

    def test_missing_loop_fails(self):
        with tempfile.TemporaryDirectory() as d:
            out = subprocess.run([sys.executable, "-m", "measure.loop", d], cwd=ROOT,
                                 capture_output=True, text=True)
            self.assertEqual(out.returncode, 2)


def exp_record(t0, t1, v0, v1, tau, dt=1e-9):
    t, v = [], []
    n = int(round((t1 - t0) / dt))
    for i in range(n + 1):
        x = t0 + i * dt
        t.append(x)
        v.append(v1 + (v0 - v1) * math.exp(-(x - t0) / tau))
    return t, v


class Settle(unittest.TestCase):
    def test_known_exponential_at_0db(self):
        # 0 dB: 20 mV final, step from 18 mV: band 0.2 mV, t = tau ln(2 mV / 0.2 mV)
        t, v = exp_record(0, 1e-6, 0.018, 0.020, 20e-9)
        ts, final = common.settle_time(t, v, 0, 1e-6)
        self.assertAlmostEqual(final, 0.020, delta=1e-6)
        self.assertAlmostEqual(ts, 20e-9 * math.log(10), delta=1.5e-9)

    def test_band_is_relative_to_final(self):
        t, v = exp_record(0, 1e-6, 0.36, 0.40, 20e-9)
        ts, _ = common.settle_time(t, v, 0, 1e-6)
        self.assertAlmostEqual(ts, 20e-9 * math.log(0.04 / 0.004), delta=1.5e-9)

    def test_negative_final(self):
        t, v = exp_record(0, 1e-6, -0.018, -0.020, 20e-9)
        ts, _ = common.settle_time(t, v, 0, 1e-6)
        self.assertAlmostEqual(ts, 20e-9 * math.log(10), delta=1.5e-9)

    def test_unsettled_gives_record(self):
        # still drifting 5% across the last tenth: not settled within the record
        t = [i * 1e-9 for i in range(301)]
        v = [0.02 * (0.5 + x / 300e-9) for x in t]
        ts, _ = common.settle_time(t, v, 0, 300e-9)
        self.assertAlmostEqual(ts, 300e-9, delta=1e-12)

    def gain_record(self, taus, codes):
        prev = 0.02 * 10 ** (codes[0] / 20)
        t = [i * 1e-9 for i in range(200)]
        v = [prev] * 200
        g = [codes[0]] * 200
        for tau, c in zip(taus, codes[1:]):
            fin = 0.02 * 10 ** (c / 20)
            tt, vv = exp_record(t[-1] + 1e-9, t[-1] + 601e-9, prev, fin, tau)
            t += tt
            v += vv
            g += [c] * len(tt)
            prev = fin
        return t, v, g

    def test_worst_change_either_order(self):
        t, v, g = self.gain_record([10e-9, 40e-9], [5, 6, 7])
        (ts, a, b), n = settle.settling(t, v, g)
        self.assertEqual((a, b, n), (6, 7, 2))
        t, v, g = self.gain_record([40e-9, 10e-9], [5, 6, 7])
        (ts2, a, b), n = settle.settling(t, v, g)
        self.assertEqual((a, b), (5, 6))
        self.assertAlmostEqual(ts, ts2, delta=2e-9)

    def test_marked_stretch_skipped(self):
        # 5 -> 6 slow (40 ns), then a marked stretch (-1) and a jump to 14 that is not measured,
        # then 14 -> 15 fast: the worst is 5 -> 6, and two changes count
        t, v, g = self.gain_record([40e-9, 300e-9, 300e-9, 10e-9], [5, 6, -1, 14, 15])
        (ts, a, b), n = settle.settling(t, v, g)
        self.assertEqual((a, b, n), (5, 6, 2))

    def test_not_adjacent_fails(self):
        t, v, g = self.gain_record([10e-9, 10e-9], [5, 7, 8])
        with self.assertRaises(MeasureError):
            settle.settling(t, v, g)


class Wake(unittest.TestCase):
    def test_wakes_after_calibration_only(self):
        t, v = exp_record(0, 2e-6, 0.0, 0.5, 50e-9)
        en = [1.0 if x >= 0.5e-6 else 0.0 for x in t]
        cd = [1.0] * len(t)
        # output starts at en: rebuild so the exponential begins at the edge
        v = [0.0 if x < 0.5e-6 else 0.5 - 0.5 * math.exp(-(x - 0.5e-6) / 50e-9) for x in t]
        res = wake.wake_times(t, v, en, cd)
        self.assertEqual(len(res), 1)
        self.assertAlmostEqual(res[0], 50e-9 * math.log(100), delta=2e-9)
        with self.assertRaises(MeasureError):
            wake.wake_times(t, v, en, [0.0] * len(t))

    def test_powerdown_levels(self):
        t = [k * 1e-8 for k in range(600)]
        # en high to 1 us, low to 3 us, high to 4 us, low to the end; outputs settle while low
        en = [0.0 if 1e-6 <= x < 3e-6 or x >= 4e-6 else 1.0 for x in t]
        vod = [0.2e-3 if 1e-6 <= x < 3e-6 else (-0.7e-3 if x >= 4e-6 else 0.05) for x in t]
        cm = [0.31 if 1e-6 <= x < 3e-6 else (0.27 if x >= 4e-6 else 0.5) for x in t]
        levels = wake.powerdown_levels(t, vod, cm, en, [1.0] * len(t))
        self.assertEqual(len(levels), 2)
        self.assertAlmostEqual(levels[0][0], 0.2e-3, delta=1e-12)
        self.assertAlmostEqual(levels[1][1], 0.27, delta=1e-12)
        # a power-down before the calibration is done is not one of them
        late = [0.0 if x < 2e-6 else 1.0 for x in t]
        self.assertEqual(len(wake.powerdown_levels(t, vod, cm, en, late)), 1)
        with self.assertRaises(MeasureError):
            wake.powerdown_levels(t, vod, cm, en, [0.0] * len(t))


class Supply(unittest.TestCase):
    def record(self, spans, step=1e-9):
        """(en, duration, current in the first half, current in the second half) per span."""
        t, en, idd = [], [], []
        start = 0.0
        for level, length, first, second in spans:
            n = round(length / step)
            for k in range(n):
                t.append(start + k * step)
                en.append(float(level))
                idd.append(first if k < n // 2 else second)
            start += n * step
        return t, idd, en

    def test_known_currents(self):
        t, idd, en = self.record([(0, 1e-6, 9e-6, 1.0e-6), (1, 1.2e-6, 1e-3, 3.1e-3),
                                  (0, 2e-6, 40e-6, 1.5e-6), (1, 0.4e-6, 2e-3, 2.5e-3),
                                  (0, 2e-6, 30e-6, 0.7e-6)])
        a, down = supply.supply(t, idd, en)
        self.assertAlmostEqual(a, 3.1e-3, delta=1e-9)
        self.assertEqual(len(down), 3)
        for got, want in zip(down, (1.0e-6, 1.5e-6, 0.7e-6)):
            self.assertAlmostEqual(got, want, delta=1e-12)

    def test_longest_active_span_counts(self):
        t, idd, en = self.record([(0, 1e-6, 0, 1e-6), (1, 0.3e-6, 5e-3, 5e-3),
                                  (0, 1e-6, 0, 1e-6), (1, 1.5e-6, 2e-3, 2e-3), (0, 1e-6, 0, 1e-6)])
        self.assertAlmostEqual(supply.supply(t, idd, en)[0], 2e-3, delta=1e-9)

    def test_worst_window_in_either_order(self):
        for order in ((0.2e-6, 1.9e-6), (1.9e-6, 0.2e-6)):
            t, idd, en = self.record([(1, 1e-6, 3e-3, 3e-3), (0, 1e-6, 0, order[0]),
                                      (1, 0.2e-6, 3e-3, 3e-3), (0, 1e-6, 0, order[1])])
            self.assertAlmostEqual(max(supply.supply(t, idd, en)[1]), 1.9e-6, delta=1e-12)

    def test_needs_both_states(self):
        t = [0.0, 1e-6, 2e-6]
        with self.assertRaises(MeasureError):
            supply.supply(t, [1e-3] * 3, [1.0] * 3)
        with self.assertRaises(MeasureError):
            supply.supply(t, [1e-6] * 3, [0.0] * 3)

    def test_record_without_en_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "supply.dat"), "w") as f:
                f.write("time idd\n0 1e-3\n1e-6 1e-3\n")
            with self.assertRaises(MeasureError):
                supply.run(folder)


class Calib(unittest.TestCase):
    def record(self, offsets, gains_db, shorts=(1e-3, 2e-3, 3e-3)):
        d = {c: [] for c in calib.COLS}
        t = 0.0
        dt = 2e-9

        def add(n, **kw):
            nonlocal t
            for _ in range(n):
                row = dict(vod=0.0, vid=0.0, gain=0, step=0, caldone=0, sh1=0, sh2=0, shb=0,
                           vn1=0.0, vn2=0.0, vnb=0.0, ctb=60, ct2=70, ct1=64, cd1=30, cd2=64)
                row.update(kw)
                d["time"].append(t)
                for k, v in row.items():
                    d[k].append(float(v))
                t += dt
        add(100, sh1=1, sh2=1, shb=1, vn1=shorts[0], vn2=shorts[1], vnb=shorts[2])
        add(50)
        for g, off, gdb, d2 in zip((0, 14, 28), offsets, gains_db, (61, 64, 66)):
            add(200, caldone=1, gain=g, vod=off, vid=0.005, cd2=d2)
            add(200, caldone=1, gain=g, step=1, vod=off + 0.02 * 10 ** (gdb / 20),
                vid=0.025, cd2=d2)
        return d

    def test_known_offsets_and_gains(self):
        res, codes, sh = calib.analyse(self.record((1e-3, -4e-3, 2e-3), (0.1, 13.8, 28.0)))
        self.assertAlmostEqual(res[14][0], -4e-3, delta=1e-9)
        self.assertAlmostEqual(res[14][1], 13.8, delta=1e-6)
        self.assertAlmostEqual(res[0][1], 0.1, delta=1e-6)
        self.assertEqual(codes, {"tb": 60, "t2": 70, "t1": 64, "d1": 30, "d2_0": 61, "d2_1": 66})
        self.assertAlmostEqual(sh["shb"], 3e-3, delta=1e-12)

    def test_worst_offset_either_order(self):
        for offs in ((6e-3, 1e-3, 1e-3), (1e-3, 1e-3, -6e-3)):
            res, _, _ = calib.analyse(self.record(offs, (0, 14, 28)))
            self.assertAlmostEqual(max(abs(res[g][0]) for g in (0, 14, 28)), 6e-3, delta=1e-9)

    def test_missing_gain_fails(self):
        d = self.record((0, 0, 0), (0, 14, 28))
        d["gain"] = [0.0 if g == 28 else g for g in d["gain"]]
        with self.assertRaises(MeasureError):
            calib.analyse(d)

    def test_never_done_fails(self):
        d = self.record((0, 0, 0), (0, 14, 28))
        d["caldone"] = [0.0] * len(d["caldone"])
        with self.assertRaises(MeasureError):
            calib.analyse(d)


if __name__ == "__main__":
    unittest.main()

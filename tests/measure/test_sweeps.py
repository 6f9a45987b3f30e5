"""Tests of the sweep measurements and report."""
import importlib.util
import math
import os
import tempfile
import unittest

from measure import dac_steps, noise, ota_offset, sweep_runs
from measure.common import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
spec = importlib.util.spec_from_file_location("sweep_report",
                                              os.path.join(ROOT, "scripts", "sweep_report.py"))
sweep_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep_report)

IU = 15e-9
K_BOLTZMANN = 1.380649e-23


def write(folder, name, header, rows):
    with open(os.path.join(folder, name), "w") as f:
        f.write(" ".join(header) + "\n")
        for r in rows:
            f.write(" ".join(f"{x:.12e}" for x in r) + "\n")


def dac_table(extra=None):
    """Ideal DAC currents (2*code - 127)*IU for every DAC, with extra(name, code) added."""
    d = {"code": [float(c) for c in range(128)]}
    for n in dac_steps.DACS:
        d[f"i_{n}"] = [(2 * c - 127) * IU + (extra(n, c) if extra else 0.0) for c in range(128)]
        d[f"v_{n}p"] = [0.9] * 128
        d[f"v_{n}n"] = [0.8] * 128
    return d


class DacSteps(unittest.TestCase):
    def test_ideal_dac_has_unit_steps(self):
        f = dac_steps.figures(dac_table())
        self.assertAlmostEqual(f["t1_lsb_na"], 30.0, places=6)
        self.assertAlmostEqual(f["d2_mid_step_lsb"], 1.0, places=9)
        self.assertAlmostEqual(f["mid_step_err_lsb"], 0.0, places=9)
        self.assertAlmostEqual(f["tb_vout_min_v"], 0.8)

    def test_known_mid_step(self):
        # 12 nA more on every code from 64 up: LSB 30 nA + 12/127, mid step 42 nA
        f = dac_steps.figures(dac_table(lambda n, c: 12e-9 if n == "d1" and c >= 64 else 0.0))
        lsb = 30e-9 + 12e-9 / 127
        self.assertAlmostEqual(f["d1_lsb_na"], lsb * 1e9, places=6)
        self.assertAlmostEqual(f["d1_mid_step_lsb"], 42e-9 / lsb, places=6)
        self.assertAlmostEqual(f["mid_step_err_lsb"], 42e-9 / lsb - 1, places=6)
        self.assertEqual(f["d1_worst_step_code"], 63)

    def test_swapped_outputs_give_negative_lsb(self):
        d = dac_table()
        d["i_t2"] = [-x for x in d["i_t2"]]
        f = dac_steps.figures(d)
        self.assertAlmostEqual(f["t2_lsb_na"], -30.0, places=6)
        self.assertAlmostEqual(f["t2_mid_step_lsb"], 1.0, places=9)

    def test_worst_step_either_order(self):
        def bumps(a, b):
            # step 10 -> 11 short by a LSB, step 100 -> 101 long by b LSB (30 nA LSB)
            return lambda n, c: (-a * 30e-9 if c > 10 else 0.0) + (b * 30e-9 if c > 100 else 0.0)
        f = dac_steps.figures(dac_table(bumps(0.8, 0.5)))
        self.assertEqual(f["t1_worst_step_code"], 10)
        lsb = 30e-9 + (0.5 - 0.8) * 30e-9 / 127
        self.assertAlmostEqual(f["t1_worst_step_lsb"], (30e-9 - 0.8 * 30e-9) / lsb, places=6)
        f = dac_steps.figures(dac_table(bumps(0.5, 0.8)))
        self.assertEqual(f["t1_worst_step_code"], 100)

    def test_worst_mid_error_over_dacs_either_order(self):
        for a, b in ((0.3, 0.6), (0.6, 0.3)):
            f = dac_steps.figures(dac_table(
                lambda n, c: (a * 30e-9 if n == "t1" and c >= 64 else 0.0)
                + (-b * 30e-9 if n == "d2" and c >= 64 else 0.0)))
            lsb_t1 = 30e-9 + a * 30e-9 / 127
            lsb_d2 = 30e-9 - b * 30e-9 / 127
            want = max(abs((30e-9 + a * 30e-9) / lsb_t1 - 1), abs((30e-9 - b * 30e-9) / lsb_d2 - 1))
            self.assertAlmostEqual(f["mid_step_err_lsb"], want, places=6)
            self.assertGreater(f["mid_step_err_lsb"], 0.55)

    def test_missing_code_fails(self):
        d = dac_table()
        d["code"][40] = 41.0
        with self.assertRaises(MeasureError):
            dac_steps.figures(d)

    def test_short_sweep_fails(self):
        d = {k: v[:127] for k, v in dac_table().items()}
        with self.assertRaises(MeasureError):
            dac_steps.figures(d)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as t:
            with self.assertRaises(MeasureError):
                dac_steps.run(t)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as t:
            d = dac_table()
            cols = [c for c in d if c != "i_d1"]
            write(t, "dac_steps.dat", cols, list(zip(*[d[c] for c in cols])))
            with self.assertRaises(MeasureError):
                dac_steps.run(t)


def ota_table(vos, step, mid_error=0.0):
    """Offsets (V) of a linear trim at codes 0, 63, 64, 127, with the DAC's mid-code current off
    by mid_error (A) at 63 and 64; slope -step/(2*IU) V per A of trim current."""
    codes = list(ota_offset.CODES)
    cur = [(2 * c - 127) * IU + (mid_error if c in (63, 64) else 0.0) for c in codes]
    slope = step / (2 * IU)
    d = {"code": [float(c) for c in codes]}
    for n in ota_offset.OTAS:
        d[f"vi_{n}"] = [vos + slope * i for i in cur]
        d[f"i_{n}"] = cur
    return d


class OtaOffset(unittest.TestCase):
    def test_known_offset_and_step(self):
        f = ota_offset.figures(ota_table(2e-3, -0.2e-3))
        self.assertAlmostEqual(f["o1_vos_mv"], 2.0, places=9)
        self.assertAlmostEqual(f["o2_step_mv"], -0.2, places=9)
        self.assertAlmostEqual(f["ob_mid_step_mv"], -0.2, places=9)
        self.assertAlmostEqual(f["o1_span_mv"], 63.5 * 0.2, places=9)
        self.assertAlmostEqual(f["o1_mv_per_ua"], -0.2e-3 / (2 * IU) * 1e-3, places=9)

    def test_negative_offset_keeps_its_sign(self):
        f = ota_offset.figures(ota_table(-3e-3, -0.2e-3))
        self.assertAlmostEqual(f["o2_vos_mv"], -3.0, places=9)
        self.assertAlmostEqual(f["o2_span_mv"], 63.5 * 0.2, places=9)

    def test_dac_mid_error_kept_out_of_offset(self):
        f = ota_offset.figures(ota_table(1e-3, -0.2e-3, mid_error=5e-9))
        self.assertAlmostEqual(f["o1_vos_mv"], 1.0, places=9)
        self.assertAlmostEqual(f["o1_vos_mid_mv"], 1.0 + (-0.2 / (2 * IU)) * 5e-9, places=9)

    def test_wrong_codes_fail(self):
        d = ota_table(0, -0.2e-3)
        d["code"] = [0.0, 64.0, 63.0, 127.0]
        with self.assertRaises(MeasureError):
            ota_offset.figures(d)

    def test_dead_trim_fails(self):
        d = ota_table(1e-3, 0.0)
        with self.assertRaises(MeasureError):
            ota_offset.figures(d)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as t:
            with self.assertRaises(MeasureError):
                ota_offset.run(t)


def log_grid(lo, hi, per_decade):
    n = int(round(math.log10(hi / lo) * per_decade))
    return [lo * 10 ** (k / per_decade) for k in range(n + 1)]


class NoiseBench(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.d = self.tmp.name
        self.f = log_grid(1e3, 1e10, 20)

    def tearDown(self):
        self.tmp.cleanup()

    def files(self, densities, lsb_mv, gain=10.0, cmp_in=1e-9, poly=1.0, temp=300.0):
        """Flat spectra: set-up k at densities[k-1] V/rtHz, a comparator of flat gain."""
        write(self.d, "noise_cmp.dat", ["frequency", "onoise_spectrum", "inoise_spectrum"],
              [(f, gain * cmp_in, cmp_in) for f in self.f])
        for k, x in enumerate(densities, start=1):
            write(self.d, f"noise_s{k}.dat", ["frequency", "onoise_spectrum"],
                  [(f, x) for f in self.f])
        thermal = math.sqrt(4 * K_BOLTZMANN * temp * 1e4)
        write(self.d, "noise_rideal.dat", ["frequency", "onoise_spectrum"],
              [(f, thermal) for f in self.f[:10]])
        write(self.d, "noise_rpoly.dat", ["frequency", "onoise_spectrum"],
              [(f, thermal * math.sqrt(poly * 2)) for f in self.f[:10]])
        with open(os.path.join(self.d, "run.log"), "w") as g:
            for k, v in enumerate(lsb_mv, start=1):
                g.write(f"lsb_mv_s{k} = {v}\n")
            g.write("r_poly_ohm = 20000\nr_ideal_ohm = 10000\n")

    def test_power_of_white_noise(self):
        f = [1e3 * k for k in range(1, 1001)]
        self.assertAlmostEqual(noise.power(f, [1e-8] * len(f)), 1e-16 * (1e6 - 1e3), delta=1e-22)

    def test_power_of_a_pole_on_a_coarse_grid(self):
        # five points a decade: within 1 % of the analytic integral of a one-pole roll-off
        fp = 1e6
        f = [1e3 * 10 ** (k / 5) for k in range(36)]
        d = [1e-8 / math.sqrt(1 + (x / fp) ** 2) for x in f]
        want = 1e-16 * fp * (math.atan(f[-1] / fp) - math.atan(f[0] / fp))
        self.assertAlmostEqual(noise.power(f, d) / want, 1.0, delta=0.01)
        # a factor of 2 in the density is a factor of 4 in power
        self.assertAlmostEqual(noise.power(f, [2 * x for x in d]) / want, 4.0, delta=0.04)

    def test_power_of_flicker_noise(self):
        f = [1e3 * 10 ** (k / 5) for k in range(16)]
        d = [1e-6 / math.sqrt(x) for x in f]
        self.assertAlmostEqual(noise.power(f, d), 1e-12 * math.log(f[-1] / f[0]), delta=1e-18)

    def test_known_rms_and_lsb(self):
        band = 1e10 - 1e3
        self.files([1e-8, 2e-8, 1e-8, 1e-8, 1e-8, 4e-8], [-0.5, 5, 40, 5, 0.7, -0.7])
        f = noise.figures(self.d)
        own = 1e-9 * math.sqrt(band)
        self.assertAlmostEqual(f["cmp_gain"], 10.0)
        self.assertAlmostEqual(f["cmp_own_mv"], own * 1e3, places=9)
        self.assertAlmostEqual(f["s2_vga_mv"], 2e-8 * math.sqrt(band) * 1e3, places=9)
        total6 = math.hypot(4e-8 * math.sqrt(band), own)
        self.assertAlmostEqual(f["s6_total_mv"], total6 * 1e3, places=9)
        self.assertAlmostEqual(f["s6_lsb_mv"], 0.7)
        self.assertAlmostEqual(f["s6_noise_lsb"], total6 / 0.7e-3, places=6)
        self.assertEqual(f["noise_lsb_max_setup"], 6)
        self.assertAlmostEqual(f["poly_noise_ratio"], 1.0, places=9)

    def test_worst_setup_either_order(self):
        self.files([4e-8, 1e-8, 1e-8, 1e-8, 1e-8, 1e-8], [0.5, 5, 40, 5, 0.7, 0.7])
        self.assertEqual(noise.figures(self.d)["noise_lsb_max_setup"], 1)
        self.files([1e-8, 1e-8, 1e-8, 1e-8, 1e-8, 4e-8], [0.5, 5, 40, 5, 0.7, 0.7])
        self.assertEqual(noise.figures(self.d)["noise_lsb_max_setup"], 6)

    def test_preamp_roll_off_weights_vga_noise(self):
        self.files([1e-8] * 6, [1] * 6)
        # gain 10 below 1 MHz, 5 above: the VGA noise above 1 MHz counts a quarter
        write(self.d, "noise_cmp.dat", ["frequency", "onoise_spectrum", "inoise_spectrum"],
              [(f, (10 if f < 1e6 else 5) * 1e-9, 1e-9) for f in self.f])
        f = noise.figures(self.d)
        lo = [x for x in self.f if x < 1e6]
        hi = [x for x in self.f if x >= 1e6]
        a, b = lo[-1], hi[0]
        slope = math.log(0.25) / math.log(b / a)
        step = a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
        want = 1e-16 * ((lo[-1] - lo[0]) + 0.25 * (hi[-1] - hi[0]) + step)
        self.assertAlmostEqual(f["s1_vga_mv"], math.sqrt(want) * 1e3, places=9)

    def test_silent_poly_resistor_shows(self):
        self.files([1e-8] * 6, [1] * 6, poly=0.0)
        self.assertAlmostEqual(noise.figures(self.d)["poly_noise_ratio"], 0.0)

    def test_missing_setup_fails(self):
        self.files([1e-8] * 6, [1] * 6)
        os.remove(os.path.join(self.d, "noise_s3.dat"))
        with self.assertRaises(MeasureError):
            noise.figures(self.d)

    def test_missing_lsb_fails(self):
        self.files([1e-8] * 5, [1] * 5)
        with self.assertRaises(MeasureError):
            noise.figures(self.d)

    def test_other_frequencies_fail(self):
        self.files([1e-8] * 6, [1] * 6)
        write(self.d, "noise_s2.dat", ["frequency", "onoise_spectrum"],
              [(f * 1.01, 1e-8) for f in self.f])
        with self.assertRaises(MeasureError):
            noise.figures(self.d)

    def test_falling_frequencies_fail(self):
        with self.assertRaises(MeasureError):
            noise.power([1e3, 2e3, 1.5e3], [1e-8] * 3)


class SweepRuns(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.d = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def run_folder(self, name, seed=None, temp=27, run_log="x = 1\n", post_log=None):
        folder = os.path.join(self.d, name)
        os.makedirs(folder)
        with open(os.path.join(folder, "run.sp"), "w") as f:
            f.write(f"* run at tt\n.param MC_MM_SWITCH={1 if seed else 0}\n"
                    f".option seed={seed or 1} \n.temp {temp}\n.param vdd=1.62\n")
        if run_log is not None:
            with open(os.path.join(folder, "run.log"), "w") as f:
                f.write(run_log)
        if post_log is not None:
            with open(os.path.join(folder, "post.log"), "w") as f:
                f.write(post_log)
        return folder

    def test_good_run_reads_settings_and_figures(self):
        folder = self.run_folder("ss_cold_sample_110003", seed=110003, temp=-40,
                                 run_log="Note: Transient op started\nvos_mv = -1.25e+00\n"
                                         "Reference value : 1.0\n",
                                 post_log="a_mv = 2.5\nvos_mv = 3\n")
        row, figs, _ = sweep_runs.read_run(folder, has_post=True)
        self.assertEqual((row["corner"], row["temp"], row["vdd"], row["seed"]),
                         ("ss_cold", -40.0, 1.62, 110003))
        self.assertEqual(row["status"], "ok")
        self.assertEqual(row["op_fallbacks"], 1)
        self.assertEqual(figs, {"vos_mv": 3.0, "a_mv": 2.5})

    def test_nominal_run_has_no_seed(self):
        row, _, _ = sweep_runs.read_run(self.run_folder("tt_temp_-40.0", temp=-40), False)
        self.assertEqual((row["corner"], row["seed"]), ("tt", ""))

    def test_missing_post_log_is_a_failed_row(self):
        row, _, _ = sweep_runs.read_run(self.run_folder("tt_sample_1", seed=1), has_post=True)
        self.assertTrue(row["status"].startswith("failed"))

    def test_measure_error_is_a_failed_row(self):
        folder = self.run_folder("tt_sample_1", seed=1, post_log="measure error: x: missing\n")
        row, _, _ = sweep_runs.read_run(folder, has_post=True)
        self.assertIn("measure error", row["status"])

    def test_ngspice_error_is_a_failed_row(self):
        folder = self.run_folder("tt_sample_1", seed=1, run_log="Error: no such vector x\n")
        row, _, _ = sweep_runs.read_run(folder, has_post=False)
        self.assertTrue(row["status"].startswith("failed"))

    def test_run_without_figures_is_a_failed_row(self):
        row, _, _ = sweep_runs.read_run(self.run_folder("tt_sample_1", seed=1, run_log="hi\n"),
                                        has_post=False)
        self.assertEqual(row["status"], "failed: no figures")

    def test_wrong_count_fails(self):
        self.run_folder("tt_sample_1", seed=1)
        self.run_folder("tt")
        self.assertEqual(len(sweep_runs.collect(self.d, False, 1, 1)), 2)
        with self.assertRaises(MeasureError):
            sweep_runs.collect(self.d, False, 2, 0)
        with self.assertRaises(MeasureError):
            sweep_runs.collect(self.d, False, 1, 0)

    def test_missing_folder_fails(self):
        with self.assertRaises(MeasureError):
            sweep_runs.collect(os.path.join(self.d, "none"), False, 1, 0)

    def test_garbled_deck_fails(self):
        folder = self.run_folder("tt_sample_1", seed=1)
        with open(os.path.join(folder, "run.sp"), "w") as f:
            f.write("* nothing\n")
        with self.assertRaises(MeasureError):
            sweep_runs.read_run(folder, False)

    def test_netlist_hash_follows_content(self):
        os.makedirs(os.path.join(self.d, "n"))
        for name in ("ota.schematic.spice", "dac7.schematic.spice"):
            with open(os.path.join(self.d, "n", name), "w") as f:
                f.write("r1 a b 1k\n")
        h1 = sweep_runs.netlist_hash(os.path.join(self.d, "n"))
        self.assertRegex(h1, r"^dac7=[0-9a-f]{8} ota=[0-9a-f]{8}$")
        with open(os.path.join(self.d, "n", "ota.schematic.spice"), "w") as f:
            f.write("r1 a b 2k\n")
        h2 = sweep_runs.netlist_hash(os.path.join(self.d, "n"))
        self.assertEqual(h1.split()[0], h2.split()[0])
        self.assertNotEqual(h1.split()[1], h2.split()[1])
        with open(os.path.join(self.d, "n", "stage1_core.spice"), "w") as f:
            f.write("c1 a b 1f\n")
        self.assertRegex(sweep_runs.netlist_hash(os.path.join(self.d, "n")),
                         r" stage1_core\(layout\)=[0-9a-f]{8}$")
        with self.assertRaises(MeasureError):
            sweep_runs.netlist_hash(os.path.join(self.d, "none"))

    def test_table_has_provenance_header_and_rows(self):
        self.run_folder("tt_sample_2", seed=2, run_log="b = 2\na = 1\n")
        self.run_folder("tt_sample_1", seed=1, run_log="a = 3\n")
        rows = sweep_runs.collect(self.d, False, 2, 0)
        first = sweep_runs.provenance("x", "cmd", "abc", "0123")
        self.assertTrue(first.startswith("# generated by `make x`: cmd | commit abc | netlists 0123 | "))
        noted = sweep_runs.provenance("x", "cmd", "abc", "0123", note="an estimate")
        self.assertIn("| netlists 0123 | note: an estimate | ", noted)
        lines = sweep_runs.table(rows, first).splitlines()
        self.assertEqual(lines[0], first)
        self.assertEqual(lines[1], "corner,temp,vdd,seed,status,op_fallbacks,a,b")
        self.assertEqual(lines[2], "tt,27.0,1.62,1,ok,0,3,")
        self.assertEqual(lines[3], "tt,27.0,1.62,2,ok,0,1,2")


def results_file(folder, name, header, rows, first=None):
    with open(os.path.join(folder, name), "w") as f:
        f.write((first or "# generated by `make sweep-x`: cmd | commit abc | netlists 01 | date")
                + "\n")
        f.write(",".join(header) + "\n")
        for r in rows:
            f.write(",".join(str(x) for x in r) + "\n")


class SweepReport(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.d = self.tmp.name

    def tearDown(self):
        self.tmp.cleanup()

    def cmp_results(self, spread_tt, spread_ff):
        head = ["corner", "temp", "vdd", "seed", "status", "op_fallbacks", "vos_mv"]
        rows = [("tt", 27, 1.8, s, "ok", 0, v) for s, v in enumerate((-spread_tt, spread_tt), 1)]
        rows += [("ff_cold", -40, 1.98, s, "ok", 0, v)
                 for s, v in enumerate((-spread_ff, spread_ff), 1)]
        rows += [("ff_cold", -40, 1.98, 3, "failed: no figures", 0, "")]
        results_file(self.d, "cmp_offset.csv", head, rows)

    def test_statistics(self):
        self.assertAlmostEqual(sweep_report.sigma([1, 2, 3, 4]), math.sqrt(5 / 3))
        self.assertEqual(sweep_report.median([4, 1, 3]), 3)
        self.assertEqual(sweep_report.median([4, 1, 3, 2]), 2.5)

    def test_worst_corner_either_order(self):
        self.cmp_results(0.5, 2.0)
        text = "\n".join(sweep_report.section_cmp(self.d))
        self.assertIn("The worst corner by sigma is ff_cold", text)
        self.assertIn("| ff_cold | 2 | 0 | 2.83 | -2 | 2 | miss |", text)
        self.assertIn("failed: no figures", text)
        self.cmp_results(2.0, 0.5)
        self.assertIn("The worst corner by sigma is tt", "\n".join(sweep_report.section_cmp(self.d)))

    def calib_results(self, offsets):
        head = ["corner", "temp", "vdd", "seed", "status", "op_fallbacks", "offset_mv",
                "gain_err_db", "end_codes", "offset_0db_mv", "offset_14db_mv", "offset_28db_mv",
                "code_tb", "code_t2", "code_t1", "code_d1", "code_d2_0", "code_d2_1",
                "short1_mv", "short2_mv", "shortb_mv"]
        rows = [("tt", 27, 1.8, seed, "ok", 0, off, 0.1, 0) + (0,) * 3 + (64,) * 6 + (1,) * 3
                for seed, off in offsets]
        results_file(self.d, "calib.csv", head, rows)
        return "\n".join(sweep_report.section_calib(self.d))

    def test_calib_misses_either_order_without_nominal_run(self):
        for offs in ((1.0, 6.0, 4.0), (6.0, 4.0, 1.0)):
            text = self.calib_results([("", 9.0)] + list(zip((1, 2, 3), offs)))
            self.assertIn("| tt | 3 | 4 | 6 | 1 of 3 | 2 of 3 | 0.1 | 0 |", text)

    def test_missing_results_say_not_run(self):
        text = sweep_report.report(self.d)
        self.assertTrue(text.startswith("# Block sweeps"))
        self.assertIn("generated by scripts/sweep_report.py", text)
        self.assertEqual(text.count("Not run yet."), 7)

    def test_garbled_provenance_fails(self):
        self.cmp_results(1, 1)
        path = os.path.join(self.d, "cmp_offset.csv")
        with open(path) as f:
            body = f.read().split("\n", 1)[1]
        with open(path, "w") as f:
            f.write(body)
        with self.assertRaises(sweep_report.ReportError):
            sweep_report.report(self.d)

    def test_note_is_read(self):
        results_file(self.d, "cmp_offset.csv",
                     ["corner", "temp", "vdd", "seed", "status", "op_fallbacks", "vos_mv"],
                     [("tt", 27, 1.8, 1, "ok", 0, 1.0)],
                     first="# generated by `make x`: cmd | commit a | netlists b | note: est | d")
        t = sweep_report.Table(os.path.join(self.d, "cmp_offset.csv"))
        self.assertEqual((t.note, t.netlists, t.date), ("est", "b", "d"))

    def test_layout_cells_named(self):
        results_file(self.d, "cmp_offset.csv",
                     ["corner", "temp", "vdd", "seed", "status", "op_fallbacks", "vos_mv"],
                     [("tt", 27, 1.8, 1, "ok", 0, 1.0)],
                     first="# generated by `make x`: cmd | commit a | netlists ota=12 "
                           "stage1_core(layout)=34 | d")
        text = "\n".join(sweep_report.source(sweep_report.Table(
            os.path.join(self.d, "cmp_offset.csv"))))
        self.assertIn("Simulated from the extracted layout: stage1_core.", text)

    def test_garbled_value_fails(self):
        results_file(self.d, "cmp_offset.csv",
                     ["corner", "temp", "vdd", "seed", "status", "op_fallbacks", "vos_mv"],
                     [("tt", 27, 1.8, 1, "ok", 0, "abc")])
        with self.assertRaises(sweep_report.ReportError):
            sweep_report.section_cmp(self.d)

    def test_main_fails_without_results_folder(self):
        self.assertEqual(sweep_report.main(["x", os.path.join(self.d, "none"),
                                            os.path.join(self.d, "out.md")]), 2)


if __name__ == "__main__":
    unittest.main()

"""Tests of the logic bench's expectations and log readers"""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(
    os.path.abspath(__file__)))), "benches", "logic"))
import logic_bench as lb  # noqa: E402

LSB = 1e-3


def line(crossing, slope=-LSB):
    """DC points of a linear step: zero at the given (fractional) code."""
    return {c: slope * (c - crossing) for c in range(128)}


def log(points):
    return "".join(f"point_{c} = {v:.6e}\n" for c, v in points.items())


REPORT = "sar_ctrl_check: failures {} starts 3 completed 2 abandoned 1 gains 4 pushed 48\n"


class Points(unittest.TestCase):
    def setUp(self):
        print(f"test_logic_bench: {self._testMethodName}", flush=True)

    def test_known_points(self):
        pts = lb.read_points("noise\n" + log(line(40.5)) + "more\n")
        self.assertEqual(len(pts), 128)
        self.assertAlmostEqual(pts[0], 40.5e-3, places=9)
        self.assertAlmostEqual(pts[127], -86.5e-3, places=9)

    def test_progress_carriage_returns(self):
        text = log(line(40.5)).replace("point_7 =", "Reference value : 1e-6\rpoint_7 =")
        self.assertAlmostEqual(lb.read_points(text)[7], 33.5e-3, places=9)

    def test_missing_point_fails(self):
        pts = line(40.5)
        del pts[77]
        with self.assertRaises(lb.BenchError):
            lb.read_points(log(pts))

    def test_garbled_point_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_points(log(line(40.5)).replace("point_9 = ", "point_9 = x"))
        with self.assertRaises(lb.BenchError):
            lb.read_points(log(line(40.5)).replace("point_9 = ", "point_9 = nan"))

    def test_repeated_point_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_points(log(line(40.5)) + "point_3 = 1e-3\n")

    def test_empty_log_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_points("")


class Search(unittest.TestCase):
    def setUp(self):
        print(f"test_logic_bench: {self._testMethodName}", flush=True)

    def test_falling_sense(self):
        sense, trials, code = lb.search(line(40.5), 0.0, 50e-6)
        self.assertEqual(sense, 0)
        self.assertEqual(code, 40)
        self.assertEqual([t for t, _ in trials], [64, 32, 48, 40, 44, 42, 41])
        self.assertEqual([a for _, a in trials], [0, 1, 0, 1, 0, 0, 0])

    def test_rising_sense(self):
        sense, trials, code = lb.search(line(90.5, slope=LSB), 0.0, 50e-6)
        self.assertEqual(sense, 1)
        self.assertEqual(code, 90)
        self.assertEqual([t for t, _ in trials], [64, 96, 80, 88, 92, 90, 91])

    def test_trip_moves_the_code(self):
        self.assertEqual(lb.search(line(40.5), 10.0 * LSB, 50e-6)[2], 30)
        self.assertEqual(lb.search(line(40.5), -10.0 * LSB, 50e-6)[2], 50)

    def test_ends(self):
        self.assertEqual(lb.search(line(200.5), 0.0, 50e-6)[2], 127)
        self.assertEqual(lb.search(line(-70.5), 0.0, 50e-6)[2], 0)

    def test_decision_inside_margin_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.search(line(41.02), 0.0, 50e-6)
        self.assertEqual(lb.search(line(41.06), 0.0, 50e-6)[2], 41)

    def test_unsettled_share_is_charged(self):
        # the tightest is trial 86 after 84: 0.3 mV from its trip, 2 mV stepped
        pts = line(85.7)
        self.assertEqual(lb.search(pts, 0.0, 50e-6, 0.12)[2], 85)
        with self.assertRaises(lb.BenchError):
            lb.search(pts, 0.0, 50e-6, 0.13)

    def test_first_decision_charged_from_before(self):
        pts = line(62.5)
        self.assertEqual(lb.search(pts, 0.0, 50e-6, 0.2)[2], 62)
        self.assertEqual(lb.search(pts, 0.0, 50e-6, 0.1, before=0.5)[2], 62)
        with self.assertRaises(lb.BenchError):
            lb.search(pts, 0.0, 50e-6, 0.2, before=0.5)

    def test_flat_points_fail(self):
        with self.assertRaises(lb.BenchError):
            lb.search({c: 1e-3 for c in range(128)}, 0.0, 50e-6)


class Residue(unittest.TestCase):
    def setUp(self):
        print(f"test_logic_bench: {self._testMethodName}", flush=True)

    def test_step3_is_the_slow_one(self):
        p = lb.nominal()
        shares = [lb.residue(p, s) / lb.HEADROOM for s in range(6)]
        self.assertAlmostEqual(shares[2], 0.050, delta=0.002)
        self.assertAlmostEqual(shares[1], 0.0104, delta=0.0005)
        for s in (0, 3, 4, 5):
            self.assertLess(shares[s], 1e-4)

    def test_slower_opamp_leaves_more(self):
        p = lb.nominal()
        p["gbw_1"] = 5e7
        self.assertGreater(lb.residue(p, 2), 3 * lb.residue(lb.nominal(), 2))


class Votes(unittest.TestCase):
    def setUp(self):
        print(f"test_logic_bench: {self._testMethodName}", flush=True)

    def test_strobes_by_step(self):
        self.assertEqual([len(lb.decisions(s)) for s in range(6)], [15, 7, 7, 15, 23, 23])
        self.assertEqual(lb.STROBES, 90)
        self.assertEqual(lb.calibration_clocks(), 108)

    def test_single_strobes_first(self):
        self.assertEqual(lb.decisions(1), [(b, 0) for b in range(6, -1, -1)])
        d = lb.decisions(4)
        self.assertEqual(d[:4], [(6, 0), (5, 0), (4, 0), (3, 1)])
        self.assertEqual(d[7:9], [(3, 5), (2, 1)])
        self.assertEqual(d[-1], (0, 5))
        self.assertEqual(lb.decisions(0)[4:7], [(2, 0), (1, 1), (1, 2)])

    def test_pushed_bits(self):
        bits = lb.pushed_bits(0b10001)
        self.assertEqual(len(bits), 12)
        self.assertEqual(bits[:3], [(0, 1, 2), (0, 0, 2), (3, 1, 2)])
        self.assertIn((4, 3, 2), bits)
        self.assertIn((5, 2, 2), bits)
        self.assertNotIn(1, [s for s, _, _ in bits])
        self.assertEqual(sum(n for _, _, n in lb.pushed_bits(0b00100)), 12)


class Plan(unittest.TestCase):
    def setUp(self):
        print(f"test_logic_bench: {self._testMethodName}", flush=True)

    def expected(self):
        strobes = []
        for step in range(6):
            for k, (_, vote) in enumerate(lb.decisions(step)):
                strobes.append(([64, 64, 64, 64, 64], (step + k) % 2, step, vote))
        return {"finals": [1, 2, 3, 4, 5, 126], "strobes": strobes}

    def words(self, text):
        out = []
        for ln in text.splitlines():
            out += [int(w, 16) for w in ln.split("//")[0].split()]
        return out

    def strobe(self, w, n):
        return w[11 + 11 * n:22 + 11 * n]

    def test_layout(self):
        w = self.words(lb.plan_text(self.expected(), 3, 2, 1, True, 0b10001))
        self.assertEqual(len(w), 11 + 11 * 90)
        self.assertEqual(w[:11], [3, 2, 1, 1, 17, 1, 2, 3, 4, 5, 126])
        self.assertEqual(self.strobe(w, 0)[6:], [0b001, 0, 0b111, 0, 0])
        self.assertEqual(self.strobe(w, 14)[6:], [0b001, 0, 0b111, 0, 5])
        self.assertEqual(self.strobe(w, 15)[6:], [0b001, 14, 0b110, 1, 0])
        self.assertEqual(self.strobe(w, 22)[5:], [0, 0b100, 14, 0b100, 2, 0])
        self.assertEqual(self.strobe(w, 47)[6:], [0b001, 14, 0b000, 4, 1])
        self.assertEqual(self.strobe(w, 67)[6:], [0b010, 14, 0b000, 5, 0])
        self.assertEqual(self.strobe(w, 89)[6:], [0b010, 14, 0b000, 5, 5])

    def test_comment_counts_within_step(self):
        text = lb.plan_text(self.expected(), 1, 1, 0, False, 0)
        self.assertIn("// step 5 strobe 22", text)
        self.assertNotIn("strobe 23", text)

    def test_short_plan_fails(self):
        exp = self.expected()
        exp["strobes"] = exp["strobes"][:-1]
        with self.assertRaises(lb.BenchError):
            lb.plan_text(exp, 1, 1, 0, False, 0)


class Report(unittest.TestCase):
    def setUp(self):
        print(f"test_logic_bench: {self._testMethodName}", flush=True)

    def test_known_report(self):
        r = lb.read_report("x\n Reference value : 2e-05\r" + REPORT.format(7) + "end\n")
        self.assertEqual(r, {"failures": 7, "starts": 3, "completed": 2, "abandoned": 1,
                             "gains": 4, "pushed": 48})

    def test_missing_report_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_report("sar_ctrl_check: FAIL 10 ns: something\n")

    def test_two_reports_fail(self):
        with self.assertRaises(lb.BenchError):
            lb.read_report(REPORT.format(0) + REPORT.format(0))

    def test_garbled_report_fails(self):
        with self.assertRaises(lb.BenchError):
            lb.read_report(REPORT.format("x"))
        with self.assertRaises(lb.BenchError):
            lb.read_report(REPORT.format(0).replace(" pushed 48", ""))


class Timeline(unittest.TestCase):
    def setUp(self):
        print(f"test_logic_bench: {self._testMethodName}", flush=True)

    def test_changes_before_rising_edges(self):
        t = lb.Timeline().at(3).set("en", 1).wait(2).set("en", 0)
        self.assertEqual(t.source("en"), "v_en en 0 pwl(0 0 6.5e-07 0 6.51e-07 1.8 "
                                         "1.05e-06 1.8 1.051e-06 0)")
        self.assertEqual(t.source("report"), "v_report report 0 dc 0")


class Cases(unittest.TestCase):
    def setUp(self):
        print(f"test_logic_bench: {self._testMethodName}", flush=True)

    def test_every_start_ends(self):
        for name, _, _, _, counts, _ in lb.cases():
            starts, completed, abandoned = counts[:3]
            self.assertEqual(starts, completed + abandoned, name)

    def test_host_runs_one_calibration_a_request(self):
        hosts = {name: (counts, host) for name, _, _, _, counts, host in lb.cases() if host}
        self.assertEqual(set(hosts), {"back_to_back", "host_on_clk", "one_clock_gap"})
        for name, (counts, host) in hosts.items():
            self.assertEqual(host["requests"], counts[1], name)
        self.assertEqual(hosts["one_clock_gap"][1]["gap"], 1)
        self.assertLess(hosts["host_on_clk"][1]["phase"], 0.1 * lb.TCLK * 1e9)

    def test_host_arguments_reach_the_checker(self):
        case = [c for c in lb.cases() if c[0] == "one_clock_gap"][0]
        deck = lb.cosim_deck("t", lb.parameters("d"), lb.SETS["d"]["src"], case[2], case[3],
                             "/a.vvp", "/p.hex", case[5])
        line = [ln for ln in deck.splitlines() if "d_cosim" in ln]
        self.assertEqual(len(line), 1)
        for arg in ('"+plan+/p.hex"', '"+host_requests=3"', '"+host_gap=1"', '"+host_phase=1"'):
            self.assertIn(arg, line[0])
        plain = lb.cosim_deck("t", lb.parameters("a"), lb.SETS["a"]["src"], case[2], case[3],
                              "/a.vvp", "/p.hex")
        self.assertNotIn("+host_", plain)


if __name__ == "__main__":
    unittest.main()

"""Tests of the yield bench and the model's offset parameters"""
import importlib
import os
import re
import sys
import tempfile
import unittest

from measure.common import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_deck  # noqa: E402
import model_offsets as mo  # noqa: E402

bench = importlib.import_module("yield")

BITS = [15e-9, 31e-9, 61e-9, 124e-9, 250e-9, 497e-9, 1001e-9]

OP_RAW = """Title: * run at tt
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
	0	v(vinp)	voltage
	1	v(x1.xc.n1p)	voltage
	2	v(x1.xc.xs1.xota.#net1)	voltage
	3	i(vdd)	current
Values:
 0	9.025e-01
	9.010e-01
	1.2e+00
	-2.1e-03
"""


NETLIST = """* test cells
.subckt sw a b ctl vdd vss
xin ctlb ctl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn a ctl b vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
xp b ctlb
+ a vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35
.ends sw
.subckt core inp inn np nn sh vdd vss
X7 np sh nn vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 w=6 l=0.15
X9 inp sh np vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
xsh np nn sh vdd vss sw
.ends core
"""


class Progress(unittest.TestCase):
    def setUp(self):
        print(f"test_yield: {type(self).__name__}.{self._testMethodName}", flush=True)


class Header(Progress):
    def test_reads_vdd(self):
        self.assertEqual(mo.header_vdd("* x\n.temp 27\n.param vdd=1.62\n"), 1.62)

    def test_missing_vdd_fails(self):
        with self.assertRaises(model_deck.ModelError):
            mo.header_vdd("* x\n.temp 27\n")

    def test_two_vdd_lines_fail(self):
        with self.assertRaises(model_deck.ModelError):
            mo.header_vdd(".param vdd=1.8\n.param vdd=1.62\n")


class Netlist(Progress):
    def test_finds_switches_through_sub_blocks(self):
        found = mo.switch_devices(mo.subckts(NETLIST), "core", "np", "nn")
        self.assertEqual(sorted(found), [("x7", "sky130_fd_pr__nfet_01v8_lvt"),
                                         ("xsh.xn", "sky130_fd_pr__nfet_01v8_lvt"),
                                         ("xsh.xp", "sky130_fd_pr__pfet_01v8_lvt")])

    def test_other_nets_find_nothing(self):
        self.assertEqual(mo.switch_devices(mo.subckts(NETLIST), "core", "nn", "inp"), [])

    def test_missing_subckt_fails(self):
        with self.assertRaises(MeasureError):
            mo.switch_devices(mo.subckts(NETLIST), "ladder9", "np", "nn")

    def test_wrong_port_count_fails(self):
        with self.assertRaises(MeasureError):
            mo.switch_devices(mo.subckts(NETLIST.replace("xsh np nn sh vdd vss sw",
                                                         "xsh np nn sh vdd sw")),
                              "core", "np", "nn")


class Arithmetic(Progress):
    def test_input_error_inverts_the_model(self):
        a0 = 1000.0
        for e, vu in ((1e-3, 2e-3), (-2.5e-3, 0.4e-3), (0.7e-3, -3e-3)):
            vo = a0 * (vu + e)
            self.assertAlmostEqual(mo.input_error(vo, vu, 1 / a0), e, delta=1e-12)

    def test_input_error_known_answer(self):
        # 10 mV out of a gain of 1000 with -0.2 mV across the summing nodes: 0.21 mV at the input
        self.assertAlmostEqual(mo.input_error(10e-3, -0.2e-3, 1e-3), 0.21e-3, delta=1e-12)

    def test_trim_current(self):
        total = sum(BITS)
        self.assertAlmostEqual(mo.trim_current(BITS, 0), -total, delta=1e-15)
        self.assertAlmostEqual(mo.trim_current(BITS, 127), total, delta=1e-15)
        self.assertAlmostEqual(mo.trim_current(BITS, 64), BITS[6] - sum(BITS[:6]), delta=1e-15)
        self.assertAlmostEqual(mo.trim_current(BITS, 5),
                               BITS[0] + BITS[2] - (total - BITS[0] - BITS[2]), delta=1e-15)

    def test_fit_line(self):
        self.assertEqual(mo.fit_line((1.0, 3.0), (5.0, 9.0)), (3.0, 2.0))
        self.assertEqual(mo.fit_line((3.0, 1.0), (9.0, 5.0)), (3.0, 2.0))
        with self.assertRaises(MeasureError):
            mo.fit_line((2.0, 2.0), (1.0, 3.0))

    def test_lsb_and_trim_step(self):
        params = {f"i{d}_{b}": BITS[b] for d in mo.model_deck.DACS for b in mo.model_deck.BITS}
        params["kt_2"] = -7.5e3
        lsb = 2 * sum(BITS) / 127
        self.assertAlmostEqual(mo.dac_lsb(params, "d1"), lsb, delta=1e-15)
        self.assertAlmostEqual(mo.trim_step(params, "2"), -7.5e3 * lsb, delta=1e-12)
        self.assertAlmostEqual(mo.dac_lsb({f"it1_{b}": 13.7e-9 * 2 ** b for b in range(7)},
                                          "t1"), 27.4e-9, delta=1e-12)

    def test_short_resistance(self):
        self.assertAlmostEqual(mo.short_resistance(1e-3, 2e-6), 500.0)
        with self.assertRaises(MeasureError):
            mo.short_resistance(1e-3, 0.0)
        with self.assertRaises(MeasureError):
            mo.short_resistance(0.0, 1e-6)


def synthetic_ops(stage, truth):
    """op1 and op2 values that the model's own equations give for the parameters in truth."""
    v = {}
    for n, code in enumerate(mo.TRIM_CODES, start=1):
        for dac in mo.model_deck.DACS:
            for b in mo.model_deck.BITS:
                v[f"op{n}_i{dac}_{b}"] = truth[f"i{dac}_{b}"]
        for k, st in mo.STAGES.items():
            inv_a0 = 1.0 / stage[f"a0_{k}"]
            bits = [truth[f"i{st['trim']}_{b}"] for b in mo.model_deck.BITS]
            e = truth[f"vos_{k}"] + truth[f"kt_{k}"] * mo.trim_current(bits, code)
            vn = (0.3e-3 if n == 1 else -0.2e-3) * (1 + len(k))
            vu = (-0.1e-3 if n == 1 else 0.25e-3) * (1 + len(k))
            v[f"op{n}_vn{k}"] = vn
            v[f"op{n}_vu{k}"] = vu
            v[f"op{n}_vo{k}"] = (vu + e) / inv_a0
            v[f"op{n}_cm{k}"] = truth[f"vcmo_{k}"] + (1e-4 if n == 1 else -1e-4)
    for k in mo.STAGES:
        v[f"sh_vn{k}"] = -0.3e-3 * (1 + len(k))
        v[f"sh_ish{k}"] = 0.3e-3 * (1 + len(k)) / truth[f"rsh_{k}"]
    return v


def ratio_values(nets, sides=("p", "n")):
    """The AC point's values for known strings: nets[stage] = (r0, {tap: rab}, total), a 1 V drop
    along each string, the n side with the opposite signs."""
    v = {}
    for k, (r0, taps, total) in nets.items():
        for side, sign in (("p", 1.0), ("n", -1.0)):
            def at(r):
                return sign * (0.5 - r / total)
            v[f"rt_{k}{side}_in"] = at(0.0)
            v[f"rt_{k}{side}_n"] = at(r0)
            for t, rab in taps.items():
                v[f"rt_{k}{side}_t{'' if t is None else t}"] = at(r0 + rab)
            v[f"rt_{k}{side}_end"] = at(total)
            if k == "1":
                v[f"rt_1{side}_src"] = at(0.0) + sign * mo.SOURCE_LEG / total
    return v


class SampleNetwork(Progress):
    def setUp(self):
        super().setUp()
        mean = {"r0_1": 4000.0, "rab1_0": 17600.0, "rf1_0": 21600.0,
                "r0_2": 5000.0, "rab2_0": 13000.0, "rf2_0": 18000.0,
                "r0_b": 5000.0, "rab_b": 5000.0, "rf_b": 10000.0}
        self.stage = {k + side: v for k, v in mean.items() for side in "pn"}

    def nets(self, scale=1.0):
        return {"1": (4000.0 * scale, {0: 17600.0, 14: 3200.0, 18: 800.0}, 43200.0),
                "2": (5000.0, {t: 1000.0 * (14 - t) + 1000.0 for t in range(15)}, 36000.0),
                "b": (5000.0 * scale, {None: 5000.0}, 20000.0)}

    def test_known_strings(self):
        got = mo.sample_network(ratio_values(self.nets()), self.stage)
        self.assertAlmostEqual(got["r0_1"], 4000.0, delta=1e-6)
        self.assertAlmostEqual(got["r0_1p"], got["r0_1n"], delta=1e-6)
        self.assertAlmostEqual(got["rab1_18"], 800.0, delta=1e-6)
        self.assertAlmostEqual(got["rf1_18"], 43200.0 - 4800.0, delta=1e-6)
        self.assertAlmostEqual(got["rab2_14"], 1000.0, delta=1e-6)
        self.assertAlmostEqual(got["rf2_14"], 30000.0, delta=1e-6)
        self.assertAlmostEqual(got["rf_b"], 10000.0, delta=1e-6)

    def test_sample_ratio_scaled_by_block_total(self):
        # a sample whose R0 is 1 % high takes that share of the blocks' total
        got = mo.sample_network(ratio_values(self.nets(1.01)), self.stage)
        self.assertAlmostEqual(got["r0_1"], 4040.0, delta=1e-6)
        self.assertAlmostEqual(got["r0_1"] + got["rab1_0"] + got["rf1_0"], 43200.0, delta=1e-6)

    def test_sides_apart(self):
        # only side n's R0 high: the sides keep their own shares
        v = ratio_values(self.nets())
        n = ratio_values(self.nets(1.01))
        v.update({k: x for k, x in n.items() if k.startswith("rt_1n")})
        got = mo.sample_network(v, self.stage)
        self.assertAlmostEqual(got["r0_1p"], 4000.0, delta=1e-6)
        self.assertAlmostEqual(got["r0_1n"], 4040.0, delta=1e-6)
        self.assertAlmostEqual(got["r0_1"], 4020.0, delta=1e-6)

    def test_missing_value_fails(self):
        v = ratio_values(self.nets())
        del v["rt_2n_t7"]
        with self.assertRaises(KeyError):
            mo.sample_network(v, self.stage)

    def test_no_signal_fails(self):
        v = ratio_values(self.nets())
        v["rt_1p_end"] = v["rt_1p_in"]
        with self.assertRaises(MeasureError):
            mo.sample_network(v, self.stage)


class Parameters(Progress):
    def setUp(self):
        super().setUp()
        self.stage = {"rab1_18": 800.0, "rf1_18": 38400.0, "rab2_14": 1000.0, "rf2_14": 30040.0,
                      "rab_b": 5000.0, "rf_b": 10000.0, "a0_1": 1070.0, "a0_2": 1050.0,
                      "a0_b": 1340.0}
        self.truth = {"vos_1": 1.2e-3, "kt_1": -7.8e3, "rsh_1": 370.0, "vcmo_1": 40e-3,
                      "vos_2": -3.4e-3, "kt_2": -7.5e3, "rsh_2": 480.0, "vcmo_2": -19e-3,
                      "vos_b": 0.6e-3, "kt_b": -8.1e3, "rsh_b": 450.0, "vcmo_b": 2.5e-3}
        for i, dac in enumerate(mo.model_deck.DACS):
            for b in mo.model_deck.BITS:
                self.truth[f"i{dac}_{b}"] = BITS[b] * (1 + 0.01 * i)

    def test_recovers_the_parameters(self):
        got = mo.params_from_ops(synthetic_ops(self.stage, self.truth), self.stage)
        self.assertEqual(set(got), set(self.truth))
        for name, value in self.truth.items():
            self.assertAlmostEqual(got[name], value, delta=abs(value) * 1e-9, msg=name)

    def test_each_opamp_its_own_gain(self):
        # a wrong a0 for one opamp moves only that opamp's offset
        ops = synthetic_ops(self.stage, self.truth)
        got = mo.params_from_ops(ops, dict(self.stage, a0_2=self.stage["a0_2"] / 2))
        self.assertAlmostEqual(got["vos_1"], self.truth["vos_1"], delta=1e-12)
        self.assertNotAlmostEqual(got["vos_2"], self.truth["vos_2"], delta=1e-6)

    def test_rising_trim_must_lower_the_output(self):
        self.truth["kt_2"] = 7.5e3
        with self.assertRaises(MeasureError):
            mo.params_from_ops(synthetic_ops(self.stage, self.truth), self.stage)

    def test_missing_value_fails(self):
        v = synthetic_ops(self.stage, self.truth)
        del v["op2_vob"]
        with self.assertRaises(KeyError):
            mo.params_from_ops(v, self.stage)


class Compare(Progress):
    def test_worst_difference_either_order(self):
        t = {0: 1e-3, 14: 5e-3, 28: 20e-3}
        _, diff = mo.compare(t, {0: 1.1e-3, 14: 5e-3, 28: 20.4e-3})
        self.assertAlmostEqual(diff, 0.4, delta=1e-9)
        _, diff = mo.compare(t, {0: 0.6e-3, 14: 5e-3, 28: 20.1e-3})
        self.assertAlmostEqual(diff, 0.4, delta=1e-9)

    def test_pairs_in_mv(self):
        pairs, _ = mo.compare({0: 2e-3, 14: -1e-3, 28: 3e-3}, {0: 2.5e-3, 14: -1e-3, 28: 3e-3})
        self.assertEqual(pairs[0], (2.0, 2.5))

    def test_unequal_gains_fail(self):
        with self.assertRaises(MeasureError):
            mo.compare({0: 1e-3, 14: 1e-3}, {0: 1e-3, 28: 1e-3})


class Comparator(Progress):
    def test_trip_in_volts(self):
        self.assertAlmostEqual(mo.trip_from({"vos_mv": -0.69, "bracket_uv": 4.89}), -0.69e-3)

    def test_end_of_search_fails(self):
        with self.assertRaises(MeasureError):
            mo.trip_from({"vos_mv": 9.998, "bracket_uv": 4.89})
        with self.assertRaises(MeasureError):
            mo.trip_from({"vos_mv": -9.998, "bracket_uv": 4.89})

    def test_bad_bracket_fails(self):
        with self.assertRaises(MeasureError):
            mo.trip_from({"vos_mv": 0.5, "bracket_uv": 0.0})

    def test_search_is_shortened(self):
        deck = mo.comparator_deck(".param vdd=1.8\n", "/x/cells.spice")
        self.assertIn("repeat 12", deck)
        self.assertIn("set hi = 0.01", deck)
        self.assertNotIn("repeat 16", deck)


class Pins(Progress):
    def test_levels(self):
        lv = mo.pin_levels((18, 14), ("sh1",), {"t1": 5, "d2": 127})
        self.assertEqual((lv["s1_18"], lv["s1_0"], lv["s2_14"], lv["s2_0"]), (1, 0, 1, 0))
        self.assertEqual((lv["sh1"], lv["sh2"], lv["shb"]), (1, 0, 0))
        self.assertEqual([lv[f"t1{b}"] for b in range(7)], [1, 0, 1, 0, 0, 0, 0])
        self.assertEqual([lv[f"d2{b}"] for b in range(7)], [1] * 7)
        self.assertEqual([lv[f"tb{b}"] for b in range(7)], [0] * 6 + [1])


class OperatingPoint(Progress):
    def setUp(self):
        super().setUp()
        self.tmp = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.tmp.name, "op.raw")

    def tearDown(self):
        self.tmp.cleanup()

    def write(self, text):
        with open(self.path, "w") as f:
            f.write(text)

    def test_node_voltages_only(self):
        self.write(OP_RAW)
        got = bench.op_voltages(self.path)
        self.assertEqual(got, {"v(vinp)": 0.9025, "v(x1.xc.n1p)": 0.901})

    def test_missing_value_fails(self):
        self.write(OP_RAW.replace("\t-2.1e-03\n", ""))
        with self.assertRaises(model_deck.ModelError):
            bench.op_voltages(self.path)

    def test_garbled_value_fails(self):
        self.write(OP_RAW.replace("9.010e-01", "n/a"))
        with self.assertRaises(model_deck.ModelError):
            bench.op_voltages(self.path)

    def test_not_a_raw_file_fails(self):
        self.write("vinp = 0.9\n")
        with self.assertRaises(model_deck.ModelError):
            bench.op_voltages(self.path)

    def test_missing_file_fails(self):
        with self.assertRaises(model_deck.ModelError):
            bench.op_voltages(self.path)


class NoiseDeck(Progress):
    def test_setups_and_nodesets(self):
        text = bench.noise_deck("* header\n.param vdd=1.8\n", "/tmp/cells.spice", 1.8,
                                {"v(vinp)": 0.9025})
        self.assertIn(".nodeset v(vinp)=0.9025", text)
        self.assertNotIn("klu", text.lower())
        self.assertEqual(len(re.findall(r"^noise v\(voutp, voutn\) vsp", text, re.M)), 6)
        self.assertIn("alter v_cmp_en dc=1.8\n", text)
        # step 4 (d1): every short open, stage 1 on its 18 dB tap, stage 2 on 14 dB
        step4 = text.split("wrdata noise_s3.dat")[1].split("wrdata noise_s4.dat")[0]
        for pin, level in (("sh1", "0"), ("sh2", "0"), ("shb", "0"), ("s1_18", "1.8"),
                           ("s1_0", "0"), ("s2_14", "1.8"), ("s2_0", "0")):
            self.assertIn(f"alter v_{pin} dc={level}\n", step4)
        # step 1 (tb): every short closed, both stages at 0 dB
        step1 = text.split("wrdata noise_s1.dat")[0]
        for pin in ("sh1", "sh2", "shb", "s1_0", "s2_0"):
            self.assertIn(f"alter v_{pin} dc=1.8\n", step1)

    def test_comparator_alone(self):
        text = bench.comparator_noise_deck("* header\n.param vdd=1.8\n", "/tmp/cells.spice")
        self.assertIn("xcn cinp cinn 0 vdd cout cib vdd 0 comparator", text)
        self.assertEqual(len(re.findall(r"^noise v\(xcn.pop, xcn.pon\) vcin", text, re.M)), 1)
        self.assertNotIn("klu", text.lower())

    def test_shorts_point_written(self):
        lines = mo.trim_ops(1.8, [("vn1", "v(a)")], "values.txt", "op.raw")
        self.assertEqual(lines[-2:], ["set filetype=ascii", "write op.raw"])
        shorts = lines[lines.index("print op2_vn1 >> values.txt") + 1:]
        for pin in ("sh1", "sh2", "shb", "cmp_en"):
            self.assertIn(f"alter v_{pin} dc=1.8", shorts)
        trims = lines[:lines.index("print op2_vn1 >> values.txt")]
        self.assertIn("alter v_sh1 dc=0", trims)


class Draws(Progress):
    def test_seed(self):
        self.assertEqual(bench.sample_seed(""), 0)
        self.assertEqual(bench.sample_seed(None), 0)
        self.assertEqual(bench.sample_seed("17"), 17)
        with self.assertRaises(MeasureError):
            bench.sample_seed("1.5")

    def test_fixed_and_within_span(self):
        a, b = bench.draws(3, 50), bench.draws(3, 50)
        self.assertEqual(a, b)
        self.assertNotEqual(a, bench.draws(4, 50))
        offsets = [bench.draws(s, 1)[0] for s in range(200)]
        self.assertLessEqual(max(abs(x) for x in offsets), 5e-3)
        self.assertGreater(max(offsets), 4e-3)
        self.assertLess(min(offsets), -4e-3)

    def test_unit_noise(self):
        _, unit = bench.draws(1, 4000)
        mean = sum(unit) / len(unit)
        rms = (sum(x * x for x in unit) / len(unit)) ** 0.5
        self.assertLess(abs(mean), 0.06)
        self.assertAlmostEqual(rms, 1.0, delta=0.05)


def pwl_at(text, t):
    """Value of a pwl(...) source line at time t."""
    nums = [float(x) for x in text[text.index("pwl(") + 4:text.rindex(")")].split()]
    points = list(zip(nums[0::2], nums[1::2]))
    value = points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
        if t > t1:
            value = v1
    return value


class Timeline(Progress):
    def test_steps_pwl(self):
        self.assertEqual(bench.steps_pwl(1.0, 2.0, [0, 5, 5, 7], edge=0.1),
                         [(0.0, 0), (2.9, 0), (3.0, 5), (6.9, 5), (7.0, 7)])

    def test_gain_pins_read_back(self):
        lines = {ln.split()[0]: ln for ln in bench.gain_sources(1.8)}
        for g, t in bench.read_times().items():
            code = sum((pwl_at(lines[f"vg{b}"], t) > 0.9) << b for b in range(5))
            self.assertEqual(code, g)
        for b in range(5):
            self.assertEqual(pwl_at(lines[f"vg{b}"], bench.SWEEP_AT - 1e-6), 0.0)

    def test_gain_sweep_fits_the_run(self):
        self.assertLessEqual(max(bench.read_times().values()), bench.TSTOP)

    def test_noise_held_at_the_strobes(self):
        unit = [0.3, -1.2, 2.0, 0.7]
        line = bench.noise_sources(unit, [1e-3] * 6)[0]
        for k, u in enumerate(unit):
            rising = bench.PERIOD / 2 + k * bench.PERIOD
            self.assertEqual(pwl_at(line, rising), u)

    def test_calibration_done(self):
        table = {"time": [0.0, 1e-6, 2e-6, 3e-6], "caldone": [0.0, 0.0, 1.0, 1.0]}
        self.assertTrue(bench.done_before(table, 2.5e-6))
        self.assertFalse(bench.done_before(table, 1.5e-6))


class StepNoise(Progress):
    # set-ups of the six steps as sar_ctrl drives them: closed shorts, stage 1 and 2 taps
    SETUPS = ((("sh1", "sh2", "shb"), 0, 0), (("sh1", "sh2"), 0, 14), (("sh1",), 18, 14),
              ((), 18, 14), ((), 0, 14), ((), 14, 14))

    def scale(self, levels):
        def l(name):  # noqa: E743
            return levels.get(name, 0)
        rms = [1e-3 * (k + 1) for k in range(6)]
        terms = [re.sub(r"l\((\w+)\)", r"l('\1')", s) for s in bench.STEP_SETUPS]
        return sum(r * eval(t, {"l": l}) for r, t in zip(rms, terms))

    def test_each_step_gets_its_own_rms(self):
        for k, (shorts, s1, s2) in enumerate(self.SETUPS):
            levels = {s: 1 for s in shorts}
            levels.update({f"s1_{s1}": 1, f"s2_{s2}": 1})
            self.assertAlmostEqual(self.scale(levels), 1e-3 * (k + 1), delta=1e-12)

    def test_no_noise_at_gain_zero_after_calibration(self):
        self.assertEqual(self.scale({"s1_0": 1, "s2_0": 1}), 0)

    def test_deck_uses_node_levels(self):
        line = bench.noise_sources([0.0, 1.0], [1e-3] * 6)[1]
        self.assertIn("(v(shb)/v(vdd))", line)
        self.assertNotIn("l(", line.replace("(v(", ""))


class Figures(Progress):
    def offsets(self, worst_gain, worst):
        out = {g: 0.5e-3 * (-1) ** g for g in bench.GAINS}
        out[worst_gain] = worst
        return out

    def test_within_both(self):
        f = bench.figures(self.offsets(14, -2.9e-3))
        self.assertEqual((f["ok_5mv"], f["ok_3mv"]), (1, 1))
        self.assertAlmostEqual(f["worst_mv"], 2.9)

    def test_worst_either_end(self):
        for g, v in ((0, -4.2e-3), (28, 4.2e-3)):
            f = bench.figures(self.offsets(g, v))
            self.assertEqual((f["ok_5mv"], f["ok_3mv"]), (1, 0))
            self.assertAlmostEqual(f["worst_mv"], 4.2)

    def test_limits(self):
        self.assertEqual(bench.figures(self.offsets(7, 5.0e-3))["ok_5mv"], 1)
        self.assertEqual(bench.figures(self.offsets(7, -5.01e-3))["ok_5mv"], 0)
        self.assertEqual(bench.figures(self.offsets(7, 3.01e-3))["ok_3mv"], 0)

    def test_missing_gain_fails(self):
        offs = self.offsets(3, 1e-3)
        del offs[21]
        with self.assertRaises(MeasureError):
            bench.figures(offs)


if __name__ == "__main__":
    unittest.main()

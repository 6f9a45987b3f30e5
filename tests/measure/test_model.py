"""Model bench arithmetic"""
import math
import os
import re
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import model_deck  # noqa: E402
import model_stages  # noqa: E402
from model_deck import ModelError  # noqa: E402


def string_points(r0, taps, rf_end, top=1.0, bot=0.8):
    """Echo values of each stage's string with known resistances: N, then taps at rab from N.
    The n side carries the opposite current and drops, as stage 1's does in the circuit."""
    pts = {}
    for stage, (_, _, _, tap_nodes, _) in model_stages.STRINGS.items():
        for side, sign in (("p", 1.0), ("n", -1.0)):
            i = (top - bot) / (r0 + rf_end)
            pts[f"str_{stage}{side}_i"] = sign * i
            pts[f"str_{stage}{side}_top"] = sign * top
            pts[f"str_{stage}{side}_bot"] = sign * bot
            pts[f"str_{stage}{side}_n"] = sign * (top - i * r0)
            for t, _ in tap_nodes:
                key = f"str_{stage}{side}_t{'' if t is None else t}"
                pts[key] = sign * (top - i * (r0 + taps(t)))
    return pts


class Network(unittest.TestCase):
    def test_known_string(self):
        pts = string_points(4000.0, lambda t: 1000.0 * (1 + (t or 0)), 40000.0)
        net = model_stages.network(pts, "2", 5)
        self.assertAlmostEqual(net["r0"], 4000.0, places=6)
        self.assertAlmostEqual(net["rab"], 6000.0, places=6)
        self.assertAlmostEqual(net["rf"], 40000.0 - 6000.0, places=6)

    def test_no_current_fails(self):
        pts = string_points(4000.0, lambda t: 1000.0, 40000.0)
        pts["str_1p_i"] = 0.0
        with self.assertRaises(ModelError):
            model_stages.network(pts, "1", 14)

    def test_missing_and_garbled_echo_fail(self):
        with self.assertRaises(ModelError):
            model_stages.read_points("str_1p_top = 1.0\n")
        with self.assertRaises(ModelError):
            model_stages.read_points("str_1p_top = abc\n")


class CornerFrequency(unittest.TestCase):
    def test_one_pole(self):
        fp = 2.0e6
        freqs = [1e3 * 10 ** (k / 40) for k in range(200)]
        gains = [5.0 / math.sqrt(1 + (f / fp) ** 2) for f in freqs]
        self.assertAlmostEqual(model_stages.corner_frequency(freqs, gains, 5.0) / fp, 1.0, places=2)
        # a table that starts past the corner can't give it
        with self.assertRaises(ModelError):
            model_stages.corner_frequency(freqs[140:], gains[140:], 5.0)

    def test_no_corner_fails(self):
        with self.assertRaises(ModelError):
            model_stages.corner_frequency([1e3, 1e4, 1e5], [1.0, 0.99, 0.98], 1.0)


class GainDiff(unittest.TestCase):
    def test_worst_either_order(self):
        circuit = {k: float(k) for k in range(29)}
        a = {**circuit, 3: 3.1, 20: 19.75}
        b = {**circuit, 3: 3.25, 20: 19.9}
        self.assertEqual(model.gain_diff(a, circuit), (abs(19.75 - 20), 20))
        self.assertAlmostEqual(model.gain_diff(b, circuit)[0], 0.25)
        self.assertEqual(model.gain_diff(b, circuit)[1], 3)

    def test_read_gains_missing_and_garbled(self):
        text = "".join(f"gdb_{k} = {k}.0\n" for k in range(28))
        with self.assertRaises(ModelError):
            model.read_gains(text, "t")
        with self.assertRaises(ModelError):
            model.read_gains(text + "gdb_28 = x\n", "t")
        self.assertEqual(model.read_gains(text + "gdb_28 = 28.5\n", "t")[28], 28.5)


class OffsetError(unittest.TestCase):
    def test_relative_to_the_larger_of_offset_and_limit(self):
        pairs = {0: (10.0, 10.1), 14: (50.0, 50.2), 28: (150.0, 151.5)}
        self.assertAlmostEqual(model.offset_error_pct(pairs), 1.0)
        small = {0: (1.0, 1.2), 28: (100.0, 100.1)}
        self.assertAlmostEqual(model.offset_error_pct(small), 4.0)
        swapped = {0: (100.0, 100.1), 28: (1.0, 1.2)}
        self.assertAlmostEqual(model.offset_error_pct(swapped), 4.0)

    def test_no_gains_fails(self):
        with self.assertRaises(ModelError):
            model.offset_error_pct({})


def block_points(rin=21600.0, r0=4000.0, rstring=21600.0, swing=(1.7, -1.68)):
    """A complete set of the block deck's echo values: known strings, gains, shunt and swing."""
    pts = string_points(r0, lambda t: 1000.0 * (1 + (t or 0)), 40000.0)
    for q in ("g1", "g2", "gb", "a1", "a2", "ab"):
        pts[f"str_low_{q}"] = 1000.0 if q.startswith("a") else 5.0
    vd = 0.1
    for side, sign in (("p", 1.0), ("n", -1.0)):
        i_string = sign * vd / 2 / (r0 + rstring)
        pts[f"str_sh_{side}_i"] = i_string + sign * vd / rin
        pts[f"str_sh_{side}_in"] = sign * vd / 2
        pts[f"str_sh_{side}_n"] = sign * vd / 2 - i_string * r0
    pts["str_sh_vd"] = vd
    for stage in ("1", "2", "b"):
        pts[f"str_sw_{stage}_pos"], pts[f"str_sw_{stage}_neg"] = swing
    return pts


class BlockParameters(unittest.TestCase):
    def ac(self):
        freqs = [1e3 * 10 ** (k / 8) for k in range(50)]
        gain = [5.0 / math.sqrt(1 + (f / 15e6) ** 2) for f in freqs]
        return {"frequency": freqs, "g1": gain, "g2": gain, "gb": gain}

    def test_shunt_and_swing(self):
        p = model_stages.parameters(block_points(), self.ac())
        self.assertAlmostEqual(p["r0_1"], 4000.0, places=6)
        self.assertAlmostEqual(p["rin_1"], 21600.0, delta=1e-6)
        self.assertAlmostEqual(p["vsw_1"], 1.68, places=9)
        p = model_stages.parameters(block_points(rin=43200.0, swing=(1.6, -1.75)), self.ac())
        self.assertAlmostEqual(p["rin_1"], 43200.0, delta=1e-6)
        self.assertAlmostEqual(p["vsw_b"], 1.6, places=9)

    def test_missing_shunt_fails(self):
        with self.assertRaises(ModelError):
            model_stages.parameters(block_points(rin=1e12), self.ac())

    def test_swing_of_one_sign_fails(self):
        with self.assertRaises(ModelError):
            model_stages.parameters(block_points(swing=(1.7, 0.2)), self.ac())

    def test_each_parameter_names_its_block_run(self):
        p = model_stages.parameters(block_points(), self.ac())
        for name in p:
            self.assertTrue(model_stages.origin(name))
        self.assertIn("stage 1 alone", model_stages.origin("rab1_14"))
        self.assertIn("stage 2's string alone", model_stages.origin("rf2_3"))
        self.assertIn("buffer alone", model_stages.origin("a0_b"))
        with self.assertRaises(ModelError):
            model_stages.origin("kt_1")


class Ports(unittest.TestCase):
    def test_model_takes_vga_analog_ports_in_order(self):
        with open(os.path.join(ROOT, "cells", "vga_analog.spice")) as f:
            text = f.read().replace("\n+", " ")
        analog = re.search(r"^\.subckt vga_analog (.*)$", text, re.M).group(1).split()
        with open(model_deck.MODEL_VA) as f:
            va = f.read()
        module = re.search(r"module vga_model\(([^)]*)\)", va).group(1)
        ports = [w.strip() for w in module.replace("\n", " ").split(",")]
        self.assertEqual(ports[:len(analog)], analog)
        self.assertEqual(ports[len(analog):], ["cmp_vn"])
        self.assertEqual(list(model_deck.PORTS), ports)


class Card(unittest.TestCase):
    def test_every_parameter_once(self):
        names = model_deck.parameter_names()
        self.assertEqual(len(names), len(set(names)))
        text = model_deck.card({n: 1.0 for n in names})
        self.assertEqual(text.count("\n+ "), len(names))
        with self.assertRaises(ModelError):
            model_deck.card({n: 1.0 for n in names[1:]})
        with self.assertRaises(ModelError):
            model_deck.card(dict({n: 1.0 for n in names}, extra=2.0))


if __name__ == "__main__":
    unittest.main()

"""Model bench arithmetic"""
import math
import os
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

"""Operating-condition decks"""
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import conditions  # noqa: E402
from model_deck import ModelError  # noqa: E402

CARDS = """vdd vdd 0 {vdd}
vclk clk   0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
vsp sp 0 pwl(0 {vdd/2+2.5m} 26.5u {vdd/2+2.5m}
+ 28u {vdd/2+12.5m})
vsn sn 0 dc {vdd/2} ac 0.5 180"""


class Conditions(unittest.TestCase):
    def setUp(self):
        print(f"test: {self.id().split('.')[-1]}", flush=True)

    def test_source_common_mode_moves_both_legs(self):
        lines = conditions.shift_source(conditions.cards(CARDS), -0.2)
        self.assertIn("vsp sp 0 pwl(0 {vdd/2-0.2+2.5m} 26.5u {vdd/2-0.2+2.5m} 28u "
                      "{vdd/2-0.2+12.5m})", lines)
        self.assertIn("vsn sn 0 dc {vdd/2-0.2} ac 0.5 180", lines)
        lines = conditions.shift_source(conditions.cards(CARDS), 0.1)
        self.assertIn("vsn sn 0 dc {vdd/2+0.1} ac 0.5 180", lines)

    def test_missing_leg_fails(self):
        with self.assertRaises(ModelError):
            conditions.shift_source(conditions.cards(CARDS.replace("vsn sn", "vsx sn")), 0.1)

    def test_leg_without_mid_supply_fails(self):
        with self.assertRaises(ModelError):
            conditions.shift_source(conditions.cards(CARDS.replace("{vdd/2}", "0.9")), 0.1)

    def test_clock_duty(self):
        lines = conditions.set_clock(conditions.cards(CARDS), 80, 200)
        self.assertIn("vclk clk 0 pulse(0 {vdd} 100n 1n 1n 79n 200n)", lines)
        with self.assertRaises(ModelError):
            conditions.set_clock(conditions.cards(CARDS.replace("vclk", "vck")), 80, 200)


if __name__ == "__main__":
    unittest.main()

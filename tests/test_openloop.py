import math
import unittest

from measure import MeasureError
from measure.openloop import gain_over_swing, saturation_margin


class GainOverSwing(unittest.TestCase):
    TARGETS = [-0.68, -0.34, 0.0, 0.34, 0.68, 0.85]

    def test_balance_and_lowest_within_the_swing(self):
        gains = [300.0, 800.0, 1000.0, 700.0, 200.0, 10.0]
        balance, lowest = gain_over_swing(self.TARGETS, self.TARGETS, gains, 0.68)
        self.assertAlmostEqual(balance, 60.0)
        self.assertAlmostEqual(lowest, 20 * math.log10(200))

    def test_lowest_in_both_orders(self):
        for gains in ([200.0, 800.0, 1000.0, 700.0, 300.0, 10.0], [300.0, 800.0, 1000.0, 700.0, 200.0, 10.0]):
            with self.subTest(gains=gains):
                _, lowest = gain_over_swing(self.TARGETS, self.TARGETS, gains, 0.68)
                self.assertAlmostEqual(lowest, 20 * math.log10(200))

    def test_missed_target_or_short_sweep_fails(self):
        swings = list(self.TARGETS)
        swings[0] = -0.60
        with self.assertRaises(MeasureError):
            gain_over_swing(self.TARGETS, swings, [1000.0] * 6, 0.68)
        with self.assertRaises(MeasureError):
            gain_over_swing([-0.34, 0.0, 0.34], [-0.34, 0.0, 0.34], [1000.0] * 3, 0.68)
        with self.assertRaises(MeasureError):
            gain_over_swing([-0.68, 0.68], [-0.68, 0.68], [1000.0] * 2, 0.68)
        with self.assertRaises(MeasureError):
            gain_over_swing(self.TARGETS, self.TARGETS, [1000.0, -5.0, 1000.0, 1000.0, 1000.0, 1000.0], 0.68)
        with self.assertRaises(MeasureError):
            gain_over_swing([], [], [], 0.68)


class SaturationMargin(unittest.TestCase):
    def test_smallest_inside_the_swing_in_both_orders(self):
        targets = [-0.68, 0.0, 0.68, 0.85]
        first = {"m6p": [0.02, 0.40, 0.70, -0.05], "m8p": [0.70, 0.40, 0.09, 0.01]}
        self.assertEqual(saturation_margin(targets, first, 0.68), (0.02, "m6p", -0.68))
        second = {"m8p": first["m8p"], "m6p": first["m6p"]}
        self.assertEqual(saturation_margin(targets, second, 0.68), (0.02, "m6p", -0.68))

    def test_negative_margin_is_returned(self):
        self.assertEqual(saturation_margin([0.0], {"m3p": [-0.01]}, 0.68), (-0.01, "m3p", 0.0))

    def test_garbled_input_fails(self):
        with self.assertRaises(MeasureError):
            saturation_margin([0.0, 0.68], {"m3p": [0.1]}, 0.68)
        with self.assertRaises(MeasureError):
            saturation_margin([0.0], {}, 0.68)
        with self.assertRaises(MeasureError):
            saturation_margin([0.9], {"m3p": [0.1]}, 0.68)


if __name__ == "__main__":
    unittest.main()

import unittest

from measure import MeasureError
from measure.decode import ideal_loop, weighted_count, weights

FULL_SCALE = 0.9
CYCLES = 128


class WeightedCount(unittest.TestCase):
    def test_weights(self):
        taps = weights(CYCLES)
        self.assertEqual((taps[0], taps[-1], len(taps)), (129, 2, 128))

    def test_constant_streams(self):
        # all ones weigh sum(2..129) = 8384 against N(N-1)/2 = 8128
        self.assertAlmostEqual(weighted_count([1] * CYCLES, FULL_SCALE), FULL_SCALE * 8384 / 8128, places=12)
        self.assertAlmostEqual(weighted_count([0] * CYCLES, FULL_SCALE), -FULL_SCALE * 8384 / 8128, places=12)

    def test_first_decision_weighs_most(self):
        early = [1] + [0] * (CYCLES - 1)
        late = [0] * (CYCLES - 1) + [1]
        step = 2 * FULL_SCALE / 8128
        base = weighted_count([0] * CYCLES, FULL_SCALE)
        self.assertAlmostEqual(weighted_count(early, FULL_SCALE) - base, 129 * step, places=12)
        self.assertAlmostEqual(weighted_count(late, FULL_SCALE) - base, 2 * step, places=12)

    def test_ideal_loop_at_the_three_inputs(self):
        for vin, ones in ((-0.6, 22), (0.05, 67), (0.6, 106)):
            with self.subTest(vin=vin):
                bits = ideal_loop(vin, CYCLES, FULL_SCALE)
                self.assertEqual(bits[0], 0)
                self.assertEqual(sum(bits), ones)
                self.assertAlmostEqual(weighted_count(bits, FULL_SCALE), vin, delta=0.6e-3)

    def test_sign_follows_input(self):
        low = weighted_count(ideal_loop(-0.3, CYCLES, FULL_SCALE), FULL_SCALE)
        high = weighted_count(ideal_loop(0.3, CYCLES, FULL_SCALE), FULL_SCALE)
        self.assertAlmostEqual(low, -0.3, delta=0.75e-3)
        self.assertAlmostEqual(high, 0.3, delta=0.75e-3)

    def test_worst_error_over_three_quarters_of_full_scale(self):
        steps = 7500
        worst = max(abs(weighted_count(ideal_loop(vin, CYCLES, FULL_SCALE), FULL_SCALE) - vin)
                    for vin in (FULL_SCALE * index * 1e-4 for index in range(-steps, steps + 1)))
        self.assertLessEqual(worst, 0.75e-3)
        self.assertGreater(worst, 0.3e-3)

    def test_refuses_short_or_garbled(self):
        with self.assertRaises(MeasureError):
            weighted_count([], FULL_SCALE)
        with self.assertRaises(MeasureError):
            weighted_count([1], FULL_SCALE)
        with self.assertRaises(MeasureError):
            weighted_count([1, 0, 2, 1], FULL_SCALE)


if __name__ == "__main__":
    unittest.main()

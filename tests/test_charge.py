import unittest

from measure import MeasureError
from measure.charge import delivered_linearity, plane_fit

INPUTS = [-0.9, -0.8, -0.6, -0.3, 0.0, 0.2, 0.5, 0.7, 0.9]
BITS = [-1, 1, -1, -1, 1, -1, 1, 1, 1]


def steps(gain=0.25, reference=0.9, bow=0.0):
    return [gain * (x - reference * bit) + bow * x * x for x, bit in zip(INPUTS, BITS)]


class PlaneFit(unittest.TestCase):
    def test_exact_plane(self):
        slope, weight, offset, residuals = plane_fit(INPUTS, BITS, [0.25 * x - 0.225 * b + 1e-3 for x, b in zip(INPUTS, BITS)])
        self.assertAlmostEqual(slope, 0.25)
        self.assertAlmostEqual(weight, -0.225)
        self.assertAlmostEqual(offset, 1e-3)
        self.assertLess(max(abs(value) for value in residuals), 1e-12)

    def test_refuses_bad_input(self):
        for x, bits, y in ((INPUTS[:4], BITS[:4], INPUTS[:4]), (INPUTS, BITS[:-1], INPUTS),
                           (INPUTS, [0] * len(INPUTS), INPUTS), (INPUTS, [1] * len(INPUTS), INPUTS),
                           (INPUTS, BITS, INPUTS[:-1] + [float("inf")])):
            with self.subTest(x=x, bits=bits), self.assertRaises(MeasureError):
                plane_fit(x, bits, y)


class DeliveredLinearity(unittest.TestCase):
    def test_bit_error_alone_is_not_a_deviation(self):
        # the two DAC levels off by different amounts: gain and offset of a one-bit DAC
        self.assertLess(delivered_linearity(INPUTS, BITS, steps(reference=0.93)), 1e-12)

    def test_bow_of_known_size(self):
        # y = bow x^2 at x = -1, 0, 1 under both bits leaves residuals bow/3 and -2 bow/3
        # about the best plane; on a gain of 0.25 the worst is 8 bow/3 at the input
        inputs = [-1.0, 0.0, 1.0, -1.0, 0.0, 1.0]
        bits = [-1, -1, -1, 1, 1, 1]
        bow = 30e-6
        y = [0.25 * (x - 0.9 * b) + bow * x * x for x, b in zip(inputs, bits)]
        self.assertAlmostEqual(delivered_linearity(inputs, bits, y), 80e-6, delta=1e-9)

    def test_halving_the_gain_doubles_the_deviation(self):
        bump = [0.0] * len(INPUTS)
        bump[4] = 10e-6
        full = delivered_linearity(INPUTS, BITS, [s + b for s, b in zip(steps(), bump)])
        half = delivered_linearity(INPUTS, BITS, [s + b for s, b in zip(steps(gain=0.125), bump)])
        self.assertAlmostEqual(half / full, 2.0, places=4)

    def test_falling_steps_refused(self):
        with self.assertRaises(MeasureError):
            delivered_linearity(INPUTS, BITS, steps(gain=-0.25))


class InputChange(unittest.TestCase):
    def test_coupled_input_change_is_fitted_out(self):
        # a staircase whose first and last steps hold the input, with 7 fF of the 200 fF
        # passing each change: without the term those two steps stand out
        inputs = [-0.9] + [-0.9 + 0.1 * k for k in range(19)] + [0.9]
        bits = [1 if k % 3 else -1 for k in range(len(inputs))]
        changes = [b - a for a, b in zip(inputs, inputs[1:])] + [0.0]
        y = [0.25 * x - 0.225 * b + 0.25 * 0.035 * c for x, b, c in zip(inputs, bits, changes)]
        self.assertGreater(delivered_linearity(inputs, bits, y), 1e-3)
        self.assertLess(delivered_linearity(inputs, bits, y, (changes,)), 1e-12)

    def test_leak_of_the_output_is_fitted_out_and_a_bow_is_not(self):
        inputs = [-0.9 + 0.1 * k for k in range(19)]
        bits = [1 if k % 3 else -1 for k in range(19)]
        levels = [0.1 * ((k * 7) % 5 - 2) for k in range(19)]
        y = [0.25 * x - 0.225 * b - 0.002 * v for x, b, v in zip(inputs, bits, levels)]
        self.assertLess(delivered_linearity(inputs, bits, y, (levels,)), 1e-12)
        bowed = [value + 0.25 * 80e-6 * (1 - 2 * x * x / 0.81) for value, x in zip(y, inputs)]
        self.assertGreater(delivered_linearity(inputs, bits, bowed, (levels,)), 40e-6)

    def test_changes_of_the_wrong_length_fail(self):
        with self.assertRaises(MeasureError):
            plane_fit(INPUTS, BITS, steps(), ([0.0] * (len(INPUTS) - 1),))


if __name__ == "__main__":
    unittest.main()

import unittest

from measure import MeasureError
from measure.agreement import largest_difference, ones_error, same_decisions


class OnesError(unittest.TestCase):
    def test_sign_and_window(self):
        model = [1, 1, 0, 1] + [1] * 10
        circuit = [1, 0, 0, 0] + [0] * 10
        self.assertEqual(ones_error(model, circuit, 4), 2)
        self.assertEqual(ones_error(circuit, model, 4), -2)

    def test_refuses(self):
        with self.assertRaises(MeasureError):
            ones_error([1, 0], [1, 0, 1], 3)
        with self.assertRaises(MeasureError):
            ones_error([1, 2, 0], [1, 0, 1], 3)


class LargestDifference(unittest.TestCase):
    def test_worst_in_both_orders(self):
        model = [0.1, 0.2, 0.3, 0.9]
        circuit = [0.1, 0.25, 0.1, 0.0]
        self.assertEqual(largest_difference(model, circuit, 3), (abs(0.3 - 0.1), 2))
        self.assertEqual(largest_difference(circuit, model, 3), (abs(0.3 - 0.1), 2))
        self.assertEqual(largest_difference([0.5, 0.1], [0.1, 0.1], 2), (0.4, 0))

    def test_refuses(self):
        with self.assertRaises(MeasureError):
            largest_difference([0.1], [0.1, 0.2], 2)
        with self.assertRaises(MeasureError):
            largest_difference([float("nan"), 0.0], [0.1, 0.2], 2)


class SameDecisions(unittest.TestCase):
    def test_first_parting(self):
        self.assertEqual(same_decisions([0, 1, 1, 0], [0, 1, 0, 0], 4), 2)
        self.assertEqual(same_decisions([0, 1, 0, 0], [0, 1, 1, 0], 4), 2)
        self.assertEqual(same_decisions([0, 1, 1, 0, 1], [0, 1, 1, 0, 0], 4), 4)
        self.assertEqual(same_decisions([1, 1], [0, 1], 2), 0)

    def test_refuses_short_records(self):
        with self.assertRaises(MeasureError):
            same_decisions([0, 1], [0, 1, 1], 3)

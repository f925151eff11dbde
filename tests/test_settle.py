import math
import unittest

from measure import MeasureError
from measure.settle import settle_time_to_final, latest, settle_time, settled_since


def exponential(target, step, tau, start, stop=200e-6, points=4001):
    times = [stop * index / (points - 1) for index in range(points)]
    values = [target + (step if time < start else step * math.exp(-(time - start) / tau)) for time in times]
    return times, values


class Settle(unittest.TestCase):
    def test_exponential(self):
        times, values = exponential(0.55, 0.2, 10e-6, 5e-6)
        expected = 10e-6 * math.log(0.2 / 0.01)
        self.assertAlmostEqual(settle_time(times, values, 0.55, 0.01, 5e-6), expected, delta=0.2e-6)

    def test_from_below(self):
        times, values = exponential(0.55, -0.1, 4e-6, 0.0)
        self.assertAlmostEqual(settle_time(times, values, 0.55, 0.01, 0.0), 4e-6 * math.log(10), delta=0.2e-6)

    def test_never_settles(self):
        times, values = exponential(0.55, 0.2, 100e-6, 0.0)
        with self.assertRaises(MeasureError):
            settle_time(times, values, 0.55, 0.01, 0.0)


    def test_latest_in_both_orders(self):
        self.assertEqual(latest({"cm1": 30e-6, "cm2": 45e-6}), ("cm2", 45e-6))
        self.assertEqual(latest({"cm2": 45e-6, "cm1": 30e-6}), ("cm2", 45e-6))
        with self.assertRaises(MeasureError):
            latest({})


class SettleToFinal(unittest.TestCase):
    def test_falling_bias_line_settles_where_it_enters_the_band(self):
        times = [float(t) for t in range(0, 41)]
        values = [1.2 if t < 10 else max(0.6, 1.2 - 0.06 * (t - 10)) for t in times]
        # reaches 0.603 V at t = 19.95, inside 3 mV of 0.6 V from there
        self.assertAlmostEqual(settle_time_to_final(times, values, 3e-3, 5.0, 10.0), 14.95, places=6)

    def test_rising_line_is_read_the_same_way(self):
        times = [float(t) for t in range(0, 41)]
        values = [0.0 if t < 10 else min(0.6, 0.06 * (t - 10)) for t in times]
        self.assertAlmostEqual(settle_time_to_final(times, values, 3e-3, 5.0, 10.0), 14.95, places=6)

    def test_record_shorter_than_its_final_span_fails(self):
        with self.assertRaises(MeasureError):
            settle_time_to_final([0.0, 1.0], [0.0, 1.0], 1e-3, 0.5, 2.0)


class SettledSince(unittest.TestCase):
    def test_first_sample_of_the_last_stretch_inside_the_band(self):
        moments = [10.0, 14.0, 18.0, 22.0, 26.0, 30.0]
        samples = [0.70, 0.555, 0.60, 0.558, 0.545, 0.551]
        self.assertAlmostEqual(settled_since(moments, samples, 0.55, 0.01, 4.0), 18.0)

    def test_every_sample_inside_reads_the_first_sample(self):
        self.assertAlmostEqual(settled_since([10.0, 14.0], [0.55, 0.552], 0.55, 0.01, 4.0), 6.0)

    def test_from_below(self):
        moments = [10.0, 14.0, 18.0]
        self.assertAlmostEqual(settled_since(moments, [0.40, 0.535, 0.548], 0.55, 0.01, 4.0), 14.0)

    def test_band_is_not_twice_as_wide(self):
        # 15 mV off is outside a 10 mV band
        self.assertAlmostEqual(settled_since([10.0, 14.0, 18.0], [0.565, 0.565, 0.55], 0.55, 0.01, 4.0), 14.0)

    def test_last_sample_outside_or_no_samples_fails(self):
        with self.assertRaises(MeasureError):
            settled_since([10.0, 14.0], [0.55, 0.60], 0.55, 0.01, 4.0)
        with self.assertRaises(MeasureError):
            settled_since([], [], 0.55, 0.01, 4.0)
        with self.assertRaises(MeasureError):
            settled_since([10.0, 14.0], [0.55], 0.55, 0.01, 4.0)


if __name__ == "__main__":
    unittest.main()

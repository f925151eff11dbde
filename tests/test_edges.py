import unittest

from measure import MeasureError
from measure.edges import crossings, gap_middles, pulse_middles


class Edges(unittest.TestCase):
    def test_rising_and_falling(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 1.2, 1.2, 0.0, 0.0]
        self.assertEqual(crossings(times, values, 0.6, rising=True), [0.5])
        self.assertEqual(crossings(times, values, 0.6, rising=False), [2.5])

    def test_gap(self):
        times = [0, 1, 2, 3, 4, 5, 6, 7, 8]
        first = [1, 1, 0, 0, 0, 0, 1, 1, 0]
        second = [0, 0, 0, 0, 1, 1, 0, 0, 0]
        # first falls at 1.5, second rises at 3.5
        self.assertEqual(gap_middles(times, first, second, 0.5), [2.5])
        with self.assertRaises(MeasureError):
            gap_middles(times, second, [0] * 9, 0.5)

    def test_pulse_middles(self):
        times = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9]
        # high from 1.5 to 3.5 and from 5.5 to 7.5; the rise at 8.5 has no fall in the record
        values = [0, 0, 1, 1, 0, 0, 1, 1, 0, 1]
        self.assertEqual(pulse_middles(times, values, 0.5), [2.5, 6.5])
        # a record that starts high skips the part pulse
        starting_high = [1, 1, 0, 0, 1, 1, 0, 0, 1, 1]
        self.assertEqual(pulse_middles(times, starting_high, 0.5), [4.5])
        self.assertEqual(pulse_middles(times, [0] * 10, 0.5), [])
        with self.assertRaises(MeasureError):
            pulse_middles([0], [1], 0.5)


if __name__ == "__main__":
    unittest.main()

import unittest

from measure import MeasureError
from measure.edges import crossings, delays, fall_middles, gap_middles, pulse_middles, step_ratios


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

    def test_fall_window(self):
        times = [0, 1, 2, 3, 4, 5, 6, 7, 8]
        first = [1, 1, 0, 0, 0, 1, 1, 0, 0]
        second = [1, 1, 1, 1, 0, 1, 1, 1, 0]
        # first falls at 1.5 and 6.5, second at 3.5 and 7.5
        self.assertEqual(fall_middles(times, first, second, 0.5), [2.5, 7.0])
        # the order matters: second falling first gives windows up to the next fall of first
        self.assertEqual(fall_middles(times, second, first, 0.5), [5.0])
        with self.assertRaises(MeasureError):
            fall_middles(times, first, [1] * 9, 0.5)

    def test_delays(self):
        # each start takes the first end after it, whatever the order of the ends
        self.assertEqual(delays([1.0, 5.0], [7.0, 2.5, 6.0]), [1.5, 1.0])
        self.assertEqual(delays([1.0, 5.0], [2.5]), [1.5])
        self.assertEqual(delays([1.0], []), [])

    def test_step_ratios(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
        drive = [0.0, 0.0, 3.0, 3.0, 0.0, 0.0]
        gate = [0.0, 0.0, 1.8, 1.8, -0.1, -0.1]
        ratios = step_ratios(times, drive, gate, [1.5, 3.5], 0.5, 0.5)
        self.assertAlmostEqual(ratios[0], 0.6)
        self.assertAlmostEqual(ratios[1], 1.9 / 3.0)
        with self.assertRaises(MeasureError):
            step_ratios(times, [1.0] * 6, gate, [1.5], 0.5, 0.5)
        with self.assertRaises(MeasureError):
            step_ratios(times, drive, gate, [], 0.5, 0.5)
        with self.assertRaises(MeasureError):
            step_ratios(times, drive, gate, [4.8], 0.5, 0.5)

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

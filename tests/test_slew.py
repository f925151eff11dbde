import unittest

from measure import MeasureError
from measure.slew import slew_rate


def ramp(slope, start=1e-6, stop=2e-6, step=1e-9, level=0.0):
    times = [index * step for index in range(int(3e-6 / step) + 1)]
    values = [level + slope * (min(max(time, start), stop) - start) for time in times]
    return times, values


class SlewRate(unittest.TestCase):
    def test_ramp_with_a_known_slope(self):
        times, values = ramp(0.6e6)
        self.assertAlmostEqual(slew_rate(times, values, 0.0, times[-1], 10e-9) / 1e6, 0.6, places=6)

    def test_falling_ramp_reads_its_magnitude(self):
        times, values = ramp(-1.2e6, level=0.5)
        self.assertAlmostEqual(slew_rate(times, values, 0.0, times[-1], 10e-9) / 1e6, 1.2, places=6)

    def test_steps_before_start_do_not_count(self):
        times, values = ramp(0.6e6)
        values = [value + (0.3 if time < 0.5e-6 else 0.0) for time, value in zip(times, values)]
        self.assertAlmostEqual(slew_rate(times, values, 0.6e-6, times[-1], 10e-9) / 1e6, 0.6, places=6)
        self.assertGreater(slew_rate(times, values, 0.0, times[-1], 10e-9) / 1e6, 20)

    def test_uneven_time_points(self):
        times = [0.0, 1e-9, 1.5e-9, 7e-9, 30e-9, 31e-9, 60e-9]
        values = [2e6 * time for time in times]
        self.assertAlmostEqual(slew_rate(times, values, 0.0, 60e-9, 10e-9) / 1e6, 2.0, places=6)

    def test_refuses_bad_input(self):
        times, values = ramp(0.6e6)
        for case in ((times, values[:-1], 0.0, 1e-6), (times[::-1], values, 0.0, 1e-6),
                     (times, values, -1e-6, 1e-6), (times, values, 0.0, 5e-6),
                     (times, values, 1e-6, 1.005e-6), (times, [float("nan")] * len(times), 0.0, 1e-6)):
            with self.subTest(start=case[2], stop=case[3]), self.assertRaises(MeasureError):
                slew_rate(*case, 10e-9)
        with self.assertRaises(MeasureError):
            slew_rate([0.0], [0.0], 0.0, 0.0, 10e-9)


if __name__ == "__main__":
    unittest.main()

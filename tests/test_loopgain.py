import cmath
import math
import unittest

from measure import MeasureError
from measure.loopgain import phase_margin, worst


def sweep(function, start=1.0, stop=1e9, points_per_decade=200):
    count = int(math.log10(stop / start) * points_per_decade) + 1
    freq = [start * 10 ** (index / points_per_decade) for index in range(count)]
    return freq, [function(2j * math.pi * f) for f in freq]


class PhaseMargin(unittest.TestCase):
    def test_integrator_with_delay(self):
        # T = wu/s * exp(-s tau) crosses at wu with a margin of 90 - wu tau in degrees
        unity, delay = 2 * math.pi * 1e6, 50e-9
        freq, gain = sweep(lambda s: unity / s * cmath.exp(-s * delay))
        margin, crossover, _ = phase_margin(freq, gain)
        self.assertAlmostEqual(crossover, 1e6, delta=2e3)
        self.assertAlmostEqual(margin, 90 - math.degrees(unity * delay), delta=0.2)

    def test_two_poles(self):
        dc, first, second = 1000.0, 2 * math.pi * 1e3, 2 * math.pi * 1e6
        freq, gain = sweep(lambda s: dc / ((1 + s / first) * (1 + s / second)))
        low, high = 1e3, 1e8
        for _ in range(200):
            middle = math.sqrt(low * high)
            w = 2 * math.pi * middle
            if dc / math.sqrt((1 + (w / first) ** 2) * (1 + (w / second) ** 2)) > 1:
                low = middle
            else:
                high = middle
        w = 2 * math.pi * low
        expected = 180 - math.degrees(math.atan(w / first) + math.atan(w / second))
        margin, _, dc_db = phase_margin(freq, gain)
        self.assertAlmostEqual(margin, expected, delta=0.2)
        self.assertAlmostEqual(dc_db, 60.0, delta=0.01)

    def test_sweep_starting_above_two_poles(self):
        # two poles below the sweep put the first phase near -140 degrees; still negative feedback
        first, second, third = 2 * math.pi * 1e2, 2 * math.pi * 3e3, 2 * math.pi * 1e7
        loop = lambda s: 1e7 * (1 + s / (2 * math.pi * 1e5)) / ((1 + s / first) * (1 + s / second) * (1 + s / third))
        freq, gain = sweep(loop, start=1e4)
        margin, crossover, _ = phase_margin(freq, gain)
        reference = [loop(2j * math.pi * f) for f in freq]
        index = min(range(len(freq)), key=lambda k: abs(abs(reference[k]) - 1))
        expected = 180 + math.degrees(cmath.phase(reference[index]))
        self.assertLess(math.degrees(cmath.phase(gain[0])), -120)
        self.assertAlmostEqual(margin, expected, delta=0.5)

    def test_refuses_positive_feedback_and_no_crossing(self):
        freq, gain = sweep(lambda s: -1000 / (1 + s / 1e3))
        with self.assertRaises(MeasureError):
            phase_margin(freq, gain)
        freq, gain = sweep(lambda s: -2 * math.pi * 1e6 / s)
        with self.assertRaises(MeasureError):
            phase_margin(freq, gain)
        freq, gain = sweep(lambda s: 1000 / (1 + s / 1e3), stop=1e4)
        with self.assertRaises(MeasureError):
            phase_margin(freq, gain)
        with self.assertRaises(MeasureError):
            phase_margin([1.0, 1.0, 2.0], [10, 5, 0.5])

    def test_refuses_conditional_stability(self):
        # three poles at 1 kHz and a zero pair at 100 kHz: the phase passes -180 degrees near
        # 1.8 kHz with about 100 dB of gain, then climbs back before crossover near 10 MHz
        loop = lambda s: 1e6 * (1 + s / (2 * math.pi * 1e5)) ** 2 / (1 + s / (2 * math.pi * 1e3)) ** 3
        freq, gain = sweep(loop, start=10.0)
        with self.assertRaises(MeasureError):
            phase_margin(freq, gain)
        # the same loop with one pole less never reaches -180 degrees and is read
        loop = lambda s: 1e6 * (1 + s / (2 * math.pi * 1e5)) / (1 + s / (2 * math.pi * 1e3)) ** 2
        freq, gain = sweep(loop, start=10.0)
        margin, _, _ = phase_margin(freq, gain)
        self.assertGreater(margin, 0)

    def test_worst_in_both_orders(self):
        self.assertEqual(worst({"phase1": 52.0, "phase2": 71.0}), ("phase1", 52.0))
        self.assertEqual(worst({"phase2": 71.0, "phase1": 52.0}), ("phase1", 52.0))
        with self.assertRaises(MeasureError):
            worst({})


if __name__ == "__main__":
    unittest.main()

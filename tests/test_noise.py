import math
import unittest

from measure import MeasureError
from measure.noise import value_at, white_flicker_fit


def sweep(start=10.0, stop=1e9, per_decade=20):
    count = round(math.log10(stop / start) * per_decade) + 1
    return [start * 10 ** (index / per_decade) for index in range(count)]


class WhiteFlickerFit(unittest.TestCase):
    def test_known_white_and_flicker(self):
        freq = sweep()
        for white, flicker in ((1.7e-14, 1.3e-10), (3.4e-14, 0.6e-10)):
            with self.subTest(white=white):
                density = [white + flicker / f for f in freq]
                found_white, found_flicker, steep, error = white_flicker_fit(freq, density, 2e3, 3e5)
                self.assertAlmostEqual(found_white / white, 1, places=7)
                self.assertAlmostEqual(found_flicker / flicker, 1, places=7)
                self.assertLess(abs(steep), 1e-7 * flicker * 2e3)
                self.assertLess(error, 1e-7)

    def test_steep_term_is_not_taken_for_flicker(self):
        freq = sweep()
        density = [1.7e-14 + 1.1e-10 / f + 4e-7 / f ** 2 for f in freq]
        white, flicker, steep, _ = white_flicker_fit(freq, density, 2e3, 3e5)
        self.assertAlmostEqual(white / 1.7e-14, 1, places=6)
        self.assertAlmostEqual(flicker / 1.1e-10, 1, places=6)
        self.assertAlmostEqual(steep / 4e-7, 1, places=6)

    def test_only_the_band_counts(self):
        freq = sweep()
        density = [1e-14 + 1e-10 / f + (1e-10 if f < 1e3 or f > 1e6 else 0) for f in freq]
        white, flicker, _, _ = white_flicker_fit(freq, density, 2e3, 3e5)
        self.assertAlmostEqual(white / 1e-14, 1, places=7)
        self.assertAlmostEqual(flicker / 1e-10, 1, places=7)

    def test_largest_error(self):
        freq = sweep()
        density = [(1e-14 + 1e-10 / f) * (1.1 if abs(f - 1e4) < 1 else 1) for f in freq]
        _, _, _, error = white_flicker_fit(freq, density, 2e3, 3e5)
        self.assertAlmostEqual(error, 0.1 / 1.1, delta=0.01)

    def test_refuses_bad_spectra(self):
        freq = sweep()
        density = [1e-14 + 1e-10 / f for f in freq]
        with self.assertRaises(MeasureError):
            white_flicker_fit(freq, density, 2e5, 2.2e5)
        with self.assertRaises(MeasureError):
            white_flicker_fit(freq, density[:-1], 2e3, 3e5)
        with self.assertRaises(MeasureError):
            white_flicker_fit(freq, [-value for value in density], 2e3, 3e5)
        with self.assertRaises(MeasureError):
            white_flicker_fit(freq[::-1], density, 2e3, 3e5)
        # a density that falls to the top of the band is no white floor
        with self.assertRaises(MeasureError):
            white_flicker_fit(freq, [1e-10 / f - 1e-16 for f in freq], 2e3, 3e5)


class ValueAt(unittest.TestCase):
    def test_power_law_between_points(self):
        freq = [1e3, 1e4, 1e5]
        self.assertAlmostEqual(value_at(freq, [100.0, 10.0, 1.0], 3e3), 100 / 3, places=9)
        self.assertAlmostEqual(value_at(freq, [2.0, 2.0, 2.0], 1e4), 2.0)
        with self.assertRaises(MeasureError):
            value_at(freq, [2.0, 2.0, 2.0], 2e5)


if __name__ == "__main__":
    unittest.main()

import unittest

from measure import MeasureError
from measure.decode import ideal_loop
from measure.sinc3 import bits_from_levels, decode, sinc3_taps, sinc3_words


class Sinc3(unittest.TestCase):
    def test_taps(self):
        taps = sinc3_taps(64)
        self.assertEqual(len(taps), 190)
        self.assertEqual(sum(taps), 64 ** 3)
        self.assertEqual(taps[0], 1)
        self.assertEqual(taps[1], 3)

    def test_constant_streams(self):
        self.assertEqual(decode([1] * 256, 0.9), 0.9)
        self.assertEqual(decode([0] * 256, 0.9), -0.9)

    def test_patterns_with_known_means(self):
        self.assertAlmostEqual(decode([1, 0] * 128, 0.9), 0.0, places=12)
        self.assertAlmostEqual(decode([1, 1, 1, 0] * 64, 0.9), 0.45, places=12)
        self.assertAlmostEqual(decode([0, 0, 0, 1] * 64, 0.9), -0.45, places=12)

    def test_ideal_loop(self):
        for vin in (-0.6, 0.05, 0.6):
            with self.subTest(vin=vin):
                self.assertAlmostEqual(decode(ideal_loop(vin, 256, 0.9), 0.9), vin, delta=2e-4)

    def test_word_alignment(self):
        # one 1 as the newest bit of the first word, then 64 bits older in the second,
        # where the sinc3 weight is 65*66/2 - 3*1*2/2
        bits = [0] * 191 + [1] + [0] * 64
        words = sinc3_words(bits)
        self.assertEqual(words, [1, 2142])

    def test_refuses_short_or_garbled(self):
        with self.assertRaises(MeasureError):
            decode([1] * 189, 0.9)
        with self.assertRaises(MeasureError):
            decode([1] * 200 + [2] + [0] * 55, 0.9)
        with self.assertRaises(MeasureError):
            decode([], 0.9)

    def test_levels(self):
        self.assertEqual(bits_from_levels([1.19, 0.01, 1.0], 1.2), [1, 0, 1])
        with self.assertRaises(MeasureError):
            bits_from_levels([1.19, 0.6], 1.2)


if __name__ == "__main__":
    unittest.main()

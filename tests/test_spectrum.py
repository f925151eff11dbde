import math
import unittest

import numpy

from measure import MeasureError
from measure.spectrum import coherent_bin, power_spectrum, sndr_db

LENGTH = 8192
BAND = 256


def sine(bin_, amplitude=1.0, phase=0.3):
    n = numpy.arange(LENGTH)
    return amplitude * numpy.sin(2 * math.pi * bin_ * n / LENGTH + phase)


class Spectrum(unittest.TestCase):
    def test_sine_power(self):
        power = power_spectrum(sine(31, amplitude=0.5))
        self.assertAlmostEqual(power[27:36].sum(), 0.125, places=4)

    def test_harmonic(self):
        # a third harmonic 40 dB down, inside the band, with nothing else
        record = sine(31) + 0.01 * sine(93, phase=1.1)
        self.assertAlmostEqual(sndr_db(record, 31, BAND), 40.0, delta=0.01)

    def test_harmonic_outside_band(self):
        record = sine(31) + 0.01 * sine(301, phase=1.1)
        self.assertGreater(sndr_db(record, 31, BAND), 120)

    def test_white_noise(self):
        # noise of variance s2 spreads evenly over LENGTH/2 bins, BAND - 4 of them in band
        rng = numpy.random.default_rng(7)
        sigma = 1e-3
        record = sine(31, amplitude=0.5) + rng.normal(0, sigma, LENGTH)
        expected = 10 * math.log10(0.125 / (sigma ** 2 * (BAND - 4 - 9) / (LENGTH / 2)))
        self.assertAlmostEqual(sndr_db(record, 31, BAND), expected, delta=0.5)

    def test_amplitude_counts(self):
        rng = numpy.random.default_rng(3)
        noise = rng.normal(0, 1e-3, LENGTH)
        full = sndr_db(sine(31) + noise, 31, BAND)
        half = sndr_db(sine(31, amplitude=0.5) + noise, 31, BAND)
        self.assertAlmostEqual(full - half, 6.02, delta=0.05)

    def test_refuses(self):
        with self.assertRaises(MeasureError):
            sndr_db(sine(31)[:32], 3, 10)
        with self.assertRaises(MeasureError):
            sndr_db(sine(300), 300, BAND)
        with self.assertRaises(MeasureError):
            sndr_db(sine(2), 2, BAND)
        record = sine(31)
        record[100] = float("nan")
        with self.assertRaises(MeasureError):
            sndr_db(record, 31, BAND)

    def test_coherent_bin(self):
        self.assertEqual(coherent_bin(56.6, 128e3, 65536), 29)
        # 60 Hz is 30.7 bins, and the even 30 moves up to 31
        self.assertEqual(coherent_bin(60.0, 128e3, 65536), 31)
        with self.assertRaises(MeasureError):
            coherent_bin(0.1, 128e3, 65536)

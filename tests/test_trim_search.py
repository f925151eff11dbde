import unittest

from benches.trim import decimated_offset, search
from measure import MeasureError
from measure.decode import ideal_loop


def linear(untrimmed, lsb=1.5e-3, gain=1.0):
    calls = []

    def offset(code):
        calls.append(code)
        return untrimmed + gain * lsb * code
    return offset, calls


class Search(unittest.TestCase):
    def test_positive_offset_takes_negative_code(self):
        offset, _ = linear(7.9e-3)
        best, residuals, untrimmed = search(offset)
        self.assertEqual(best, -5)
        self.assertAlmostEqual(residuals[best], 0.4e-3)
        self.assertAlmostEqual(untrimmed, 7.9e-3)

    def test_negative_offset_takes_positive_code(self):
        offset, _ = linear(-7.9e-3)
        best, residuals, _ = search(offset)
        self.assertEqual(best, 5)
        self.assertAlmostEqual(residuals[best], -0.4e-3)

    def test_neighbour_beats_plain_approximation(self):
        # a plain search stops at -5 (residual 1.2 mV), the neighbour -6 leaves -0.3 mV
        offset, _ = linear(8.7e-3)
        best, residuals, _ = search(offset)
        self.assertEqual(best, -6)
        self.assertAlmostEqual(residuals[-5], 1.2e-3)
        self.assertIn(-4, residuals)
        self.assertIn(-7, residuals)

    def test_gain_error_and_range_end(self):
        offset, calls = linear(30e-3, gain=1.3)
        best, residuals, _ = search(offset)
        self.assertEqual(best, -15)
        self.assertTrue(all(-15 <= code <= 15 for code in calls))

    def test_zero_offset(self):
        offset, _ = linear(0.1e-3)
        best, residuals, _ = search(offset)
        self.assertEqual(best, 0)


class StreamModel:
    """Stands in for the model: the ideal loop at an input of offset + code * lsb."""

    def __init__(self, offset, lsb=1.5e-3, bits=None):
        self.offset, self.lsb, self.bits = offset, lsb, bits

    def run(self, cycles, vin_dc=0.0, trim=0):
        if self.bits is not None:
            return {"bit": [self.bits] * cycles}
        return {"bit": ideal_loop(vin_dc + self.offset + trim * self.lsb, cycles, 0.9)}


class DecimatedOffset(unittest.TestCase):
    def test_reads_the_input(self):
        for offset in (4.0e-3, -2.5e-3):
            self.assertAlmostEqual(decimated_offset(StreamModel(offset), 0), offset, delta=0.05e-3)
        self.assertAlmostEqual(decimated_offset(StreamModel(4.0e-3), -2), 1.0e-3, delta=0.05e-3)

    def test_full_scale_ends(self):
        self.assertAlmostEqual(decimated_offset(StreamModel(0, bits=1), 0), 0.9, places=9)
        self.assertAlmostEqual(decimated_offset(StreamModel(0, bits=0), 0), -0.9, places=9)

    def test_garbled_stream(self):
        with self.assertRaises(MeasureError):
            decimated_offset(StreamModel(0, bits=2), 0)

    def test_search_on_stream(self):
        model = StreamModel(7.9e-3)
        best, residuals, _ = search(lambda code: decimated_offset(model, code))
        self.assertEqual(best, -5)
        self.assertAlmostEqual(residuals[best], 0.4e-3, delta=0.05e-3)


if __name__ == "__main__":
    unittest.main()

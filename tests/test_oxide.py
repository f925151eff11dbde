import unittest

from measure import MeasureError
from measure.oxide import oxide_voltage, worst_oxide

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]
WAVES = {
    "gate": [0.0, 2.0, 2.2, 0.0, -1.0],
    "drain": [0.1, 0.1, 1.0, 1.0, 1.0],
    "vdd": [1.2] * 5,
}


class OxideVoltage(unittest.TestCase):
    def test_known_peaks(self):
        # gate to ground peaks at 2.2 V; against the drain at -1.0 - 1.0 = -2.0 V
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, "gate", ["0"], 0.0, 4.0), 2.2)
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, "gate", ["drain"], 0.0, 4.0), 2.0)
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, "gate", ["drain", "vdd"], 3.0, 4.0), 2.2)

    def test_window(self):
        # the -1.0 V at 4 s lies outside, so the worst is 2.2 - 1.0 at 2 s against the drain
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, "gate", ["drain"], 0.0, 3.0), 1.9)

    def test_sign_does_not_matter(self):
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, "vdd", ["gate"], 0.0, 4.0), 2.2)

    def test_refuses_bad_input(self):
        with self.assertRaises(MeasureError):
            oxide_voltage(TIMES, WAVES, "gate", ["absent"], 0.0, 4.0)
        with self.assertRaises(MeasureError):
            oxide_voltage(TIMES, WAVES, "gate", [], 0.0, 4.0)
        with self.assertRaises(MeasureError):
            oxide_voltage(TIMES, WAVES, "gate", ["0"], 5.0, 6.0)
        with self.assertRaises(MeasureError):
            oxide_voltage(TIMES, {"gate": [0.0, 1.0]}, "gate", ["0"], 0.0, 4.0)
        with self.assertRaises(MeasureError):
            oxide_voltage(TIMES, {"gate": [0.0, 1.0, float("nan"), 0.0, 0.0]}, "gate", ["0"], 0.0, 4.0)


class WorstOxide(unittest.TestCase):
    def test_picks_the_larger_in_either_order(self):
        low = ("vdd", ["drain"])       # 1.1 V at most
        high = ("gate", ["vdd"])       # 2.2 V at 4 s
        for devices in ({"low": low, "high": high}, {"high": high, "low": low}):
            with self.subTest(order=list(devices)):
                volts, name = worst_oxide(TIMES, WAVES, devices, 0.0, 4.0)
                self.assertEqual(name, "high")
                self.assertAlmostEqual(volts, 2.2)

    def test_refuses_no_devices(self):
        with self.assertRaises(MeasureError):
            worst_oxide(TIMES, WAVES, {}, 0.0, 4.0)


if __name__ == "__main__":
    unittest.main()

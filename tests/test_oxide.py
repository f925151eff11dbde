import unittest

from measure import MeasureError
from measure.oxide import oxide_voltage, worst_oxide

TIMES = [0.0, 1.0, 2.0, 3.0, 4.0]
WAVES = {
    "gate": [0.0, 2.0, 2.2, 0.0, -1.0],
    "drain": [0.1, 0.1, 1.0, 1.0, 1.0],
    "vdd": [1.2] * 5,
    # a preset on VDDH passing 0.55 V, off for the last two samples
    "pdh": [3.6, 3.6, 3.6, 1.3, 0.0],
    "held": [0.55, 0.55, 0.55, 0.55, 0.55],
    "low": [0.45, 0.45, 0.45, 0.45, 0.45],
}


class OxideVoltage(unittest.TestCase):
    def test_off_device_reads_every_terminal(self):
        # at 4 s the gate is at -1.0 V, 2.2 V below the 1.2 V bulk and 2.0 V below the drain
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, ("n", "gate", "drain", "drain", "vdd"), 3.0, 4.0), 2.2)
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, ("n", "gate", "drain", "drain", "drain"), 3.0, 4.0), 2.0)

    def test_conducting_device_reads_gate_to_channel(self):
        # 3.6 - 0.45 on the lower end, not the 3.6 V to the bulk
        device = ("n", "pdh", "held", "low", "0")
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, device, 0.0, 2.0), 3.15)
        swapped = ("n", "pdh", "low", "held", "0")
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, swapped, 0.0, 2.0), 3.15)

    def test_bulk_counts_once_the_channel_is_gone(self):
        # at 3 s the gate is 0.85 V past the lower end, under the 1 V taken as formed
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, ("n", "pdh", "held", "low", "0"), 3.0, 4.0), 1.3)

    def test_pmos_channel(self):
        # gate at -1.0 under a 1.0 V channel: 2.0 V, while the 1.2 V well would give 2.2 V
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, ("p", "gate", "drain", "drain", "vdd"), 4.0, 4.0 + 1e-9), 2.0)
        # the same gate read as an NMOS has no channel and sees the well
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, ("n", "gate", "drain", "drain", "vdd"), 4.0, 4.0 + 1e-9), 2.2)

    def test_window(self):
        # the -1.0 V at 4 s lies outside, so the worst is 2.0 - 0.1 at 1 s
        self.assertAlmostEqual(oxide_voltage(TIMES, WAVES, ("n", "gate", "drain", "drain", "drain"), 0.0, 3.0), 1.9)

    def test_refuses_bad_input(self):
        with self.assertRaises(MeasureError):
            oxide_voltage(TIMES, WAVES, ("n", "gate", "absent", "drain", "0"), 0.0, 4.0)
        with self.assertRaises(MeasureError):
            oxide_voltage(TIMES, WAVES, ("x", "gate", "drain", "drain", "0"), 0.0, 4.0)
        with self.assertRaises(MeasureError):
            oxide_voltage(TIMES, WAVES, ("n", "gate", "drain", "drain", "0"), 5.0, 6.0)
        with self.assertRaises(MeasureError):
            oxide_voltage(TIMES, WAVES, ("n", "gate", "drain", "drain", "0"), 4.0, 4.0)
        with self.assertRaises(MeasureError):
            oxide_voltage(TIMES, {"gate": [0.0, 1.0]}, ("n", "gate", "0", "0", "0"), 0.0, 4.0)
        with self.assertRaises(MeasureError):
            oxide_voltage(TIMES, {"gate": [0.0, 1.0, float("nan"), 0.0, 0.0]}, ("n", "gate", "0", "0", "0"), 0.0, 4.0)


class WorstOxide(unittest.TestCase):
    def test_picks_the_larger_in_either_order(self):
        low = ("n", "vdd", "drain", "drain", "drain")       # 1.1 V at most
        high = ("n", "gate", "vdd", "vdd", "vdd")           # 2.2 V at 4 s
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

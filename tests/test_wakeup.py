import unittest

from benches.wakeup import half_cycle_samples, rest_toward_on
from measure import MeasureError
from measure.settle import latest, settle_time

PERIOD = 8.0


class HalfCycleSamples(unittest.TestCase):
    def test_ramp_is_read_in_the_middle_of_each_phase(self):
        times = [0.0, 40.0]
        values = [0.0, 4.0]
        moments, samples = half_cycle_samples(times, values, PERIOD, 10.0)
        self.assertEqual(moments, [16.0, 20.0, 24.0, 28.0, 32.0, 36.0, 40.0])
        self.assertAlmostEqual(samples[0], 1.6)
        self.assertAlmostEqual(samples[-1], 4.0)

    def test_wakeup_is_the_later_of_common_mode_and_bias(self):
        # a common mode that is right from the start and a bias that comes up late
        times = [float(t) for t in range(0, 101)]
        common = [0.55] * len(times)
        bias = [0.0 if t < 60 else 20e-9 for t in times]
        moments, cm = half_cycle_samples(times, common, PERIOD, 5.0)
        cm_time = settle_time(moments, cm, 0.55, 0.01, 5.0)
        moments, current = half_cycle_samples(times, bias, PERIOD, 5.0)
        bias_time = settle_time(moments, current, 20e-9, 2e-9, 5.0)
        self.assertEqual(latest({"cm": cm_time, "bias": bias_time}), ("bias", bias_time))
        self.assertEqual(latest({"bias": bias_time, "cm": cm_time}), ("bias", bias_time))
        self.assertGreater(bias_time, 50.0)

    def test_bias_that_never_comes_up_fails(self):
        times = [float(t) for t in range(0, 101)]
        current = [20e-9 if t < 60 else 0.0 for t in times]
        moments, samples = half_cycle_samples(times, current, PERIOD, 5.0)
        with self.assertRaises(MeasureError):
            settle_time(moments, samples, 20e-9, 2e-9, 5.0)


class RestTowardOn(unittest.TestCase):
    def test_gates_beyond_their_off_rails_read_negative(self):
        rests = [("n", -0.085), ("p", 1.2 + 0.090)]
        self.assertAlmostEqual(rest_toward_on(rests, 1.2), -0.085)

    def test_nmos_gate_above_vss_is_toward_on(self):
        self.assertAlmostEqual(rest_toward_on([("n", 0.030), ("p", 1.25)], 1.2), 0.030)

    def test_pmos_gate_below_vdd_is_toward_on(self):
        self.assertAlmostEqual(rest_toward_on([("n", -0.02), ("p", 1.16)], 1.2), 0.040)

    def test_worst_is_found_in_either_order(self):
        rests = [("n", 0.010), ("p", 1.2 - 0.049)]
        self.assertAlmostEqual(rest_toward_on(rests, 1.2), 0.049)
        self.assertAlmostEqual(rest_toward_on(list(reversed(rests)), 1.2), 0.049)

    def test_no_gate_or_unknown_kind_fails(self):
        with self.assertRaises(MeasureError):
            rest_toward_on([], 1.2)
        with self.assertRaises(MeasureError):
            rest_toward_on([("x", 0.0)], 1.2)


if __name__ == "__main__":
    unittest.main()

import unittest

from benches.wakeup import (PRESETS, half_cycle_samples, input_figure, larger_errors, output_changes,
                            phase_end_moments, preset_errors, rest_toward_on, worst_error)
from benches.start_charge import inner_nodes, started_nets
from measure import MeasureError
from measure.settle import latest, settle_time

PERIOD = 8.0


def square(times, rise, fall, period, high=1.0):
    """A square wave, high from rise to fall in every period, with 0.1 long edges."""
    values = []
    for time in times:
        phase = time % period
        if rise + 0.1 <= phase <= fall:
            values.append(high)
        elif rise <= phase < rise + 0.1:
            values.append(high * (phase - rise) / 0.1)
        elif fall < phase <= fall + 0.1:
            values.append(high * (1 - (phase - fall) / 0.1))
        else:
            values.append(0.0)
    return values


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


class PhaseEnds(unittest.TestCase):
    times = [index * 0.01 for index in range(4001)]

    def test_moments_precede_each_fall_of_either_phase(self):
        phase1 = square(self.times, 2.0, 5.9, PERIOD)
        phase2 = square(self.times, 6.0, 7.9, PERIOD)
        moments = phase_end_moments(self.times, [phase1, phase2], 0.5, 10.0, 0.2)
        expected = sorted([fall + 0.05 - 0.2 for fall in (13.9, 21.9, 29.9, 37.9)]
                          + [fall + 0.05 - 0.2 for fall in (15.9, 23.9, 31.9, 39.9)])
        self.assertEqual(len(moments), len(expected))
        for moment, value in zip(moments, expected):
            self.assertAlmostEqual(moment, value, places=6)

    def test_rising_edges_are_not_taken(self):
        phase1 = square(self.times, 2.0, 5.9, PERIOD)
        moments = phase_end_moments(self.times, [phase1], 0.5, 10.0, 0.0)
        for moment in moments:
            self.assertAlmostEqual(moment % PERIOD, 5.95, places=6)

    def test_sample_before_the_fall_reads_the_settled_level(self):
        # the common mode steps by 50 mV on every fall of phase 1 and is flat in between
        phase1 = square(self.times, 2.0, 5.9, PERIOD)
        common = [0.55 + (0.05 if (time % PERIOD) > 5.95 or (time % PERIOD) < 2.0 else 0.0) for time in self.times]
        moments = phase_end_moments(self.times, [phase1], 0.5, 10.0, 0.2)
        samples = [common[round(moment / 0.01)] for moment in moments]
        self.assertEqual(samples, [0.55] * len(moments))

    def test_no_fall_after_the_start_fails(self):
        with self.assertRaises(MeasureError):
            phase_end_moments(self.times, [[0.0] * len(self.times)], 0.5, 10.0, 0.2)


class OutputChanges(unittest.TestCase):
    times = [float(t) for t in range(0, 21)]

    def test_counts_both_ways_inside_the_window_only(self):
        settles = [3.3 if t < 4 else 0.0 for t in self.times]
        toggles = [3.3 if 6 <= t < 9 else 0.0 for t in self.times]
        quiet = [3.3] * len(self.times)
        counts = output_changes(self.times, {"hn": settles, "hp": toggles, "pdh": quiet}, 1.65, 5.0, 15.0)
        self.assertEqual(counts, {"hn": 0, "hp": 2, "pdh": 0})

    def test_threshold_is_where_crossings_are_read(self):
        # a dip to 2 V from 3.3 V does not cross 1.65 V
        dip = [2.0 if t == 10 else 3.3 for t in self.times]
        self.assertEqual(output_changes(self.times, {"hp": dip}, 1.65, 5.0, 15.0), {"hp": 0})
        self.assertEqual(output_changes(self.times, {"hp": dip}, 2.5, 5.0, 15.0), {"hp": 2})

    def test_empty_window_or_no_outputs_fails(self):
        with self.assertRaises(MeasureError):
            output_changes(self.times, {"hn": [0.0] * len(self.times)}, 1.65, 15.0, 5.0)
        with self.assertRaises(MeasureError):
            output_changes(self.times, {}, 1.65, 5.0, 15.0)

    def test_garbled_waveform_fails(self):
        with self.assertRaises(MeasureError):
            output_changes(self.times, {"hn": [0.0, 3.3]}, 1.65, 5.0, 15.0)


class PresetErrors(unittest.TestCase):
    presets = (("sump", "v(sump)", "v(vcmi)"), ("out1p", "v(out1p)", "v(vcm)"), ("bp", "v(bp)", "v(cmbias)"))

    def test_each_node_against_its_own_reference(self):
        levels = {"v(sump)": 0.32, "v(vcmi)": 0.30, "v(out1p)": 0.50, "v(vcm)": 0.55, "v(bp)": 0.70, "v(cmbias)": 0.69}
        errors = preset_errors(levels, self.presets)
        self.assertAlmostEqual(errors["sump"], 0.02)
        self.assertAlmostEqual(errors["out1p"], -0.05)
        self.assertAlmostEqual(errors["bp"], 0.01)
        self.assertEqual(worst_error(errors)[0], "out1p")
        self.assertAlmostEqual(worst_error(errors)[1], -0.05)

    def test_worst_in_either_order(self):
        self.assertEqual(worst_error({"a": 0.03, "b": -0.04}), ("b", -0.04))
        self.assertEqual(worst_error({"b": -0.04, "a": 0.03}), ("b", -0.04))

    def test_larger_of_two_records_in_either_order(self):
        first, second = {"a": 0.03, "b": -0.01}, {"a": -0.02, "b": 0.05}
        self.assertEqual(larger_errors(first, second), {"a": 0.03, "b": 0.05})
        self.assertEqual(larger_errors(second, first), {"a": 0.03, "b": 0.05})
        with self.assertRaises(MeasureError):
            larger_errors(first, {"a": 0.0})

    def test_missing_level_or_no_presets_fails(self):
        with self.assertRaises(MeasureError):
            preset_errors({"v(sump)": 0.3}, self.presets)
        with self.assertRaises(MeasureError):
            preset_errors({}, ())
        with self.assertRaises(MeasureError):
            worst_error({})

    def test_every_preset_of_the_bench_is_listed(self):
        labels = [label for label, _, _ in PRESETS]
        self.assertEqual(len(labels), 18)
        self.assertEqual(len(set(labels)), 18)


class StartCharge(unittest.TestCase):
    deck = """title
.ic v(xdut.out1p)={start_level} v(xdut.xint1.xcore.sump)={start_level}
+ v(xdut.xint1.xcore.xsinp_gn)={start_level} v(xdut.xint2.sump)={start_level}
.csparam vdd={vdd}
"""
    netlist = """.subckt integrator1_core sump outp
X0 sump outp cap_cmim l=2.53u w=2.53u
X1 outp sump cap_cmim l=2.53u w=2.53u
X2 xtrp_t0 xtrp_b0 cap_cmim l=2.53u w=2.53u
X3 xsinp_gn hnin cap_cmim l=1.99u w=1.99u
X4 sump vss sg13_lv_nmos w=1u l=1u
.ends
"""

    def test_core_nets_and_ports_of_the_ic_lines(self):
        self.assertEqual(started_nets(self.deck), {"outp", "sump", "xsinp_gn"})

    def test_plus_plates_on_started_nets_only(self):
        nodes = inner_nodes(self.netlist, {"outp", "sump", "xsinp_gn"})
        self.assertEqual(nodes, ["xdut.xint1.xcore.x0.1", "xdut.xint1.xcore.x1.1", "xdut.xint1.xcore.x3.1"])
        self.assertEqual(inner_nodes(self.netlist, {"sump"}), ["xdut.xint1.xcore.x0.1"])

    def test_deck_without_ic_or_netlist_without_subcircuit_fails(self):
        with self.assertRaises(MeasureError):
            started_nets("title\n.tran 1n 1u\n")
        with self.assertRaises(MeasureError):
            inner_nodes("X0 sump outp cap_cmim\n", {"sump"})


class InputFigure(unittest.TestCase):
    def test_names_carry_sign_and_millivolts(self):
        self.assertEqual(input_figure(-0.6), "wakeup_n600mv_us")
        self.assertEqual(input_figure(0.6), "wakeup_p600mv_us")
        self.assertEqual(input_figure(0.05), "wakeup_p50mv_us")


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

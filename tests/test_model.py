import shutil
import tempfile
import unittest
from pathlib import Path

from measure import MeasureError
from measure.agreement import largest_difference
from measure.trimwiring import unit_ratios
from model.run import Model

FULL_SCALE = 0.9
ROOT = Path(__file__).resolve().parent.parent


def amplifier(gain=1e9, slew=1e9, crossover=1e9, noise_gain=1.25):
    return {"gain": [[-1.0, gain], [1.0, gain]], "offset_v": 0.0, "slew_v_per_us": slew,
            "crossover_hz": {"phase1": crossover, "phase2": crossover},
            "noise": {"white_v2_hz": 1e-14, "flicker_v2": 1e-12, "noise_gain_dc": noise_gain}}


def params(**first):
    # noise gain 1 + cs/ci leaves no summing-node wiring
    return {"temp_c": 27.0, "ota1": amplifier(**first), "ota2": amplifier(noise_gain=1.5),
            "trim_offset_ratio": unit_ratios()}


def ideal_states(vin, cycles):
    """Decisions and integrator outputs of the loop x1 += b1 (u - v), x2 += a2 x1 - b2 v."""
    x1 = x2 = 0.0
    bits, out1, out2 = [], [], []
    for index in range(cycles):
        decision = -1 if index == 0 else (1 if x2 > 0 else -1)
        x1, x2 = x1 + 0.25 * (vin - decision * FULL_SCALE), x2 + 0.5 * x1 - 0.25 * decision * FULL_SCALE
        bits.append(int(decision > 0))
        out1.append(x1)
        out2.append(x2)
    return bits, out1, out2


class IdealLoop(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        cls.model = Model(cls.folder / "ideal", params())

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_matches_the_difference_equations(self):
        # inputs off the grid where the ideal loop lands exactly on zero, a tie that the
        # model's 1/A of 1e-9 decides either way
        for vin in (-0.6013, 0.0517, 0.6021):
            record = self.model.run(128, vin_dc=vin, noiseless=True)
            bits, out1, out2 = ideal_states(vin, 128)
            self.assertEqual(record["bit"], bits)
            self.assertLess(largest_difference(record["out1"], out1, 128)[0], 1e-6)
            self.assertLess(largest_difference(record["out2"], out2, 128)[0], 1e-6)

    def test_ones_counts(self):
        counts = [sum(self.model.run(128, vin_dc=vin, noiseless=True)["bit"]) for vin in (-0.6, 0.05, 0.6)]
        self.assertEqual(counts, [22, 67, 106])

    def test_trim_code_acts_as_input(self):
        # +10 codes put 10 * 10 fF * 30 mV = 3 fC onto 800 fF, as 15 mV of input does
        coded = self.model.run(1, vin_dc=0.0, trim=10, noiseless=True)["out1"][0]
        applied = self.model.run(1, vin_dc=0.015, noiseless=True)["out1"][0]
        self.assertAlmostEqual(coded, applied, places=9)

    def test_trim_ratio_scales_the_sampled_offset(self):
        # 1 mV of offset; one more unit of ratio at magnitude 10 adds 200 fF x 1 mV = 0.2 fC,
        # 0.25 mV on 800 fF, with the offset's sign and for either sign of the code
        for offset in (1e-3, -1e-3):
            base, raised = params(), params()
            base["ota1"]["offset_v"] = raised["ota1"]["offset_v"] = offset
            raised["trim_offset_ratio"][10] += 1.0
            first = Model(self.folder / "ratio_base", base)
            second = Model(self.folder / "ratio_raised", raised)
            for code in (10, -10):
                moved = (second.run(1, trim=code, noiseless=True)["out1"][0]
                         - first.run(1, trim=code, noiseless=True)["out1"][0])
                self.assertAlmostEqual(moved, offset / 4, places=9)
            # other magnitudes keep the base ratio
            self.assertAlmostEqual(second.run(1, trim=9, noiseless=True)["out1"][0],
                                   first.run(1, trim=9, noiseless=True)["out1"][0], places=12)

    def test_trim_ratio_table_must_be_whole(self):
        short = params()
        short["trim_offset_ratio"] = short["trim_offset_ratio"][:15]
        with self.assertRaises(MeasureError):
            Model(self.folder / "short", short)

    def test_noise_follows_the_seed(self):
        first = self.model.run(64, vin_dc=0.1, seed=3)["out1"]
        again = self.model.run(64, vin_dc=0.1, seed=3)["out1"]
        other = self.model.run(64, vin_dc=0.1, seed=4)["out1"]
        self.assertEqual(first, again)
        self.assertNotEqual(first, other)

    def test_halved_a2_moves_the_integrator_figure(self):
        # a copy of the model with a2 halved, as a wrong second-integrator ratio would give
        source = (ROOT / "model" / "segdom.sv").read_text()
        halved = source.replace("q2 = CS21 * sampled + CS22 * (sampled - decision * FULL_SCALE)",
                                "q2 = 0.5 * (CS21 + CS22) * sampled - CS22 * decision * FULL_SCALE")
        self.assertNotEqual(halved, source)
        copy = self.folder / "halved.sv"
        copy.write_text(halved)
        model = Model(self.folder / "halved", params(), sources=[str(copy), str(ROOT / "model" / "segdom_tb.sv")])
        _, _, out2 = ideal_states(0.6, 16)
        right = largest_difference(self.model.run(16, vin_dc=0.6, noiseless=True)["out2"], out2, 16)[0]
        wrong = largest_difference(model.run(16, vin_dc=0.6, noiseless=True)["out2"], out2, 16)[0]
        self.assertLess(right, 1e-6)
        self.assertGreater(wrong, 0.05)


class Amplifier(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_finite_gain(self):
        # first cycle from zero: out = cs (u + 0.9) / (ci + (ci + cs) / A) with no wiring
        model = Model(self.folder / "gain", params(gain=100.0))
        out = model.run(1, vin_dc=0.3, noiseless=True)["out1"][0]
        self.assertAlmostEqual(out, 200e-15 * 1.2 / (800e-15 + 1000e-15 / 100.0), places=9)

    def test_slewing(self):
        # 0.01 V/us for the 3.8 us phase moves 38 mV of the 300 mV asked
        model = Model(self.folder / "slew", params(slew=0.01))
        out = model.run(1, vin_dc=0.3, noiseless=True)["out1"][0]
        self.assertAlmostEqual(out, 0.038, places=9)

    def test_single_pole(self):
        # no slewing; a crossover of 0.1 / (2 pi 3.8 us) leaves exp(-0.1) of the step
        model = Model(self.folder / "pole", params(crossover=0.1 / (2 * 3.141592653589793 * 3.8e-6)))
        out = model.run(1, vin_dc=0.3, noiseless=True)["out1"][0]
        self.assertAlmostEqual(out, 0.3 * (1 - 2.718281828459045 ** -0.1), places=7)

    def test_missing_parameter(self):
        broken = params()
        del broken["ota2"]["slew_v_per_us"]
        with self.assertRaises(MeasureError):
            Model(self.folder / "broken", broken)

    def test_garbled_parameter_file(self):
        model = Model(self.folder / "garbled", params())
        model.params.write_text("temp_c 27\nota1_offset_v zero\n")
        with self.assertRaises(MeasureError):
            model.run(4)


if __name__ == "__main__":
    unittest.main()

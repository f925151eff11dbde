import unittest

from measure import MeasureError
from measure.trimwiring import core_couplings, farads, offset_ratios, sampling_capacitance, unit_ratios


def netlist(*capacitors, name="integrator1_core", end=True):
    lines = ["* test netlist", ".subckt other a b", "C9 a b 1p", ".ends other",
             f".subckt {name} topp topn sump sumn vss"]
    lines += [f"Cw{index} {first} {second} {value}" for index, (first, second, value) in enumerate(capacitors)]
    lines += ["X1 topp botp cap_cmim w=2.53u l=2.53u"]
    if end:
        lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


class Values(unittest.TestCase):
    def test_suffixes(self):
        self.assertAlmostEqual(farads("5.803e-17"), 5.803e-17)
        self.assertAlmostEqual(farads("12f"), 12e-15)
        self.assertAlmostEqual(farads("0.5p"), 0.5e-12)

    def test_garbled_value(self):
        with self.assertRaises(MeasureError):
            farads("twelve")


class Couplings(unittest.TestCase):
    def test_core_only(self):
        # the 1 pF of the other subcircuit is not the core's
        found = core_couplings(netlist(("topp", "vss", "10f"), ("vss", "topp", "2e-15")))
        self.assertEqual(list(found), [("topp", "vss")])
        self.assertAlmostEqual(found["topp", "vss"], 12.0)

    def test_missing_core(self):
        with self.assertRaises(MeasureError):
            core_couplings(netlist(("topp", "vss", "10f"), name="integrator2"))

    def test_unterminated_core(self):
        with self.assertRaises(MeasureError):
            core_couplings(netlist(("topp", "vss", "10f"), end=False))

    def test_capacitor_without_value(self):
        with self.assertRaises(MeasureError):
            core_couplings(netlist(("topp", "vss", "")))


class Sampling(unittest.TestCase):
    def test_no_wiring(self):
        # Cs1 and the selected units alone
        self.assertEqual(offset_ratios(netlist()), unit_ratios())
        self.assertAlmostEqual(unit_ratios()[15], 1.75)

    def test_wiring_to_a_still_net(self):
        # 30 fF from t2 to vss counts only while bit 2 is selected, on its own side
        couplings = {("vss", "xtrp_t2"): 30.0}
        self.assertAlmostEqual(sampling_capacitance(couplings, "p", 4), 200 + 40 + 30)
        self.assertAlmostEqual(sampling_capacitance(couplings, "p", 3), 200 + 30)
        self.assertAlmostEqual(sampling_capacitance(couplings, "n", 4), 200 + 40)

    def test_wiring_between_moving_nets(self):
        # t1 to t2 is still while both move, and counts for whichever moves alone
        couplings = {("xtrp_t1", "xtrp_t2"): 50.0}
        self.assertAlmostEqual(sampling_capacitance(couplings, "p", 6), 200 + 60)
        self.assertAlmostEqual(sampling_capacitance(couplings, "p", 2), 200 + 20 + 50)
        self.assertAlmostEqual(sampling_capacitance(couplings, "p", 4), 200 + 40 + 50)

    def test_wiring_to_the_other_side_counts_twice(self):
        couplings = {("topn", "topp"): 17.0}
        self.assertAlmostEqual(sampling_capacitance(couplings, "p", 0), 200 + 34)
        self.assertAlmostEqual(sampling_capacitance(couplings, "n", 0), 200 + 34)

    def test_ratio_over_code_zero(self):
        # topp 100 fF and t3 of the n side 60 fF to vss: code 0 samples 400 + 100 fF in all,
        # magnitude 8 adds 2 x 80 fF of units and 60 fF
        text = netlist(("topp", "vss", "100f"), ("xtrn_t3", "vss", "60f"))
        ratios = offset_ratios(text)
        self.assertAlmostEqual(ratios[0], 1.0)
        self.assertAlmostEqual(ratios[8], (500 + 160 + 60) / 500)
        self.assertAlmostEqual(ratios[7], (500 + 140) / 500)

    def test_magnitude_out_of_range(self):
        with self.assertRaises(MeasureError):
            sampling_capacitance({}, "p", 16)


if __name__ == "__main__":
    unittest.main()

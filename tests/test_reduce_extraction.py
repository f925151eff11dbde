import unittest

from layout.reduce_extraction import number, reduce

NETLIST = [
    ".subckt core a b g vdd vss",
    "X1 a g b vdd sg13_lv_pmos ad=0.2p pd=1.5u as=0.1p ps=1u w=0.5u l=1u pre_layout=0",
    "X2 b g a vdd sg13_lv_pmos ad=0.3p pd=2u as=0.4p ps=3u w=0.5u l=1u pre_layout=0",
    "X3 a g b vdd sg13_lv_pmos ad=0.2p pd=1.5u as=0.1p ps=1u w=0.5u l=2u pre_layout=0",
    "X4 vss vss cap_cmim l=2.53u w=2.53u",
    "X5 a b cap_cmim l=2.53u w=2.53u",
    "Cw0 a b 1e-15",
    ".ends core",
]


class Reduce(unittest.TestCase):
    def test_fingers_join_in_either_orientation(self):
        out, dropped, joined = reduce(NETLIST)
        self.assertEqual((dropped, joined), (1, 1))
        merged = [line for line in out if line.startswith("X1 ")][0]
        # a carries X1 drain and X2 source (0.6p, 4.5u), b the other two (0.4p, 3u)
        self.assertIn("w=1u", merged)
        self.assertIn("ad=0.6p", merged)
        self.assertIn("as=0.4p", merged)
        self.assertIn("pd=4.5u", merged)
        self.assertIn("ps=3u", merged)
        self.assertIn("ng=2", merged)

    def test_other_length_and_live_capacitors_stay(self):
        out, _, _ = reduce(NETLIST)
        self.assertTrue(any(line.startswith("X3 ") and "l=2u" in line for line in out))
        self.assertIn("X5 a b cap_cmim l=2.53u w=2.53u", out)
        self.assertIn("Cw0 a b 1e-15", out)
        self.assertFalse(any(line.startswith("X4 ") for line in out))

    def test_garbled_size_fails(self):
        with self.assertRaises(ValueError):
            number("0.5x")
        with self.assertRaises(ValueError):
            reduce([NETLIST[0], "X1 a g b vdd sg13_lv_pmos ad=0.2p pd=1.5u as=0.1p ps=1u w=half l=1u", NETLIST[-1]])


if __name__ == "__main__":
    unittest.main()

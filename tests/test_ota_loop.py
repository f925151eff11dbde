import cmath
import contextlib
import io
import math
import tempfile
import unittest
from pathlib import Path

from benches.ota_loop import main
from measure import MeasureError


def write_case(folder, operating_point, cm_sign=1.0, gain_points=None):
    (folder / "loop_op.txt").write_text(operating_point)
    # gain 1000 at balance falling to 500 at the ends; m6p nears saturation at -0.68 V
    lines = ["target gain swing sat_m6p sat_m8p"]
    for target in gain_points or (-0.68, -0.34, 0.0, 0.34, 0.68):
        gain = 1000 - 500 * (target / 0.68) ** 2
        lines.append(f"{target} {gain} {target + 1e-4} {0.45 + 0.5 * target} {0.45 - 0.4 * target}")
    (folder / "loop_dc_gain.txt").write_text("\n".join(lines) + "\n")
    lines = ["hz dm1_re dm1_im dm2_re dm2_im cm1_re cm1_im cm2_re cm2_im"]
    for index in range(200):
        f = 1e4 * 10 ** (index / 40)
        s = 2j * math.pi * f
        dm1 = 2 * math.pi * 1e6 / s * cmath.exp(-s * 50e-9)   # 90 - 18 = 72 deg at 1 MHz
        dm2 = 2 * math.pi * 2e6 / s                             # 90 deg
        cm = cm_sign * 2 * math.pi * 3e6 / s * cmath.exp(-s * 20e-9)
        row = [f, dm1.real, dm1.imag, dm2.real, dm2.imag, cm.real, cm.imag, cm.real, cm.imag]
        lines.append(" ".join(f"{value:.12g}" for value in row))
    (folder / "loop_gains.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        main(folder)
    return dict(line.split(" = ") for line in out.getvalue().splitlines() if " = " in line)


class OtaLoop(unittest.TestCase):
    GOOD = "outp 0.553 outn 0.554 sump 0.301 sumn 0.301 tail 2.8e-7 supply 8.8e-7"

    def test_worst_phase_is_reported(self):
        with tempfile.TemporaryDirectory() as name:
            write_case(Path(name), self.GOOD)
            figures = run(Path(name))
        self.assertAlmostEqual(float(figures["dm_phase_margin_deg"]), 72.0, delta=0.5)
        self.assertAlmostEqual(float(figures["dm_phase2_margin_deg"]), 90.0, delta=0.5)
        self.assertAlmostEqual(float(figures["cm_phase_margin_deg"]), 90 - 360 * 3e6 * 20e-9, delta=0.5)

    def test_gain_tail_and_saturation(self):
        with tempfile.TemporaryDirectory() as name:
            write_case(Path(name), self.GOOD)
            figures = run(Path(name))
        self.assertAlmostEqual(float(figures["tail_na"]), 280.0, delta=0.01)
        self.assertAlmostEqual(float(figures["supply_na"]), 880.0, delta=0.01)
        self.assertAlmostEqual(float(figures["dc_gain_db"]), 60.0, delta=0.01)
        self.assertAlmostEqual(float(figures["dc_gain_min_db"]), 20 * math.log10(500), delta=0.01)
        self.assertAlmostEqual(float(figures["sat_margin_mv"]), 110.0, delta=0.01)

    def test_short_gain_sweep_gives_no_gain_figure(self):
        with tempfile.TemporaryDirectory() as name:
            write_case(Path(name), self.GOOD, gain_points=(-0.34, 0.0, 0.34))
            figures = run(Path(name))
        self.assertNotIn("dc_gain_min_db", figures)
        self.assertIn("dm_phase_margin_deg", figures)

    def test_operating_point_off_fails(self):
        with tempfile.TemporaryDirectory() as name:
            write_case(Path(name), "outp 1.19 outn 1.19 sump 0.68 sumn 0.68 tail 2.8e-7 supply 8.8e-7")
            with self.assertRaises(MeasureError):
                run(Path(name))

    def test_positive_feedback_gives_no_figure(self):
        with tempfile.TemporaryDirectory() as name:
            write_case(Path(name), self.GOOD, cm_sign=-1.0)
            figures = run(Path(name))
        self.assertIn("dm_phase_margin_deg", figures)
        self.assertNotIn("cm_phase_margin_deg", figures)

    def test_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as name:
            with self.assertRaises(MeasureError):
                run(Path(name))


if __name__ == "__main__":
    unittest.main()

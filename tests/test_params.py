import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from measure import MeasureError
from model.params import SimulationError, check_log, corner, crossover, figures, noise, open_loop, step_slew, trim_ratios

ROOT = Path(__file__).resolve().parent.parent
TARGETS = [-0.85, -0.68, -0.51, -0.34, -0.17, 0.0, 0.17, 0.34, 0.51, 0.68, 0.85]


def gain_tables(offset=50e-6, missed=(-0.85, 0.85)):
    # gain 10000 at balance; the ends beyond full scale stop 50 mV short of their targets
    swings = [target - 0.05 * math.copysign(1, target) if target in missed else target + 1e-4 for target in TARGETS]
    gains = [10000 * (1 - 0.5 * (swing / 0.85) ** 2) for swing in swings]
    sweep = {"v-sweep": [target + 1e-12 for target in TARGETS], "swing": swings,
             "input": [offset - swing / gain for swing, gain in zip(swings, gains)]}
    return sweep, {"target": TARGETS, "gain": gains}


def step_table(sign=1.0, slope=0.6e6):
    # plates step 0.9 V from 0.5 to 0.505 us; the output is kicked 0.2 V the wrong way,
    # falls back at 5 V/us for 20 ns, then slews at slope to -0.2 V
    times, output, plates = [], [], []
    for index in range(2501):
        time = index * 1e-9
        edge = min(max((time - 0.5e-6) / 5e-9, 0.0), 1.0)
        if time <= 0.505e-6:
            value = 0.2 * edge
        elif time <= 0.525e-6:
            value = 0.2 - 5e6 * (time - 0.505e-6)
        else:
            value = max(0.1 - slope * (time - 0.525e-6), -0.2)
        times.append(time)
        output.append(sign * value)
        plates.append(0.9 * edge)
    return {"time": times, "output": output, "plates": plates}


def noise_table(white=1.7e-14, flicker=1.3e-10, steep=0.0, gain=1.6):
    freq = [10 * 10 ** (index / 20) for index in range(161)]
    inoise = [math.sqrt(white + flicker / f + steep / f ** 2) for f in freq]
    return {"frequency": freq, "inoise_spectrum": inoise, "onoise_spectrum": [gain * value for value in inoise]}


def loop_table(unity, dc=1000.0):
    freq = [1e4 * 10 ** (index / 20) for index in range(81)]
    gain = [dc / (1 + 1j * f * dc / unity) for f in freq]
    return {"hz": freq, "dm_re": [value.real for value in gain], "dm_im": [value.imag for value in gain]}


class Corner(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "header.spice"
            path.write_text(text)
            return corner(path)

    def test_temperature_and_supply(self):
        header = "* slow\n.option seed=1\n.temp 0\n.param vdd=1.08\n.param vddh=3.0\n"
        self.assertEqual(self.read(header), (0.0, 1.08))
        self.assertEqual(self.read(".param vddh=3.6\n.temp 70\n.param vdd=1.32\n"), (70.0, 1.32))

    def test_refuses_a_header_without_them(self):
        for header in (".temp 27\n.param vddh=3.3\n", ".param vdd=1.2\n", ".temp hot\n.param vdd=1.2\n"):
            with self.subTest(header=header), self.assertRaises(MeasureError):
                self.read(header)


class OpenLoop(unittest.TestCase):
    def test_offset_at_zero_output_with_its_sign(self):
        for offset in (50e-6, -120e-6):
            with self.subTest(offset=offset):
                points, found = open_loop(*gain_tables(offset))
                self.assertAlmostEqual(found / offset, 1, places=4)
                self.assertEqual(len(points), 9)

    def test_points_beyond_full_scale_are_kept_where_reached(self):
        points, _ = open_loop(*gain_tables(missed=()))
        self.assertEqual([round(output, 4) for output, _ in points], [round(target + 1e-4, 4) for target in TARGETS])
        self.assertAlmostEqual(points[5][1], 10000, delta=0.01)
        self.assertLess(points[0][1], points[1][1])

    def test_refuses_a_missed_point_within_full_scale(self):
        with self.assertRaises(MeasureError):
            open_loop(*gain_tables(missed=(0.68,)))
        sweep, table = gain_tables()
        del sweep["input"]
        with self.assertRaises(MeasureError):
            open_loop(sweep, table)

    def test_refuses_a_sweep_that_does_not_match_the_gain_points(self):
        sweep, table = gain_tables()
        sweep["v-sweep"] = sweep["v-sweep"][::-1]
        with self.assertRaises(MeasureError):
            open_loop(sweep, table)
        sweep, table = gain_tables()
        table["target"] = table["target"][:-1]
        table["gain"] = table["gain"][:-1]
        with self.assertRaises(MeasureError):
            open_loop(sweep, table)


class Crossover(unittest.TestCase):
    def test_single_pole_loops(self):
        for unity in (1e6, 2e6):
            with self.subTest(unity=unity):
                self.assertAlmostEqual(crossover(loop_table(unity)) / unity, 1, delta=0.005)

    def test_refuses_a_loop_that_never_crosses(self):
        with self.assertRaises(MeasureError):
            crossover(loop_table(1e9))


class StepSlew(unittest.TestCase):
    def test_sustained_and_peak_in_both_directions(self):
        for sign in (1.0, -1.0):
            with self.subTest(sign=sign):
                sustained, peak = step_slew(step_table(sign))
                self.assertAlmostEqual(sustained, 0.6, places=6)
                self.assertAlmostEqual(peak, 5.0, places=6)

    def test_unsettled_output_gives_its_ramp(self):
        # 0.12 V/us covers 0.24 V of the 0.3 V by the end of the record
        sustained, _ = step_slew(step_table(slope=0.12e6))
        self.assertAlmostEqual(sustained, 0.12, places=6)

    def test_refuses_a_wrong_step_or_a_still_output(self):
        table = step_table()
        with self.assertRaises(MeasureError):
            step_slew(table, step=0.45)
        table["output"] = [0.0] * len(table["time"])
        with self.assertRaises(MeasureError):
            step_slew(table)


class Noise(unittest.TestCase):
    def test_known_spectrum_through_a_flat_gain(self):
        for steep in (0.0, 4e-7):
            with self.subTest(steep=steep):
                found = noise(noise_table(steep=steep), 1.2e6)
                self.assertAlmostEqual(found["white_v2_hz"] / 1.7e-14, 1, places=5)
                self.assertAlmostEqual(found["flicker_v2"] / 1.3e-10, 1, places=5)
                self.assertAlmostEqual(found["steep_v2hz"], steep, delta=1e-4 * 4e-7)
                self.assertAlmostEqual(found["noise_gain_dc"], 1.6, places=6)

    def test_band_follows_a_slow_loop(self):
        # a crossover of 100 kHz fits up to 25 kHz, and still finds the spectrum
        found = noise(noise_table(), 1e5)
        self.assertAlmostEqual(found["white_v2_hz"] / 1.7e-14, 1, places=5)
        with self.assertRaises(MeasureError):
            noise(noise_table(), 3e4)

    def test_refuses_missing_or_bad_densities(self):
        table = noise_table()
        table["inoise_spectrum"][40] = 0.0
        with self.assertRaises(MeasureError):
            noise(table, 1e6)
        table = noise_table()
        del table["onoise_spectrum"]
        with self.assertRaises(MeasureError):
            noise(table, 1e6)


class Figures(unittest.TestCase):
    def found(self, gain):
        ota = {"gain": gain, "offset_v": 50e-6, "crossover_hz": {"phase1": 1.2e6, "phase2": 1.0e6},
               "slew_v_per_us": 0.6, "slew_peak_v_per_us": 5.0, "tail_a": 286e-9, "pullup_a": 262e-9, "cpu_s": 7.0,
               "noise": {"white_v2_hz": 1.6e-14, "flicker_v2": 1.6e-10, "noise_gain_dc": 1.6,
                         "steep_v2hz": 0.0, "fit_error": 0.03}}
        return dict(figures({"ota1": ota, "ota2": ota}))

    def test_balance_and_lowest_gain_in_both_orders(self):
        for ends in ((8000.0, 9000.0), (9000.0, 8000.0)):
            with self.subTest(ends=ends):
                # the point beyond full scale is lower still and does not count
                found = self.found([[-0.85, 1000.0], [-0.68, ends[0]], [1e-5, 10000.0], [0.68, ends[1]]])
                self.assertAlmostEqual(found["ota1_gain_db"], 80.0, places=6)
                self.assertAlmostEqual(found["ota1_gain_min_db"], 20 * math.log10(8000), places=6)

    def test_units(self):
        found = self.found([[-0.68, 9000.0], [0.0, 10000.0], [0.68, 9000.0]])
        self.assertAlmostEqual(found["ota2_offset_uv"], 50.0)
        self.assertAlmostEqual(found["ota1_crossover_phase2_khz"], 1000.0)
        self.assertAlmostEqual(found["ota1_white_nv_rthz"], math.sqrt(1.6e-14) * 1e9)
        self.assertAlmostEqual(found["ota1_flicker_corner_hz"], 1e4)


class Log(unittest.TestCase):
    def test_errors_and_fallbacks_fail(self):
        check_log("Circuit: ota1_params\nNo. of Data Rows : 81\n", "params.log")
        for log in ("Error: no such vector inoise_spectrum\n", "doAnalyses: TRAN:  Timestep too small\n",
                    "Warning: gmin stepping failed\nTransient op finished successfully\n"):
            with self.subTest(log=log), self.assertRaises(SimulationError):
                check_log(log, "params.log")


class CommandLine(unittest.TestCase):
    def test_missing_inputs_exit_non_zero(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder) / "params.json"
            for arguments in ([str(out)], [str(out), str(Path(folder) / "header.spice"), str(Path(folder) / "cells.spice")]):
                with self.subTest(arguments=len(arguments)):
                    done = subprocess.run([sys.executable, "-m", "model.params", *arguments], cwd=ROOT,
                                          env=environment, capture_output=True, text=True)
                    self.assertNotEqual(done.returncode, 0)
                    self.assertFalse(out.exists())


class TrimRatios(unittest.TestCase):
    CORE = ".subckt integrator1_core topp topn vss\nCw0 topp vss 100f\n.ends integrator1_core\n"

    def test_drawn_wiring(self):
        # 100 fF on topp joins the 400 fF of Cs1 at every code
        ratios = trim_ratios(self.CORE, wiring=True)
        self.assertAlmostEqual(ratios[15], (500 + 300) / 500)

    def test_units_alone(self):
        self.assertAlmostEqual(trim_ratios(self.CORE, wiring=False)[15], 1.75)
        self.assertAlmostEqual(trim_ratios("", wiring=False)[8], 1.4)

    def test_wiring_asked_without_a_core(self):
        with self.assertRaises(MeasureError):
            trim_ratios(".subckt ota1 a b\n.ends ota1\n", wiring=True)


if __name__ == "__main__":
    unittest.main()

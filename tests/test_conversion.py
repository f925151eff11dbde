import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from benches.conversion import conversion as main
from measure import MeasureError
from measure.decode import ideal_loop

PERIOD = 1e-6
CLOCK_DELAY = 0.1 * PERIOD
VDD = 1.2


def write_record(folder, bits, vin, cycles=128):
    """A record of dout and p2 in which q changes at each phase 1 and holds through phase 2."""
    rows = ["time v(dout) v(xdut.p2)"]
    time = 0.0
    for bit in bits:
        level = VDD * bit
        rows.append(f"{time:.9e} {level} 0")
        for after in (0, 1e-9, 3e-9, 4.5e-9, 6e-9):
            rows.append(f"{time + CLOCK_DELAY + after:.9e} {level} 0")
        rows.append(f"{time + 0.50 * PERIOD:.9e} {level} 0")
        rows.append(f"{time + 0.55 * PERIOD:.9e} {level} {VDD}")
        for after in (0, 1e-9, 3e-9, 4.5e-9, 6e-9):
            rows.append(f"{time + CLOCK_DELAY + PERIOD / 2 + after:.9e} {level} {VDD}")
        rows.append(f"{time + 0.95 * PERIOD:.9e} {level} {VDD}")
        rows.append(f"{time + 0.99 * PERIOD:.9e} {level} 0")
        time += PERIOD
    (folder / "conversion_waves.txt").write_text("\n".join(rows) + "\n")
    (folder / "conversion_info.txt").write_text(f"vin_dc {vin} vdd {VDD} period {PERIOD} cycles {cycles} clock_delay {CLOCK_DELAY} pd_release 0\n")


def run(folder):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        main(folder)
    return dict(line.split(" = ") for line in printed.getvalue().splitlines() if " = " in line)


class Conversion(unittest.TestCase):
    def test_ideal_stream_decodes_to_its_input(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_record(folder, ideal_loop(0.6, 130, 0.9), 0.6)
            figures = run(folder)
            self.assertEqual(figures["first_decision"], "-1")
            self.assertEqual(figures["ones"], "106")
            self.assertLess(float(figures["error_mv"]), 0.6)
            # the record steps 1 ns and then 2 ns after every clock edge
            self.assertAlmostEqual(float(figures["edge_step_ns"]), 2.0, places=3)

    def test_opposite_input_reads_its_own_error(self):
        # the stream of -0.6 V judged against +0.6 V is 1.2 V off
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_record(folder, ideal_loop(-0.6, 130, 0.9), 0.6)
            figures = run(folder)
            self.assertEqual(figures["ones"], "22")
            self.assertAlmostEqual(float(figures["error_mv"]), 1200, delta=1)

    def test_short_record_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            write_record(folder, ideal_loop(0.05, 100, 0.9), 0.05)
            with self.assertRaises(MeasureError):
                run(folder)

    def test_missing_or_garbled_input_fails(self):
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            with self.assertRaises(MeasureError):
                run(folder)
            write_record(folder, ideal_loop(0.05, 130, 0.9), 0.05)
            waves = folder / "conversion_waves.txt"
            waves.write_text(waves.read_text().replace(f"{VDD} {VDD}", f"0.6 {VDD}", 7))
            with self.assertRaises(MeasureError):
                run(folder)


if __name__ == "__main__":
    unittest.main()

import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.decode import weighted_count
from measure.edges import pulse_middles
from measure.readers import column, interpolate, need, read_info, read_table
from measure.sinc3 import bits_from_levels
from measure.steps import edge_step_after

FULL_SCALE = 0.9


def main(folder):
    info = read_info(folder / "conversion_info.txt")
    vin, vdd, period, cycles, delay, release = need(info, "vin_dc", "vdd", "period", "cycles", "clock_delay", "pd_release")
    cycles = int(cycles)
    table = read_table(folder / "conversion_waves.txt")
    times, dout, phase2 = column(table, "time"), column(table, "v(dout)"), column(table, "v(xdut.p2)")

    # q holds each cycle's decision through phase 2, where the DAC uses it
    middles = pulse_middles(times, phase2, vdd / 2)
    if len(middles) < cycles:
        raise MeasureError(f"{len(middles)} whole phases 2 in the record, {cycles} needed")
    bits = bits_from_levels([interpolate(times, dout, at) for at in middles[:cycles]], vdd)
    decoded = weighted_count(bits, FULL_SCALE)

    print(f"first_decision = {2 * bits[0] - 1}")
    print(f"ones = {sum(bits)}")
    print(f"decoded_mv = {decoded * 1e3:.4f}")
    print(f"error_mv = {abs(decoded - vin) * 1e3:.4f}")

    # every accepted time point is in the record, so its steps are the solver's; the edges
    # count from pd release, where the phases, the presets and the latch start to move
    step, edge = edge_step_after(times, delay, period, release)
    print(f"edge_step_ns = {step * 1e9:.4f}")
    print(f"longest step after the clock edge at {edge * 1e6:.4f} us")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"conversion: {error}")

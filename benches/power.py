import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.current import delivered
from measure.readers import column, need, read_info, read_table
from measure.steps import edge_step_after


def main(folder):
    vdd, vddh, period, start, cycles, release = need(
        read_info(folder / "power_info.txt"), "vdd", "vddh", "period", "start", "cycles", "pd_release")
    table = read_table(folder / "power_currents.txt")
    times = column(table, "time")

    # whole cycles only, after the wake-up transient
    begin, end = start * period, (start + cycles) * period
    vdd_current = delivered(times, column(table, "i(vdd)"), begin, end)
    vddh_current = delivered(times, column(table, "i(vddh)"), begin, end)
    print(f"vdd_power_uw = {vdd_current * vdd * 1e6:.4f}")
    print(f"vddh_power_uw = {vddh_current * vddh * 1e6:.4f}")
    print(f"power_uw = {(vdd_current * vdd + vddh_current * vddh) * 1e6:.4f}")

    print(f"edge_step_ns = {edge_step_after(times, period / 4, period, release)[0] * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"power: {error}")

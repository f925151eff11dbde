import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.loopgain import phase_margin, worst
from measure.openloop import gain_over_swing, saturation_margin
from measure.readers import column, need, read_info, read_table

VCM = 0.55
VCMI = 0.30
SWING = 0.68  # differential, each output vcm +/- 0.34 V for a 0.6 V input


def main(folder):
    # a loop gain is only worth reading around the operating point of the integrator
    outp, outn, sump, sumn, tail, supply = need(read_info(folder / "loop_op.txt"),
                                                "outp", "outn", "sump", "sumn", "tail", "supply")
    if abs((outp + outn) / 2 - VCM) > 0.05 or abs((sump + sumn) / 2 - VCMI) > 0.02:
        raise MeasureError(f"operating point off: outputs {outp:.3f} {outn:.3f} V, summing nodes {sump:.3f} {sumn:.3f} V")
    print(f"tail_na = {tail * 1e9:.2f}")
    print(f"supply_na = {supply * 1e9:.2f}")

    # open-loop gain at balance and over the full-scale output swing
    try:
        points = read_table(folder / "loop_dc_gain.txt")
        balance, lowest = gain_over_swing(column(points, "target"), column(points, "swing"),
                                          column(points, "gain"), SWING)
        print(f"dc_gain_db = {balance:.2f}")
        print(f"dc_gain_min_db = {lowest:.2f}")
        devices = {name[4:]: values for name, values in points.items() if name.startswith("sat_")}
        margin, device, target = saturation_margin(column(points, "target"), devices, SWING)
        print(f"sat_margin_mv = {margin * 1e3:.1f}")
        print(f"smallest saturation margin in {device} at {target:+.2f} V differential output")
    except MeasureError as error:
        print(f"open-loop gain not read: {error}")

    table = read_table(folder / "loop_gains.txt")
    freq = column(table, "hz")
    # each loop is judged on its own: a loop that can't be read prints why and no figure,
    # so its row fails as not measured while the other loop still reports
    for loop in ("dm", "cm"):
        margins = {}
        try:
            for phase in ("1", "2"):
                gain = [complex(re, im) for re, im in zip(column(table, f"{loop}{phase}_re"),
                                                           column(table, f"{loop}{phase}_im"))]
                margin, crossover, dc_gain = phase_margin(freq, gain)
                margins[phase] = margin
                print(f"{loop}_phase{phase}_margin_deg = {margin:.2f}")
                print(f"{loop}_phase{phase}_crossover_khz = {crossover / 1e3:.2f}")
                print(f"{loop}_phase{phase}_gain_10khz_db = {dc_gain:.2f}")
        except MeasureError as error:
            print(f"{loop} loop in phase {phase} not read: {error}")
            continue
        _, value = worst(margins)
        print(f"{loop}_phase_margin_deg = {value:.2f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"loop: {error}")

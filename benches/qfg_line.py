import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.edges import gap_middles
from measure.linefit import line_fit
from measure.readers import column, interpolate, need, read_info, read_table

LEVELS = 19
LOAD = 100e3


def main(folder):
    vdd, = need(read_info(folder / "qfg_line_info.txt"), "vdd")
    table = read_table(folder / "qfg_line_waves.txt")
    times = column(table, "time")
    wave = lambda name: column(table, f"v({name})")

    # each sample is read in the gap after phase 1d, where both plates of Cs1 float
    moments = gap_middles(times, wave("p1d"), wave("p2"), vdd / 2)
    if len(moments) < LEVELS:
        raise MeasureError(f"{len(moments)} sampling gaps, the staircase has {LEVELS}")
    applied, held = [], []
    for moment in moments[:LEVELS]:
        at = lambda name: interpolate(times, wave(name), moment)
        applied.append(at("vinp") - at("vinn"))
        held.append((at("xint.xcore.botp") - at("xint.xcore.topp")) - (at("xint.xcore.botn") - at("xint.xcore.topn")))
    _, _, worst = line_fit(applied, held)
    print(f"max_error_uv = {worst * 1e6:.3f}")

    # on-resistance in the middle of the third phase 1, a quarter period before its gap
    middle = moments[2] - 0.25 * (moments[2] - moments[1])
    for index, label in ((1, "0p10"), (2, "0p55"), (3, "1p00")):
        at = lambda name: interpolate(times, wave(f"{name}{index}"), middle)
        current = (at("rb") - at("rc")) / LOAD
        if current <= 0:
            raise MeasureError(f"switch {index} carries no current at {middle:g} s")
        print(f"ron_{label}_kohm = {(at('ra') - at('rb')) / current / 1e3:.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"qfg_line: {error}")

import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.charge import delivered_linearity
from measure.edges import crossings, delays, fall_middles, gap_middles
from measure.linefit import line_fit
from measure.readers import column, interpolate, need, read_info, read_table
from measure.steps import edge_step_after

LEVELS = 19
LOAD = 100e3
PERIOD = 7.8125e-6
PD_RELEASE = 6e-6


def main(folder):
    vdd, = need(read_info(folder / "qfg_line_info.txt"), "vdd")
    table = read_table(folder / "qfg_line_waves.txt")
    times = column(table, "time")
    wave = lambda name: column(table, f"v({name})")
    at = lambda name, moment: interpolate(times, wave(name), moment)
    applied = lambda moment: at("vinp", moment) - at("vinn", moment)
    output = lambda moment: at("out1p", moment) - at("out1n", moment)

    # SAMPLED VOLTAGE
    # Read after the top plate has opened and before the bottom plate does, because with
    # bottom-plate sampling this is the charge that phase 2 transfers. Later, the bottom-plate
    # switch has injected its own charge into a node that phase 2 overwrites.
    held_moments = fall_middles(times, wave("p1"), wave("p1d"), vdd / 2)
    if len(held_moments) < LEVELS:
        raise MeasureError(f"{len(held_moments)} sampling windows, the staircase has {LEVELS}")
    inputs, held = [], []
    for moment in held_moments[-LEVELS:]:
        inputs.append(applied(moment))
        held.append((at("xint.xcore.botp", moment) - at("xint.xcore.topp", moment))
                    - (at("xint.xcore.botn", moment) - at("xint.xcore.topn", moment)))
    _, _, worst = line_fit(inputs, held)
    print(f"max_error_uv = {worst * 1e6:.3f}")

    # DELIVERED CHARGE
    # OTA1 output step from the end of one phase 1 to the end of the next, across the phase 2
    # between them and the injection of its top-plate switch. The output is read 100 ns before
    # phase 1 falls, where it has settled and where the second integrator samples it. Right
    # after phase 2 it still rings from the p2 and p1 edges. Two linear terms are fitted as
    # well: the input change between the two reads, which the wiring from each bottom plate to
    # its summing node passes straight into Ci1, and the output before the step, a share of
    # which the finite gain of OTA1 loses each cycle.
    ends = [moment - 100e-9 for moment in crossings(times, wave("p1"), vdd / 2, rising=False)]
    steps, step_inputs, bits, changes, levels = [], [], [], [], []
    for before, after in zip(ends, ends[1:]):
        steps.append(output(after) - output(before))
        step_inputs.append(applied(before))
        bits.append(1 if at("q", before) > vdd / 2 else -1)
        changes.append(applied(after) - applied(before))
        levels.append(output(before))
    if len(steps) < LEVELS:
        raise MeasureError(f"{len(steps)} whole cycles, the staircase has {LEVELS}")
    deviation = delivered_linearity(step_inputs, bits, steps, (changes, levels))
    print(f"delivered_error_uv = {deviation * 1e6:.3f}")

    # SUMMING NODES
    start = crossings(times, wave("p1"), vdd / 2, rising=True)
    if not start:
        raise MeasureError("phase 1 never ran")
    lowest = min(value for name in ("xint.xcore.sump", "xint.xcore.sumn")
                 for time, value in zip(times, wave(name)) if time >= start[0])
    print(f"summing_min_v = {lowest:.4f}")

    # PHASE GAP
    # from phase 1d falling to the input switch open (hn within 10% of vss and hp within 10%
    # of its high level), against the gap from phase 1d falling to phase 2 rising
    high = max(wave("xint.hnin"))
    falls = crossings(times, wave("p1d"), vdd / 2, rising=False)[:-1]
    gaps = delays(falls, crossings(times, wave("p2"), vdd / 2, rising=True))
    openings = [max(pair) for pair in zip(
        delays(falls, crossings(times, wave("xint.hnin"), 0.1 * high, rising=False)),
        delays(falls, crossings(times, wave("xint.hpin"), 0.9 * high, rising=True)))]
    if not gaps or len(gaps) != len(openings):
        raise MeasureError(f"{len(gaps)} gaps after phase 1d against {len(openings)} switch openings")
    print(f"switch_open_ns = {max(openings) * 1e9:.3f}")
    print(f"phase_gap_ns = {min(gaps) * 1e9:.3f}")
    print(f"gap_ratio = {min(gap / opening for gap, opening in zip(gaps, openings)):.3f}")

    # ON-RESISTANCE
    # in the middle of the third phase 1, a quarter period before its gap
    middles = gap_middles(times, wave("p1d"), wave("p2"), vdd / 2)
    if len(middles) < 3:
        raise MeasureError(f"{len(middles)} gaps after phase 1d")
    middle = middles[2] - 0.25 * (middles[2] - middles[1])
    for index, label in ((1, "0p10"), (2, "0p55"), (3, "1p00")):
        level = lambda name: at(f"{name}{index}", middle)
        current = (level("rb") - level("rc")) / LOAD
        if current <= 0:
            raise MeasureError(f"switch {index} carries no current at {middle:g} s")
        print(f"ron_{label}_kohm = {(level('ra') - level('rb')) / current / 1e3:.3f}")

    print(f"edge_step_ns = {edge_step_after(times, PERIOD / 4, PERIOD, PD_RELEASE)[0] * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"qfg_line: {error}")

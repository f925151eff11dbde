import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.edges import crossings
from measure.readers import column, interpolate, need, read_info, read_table
from measure.settle import latest, settle_time, settle_time_relative

VCM = 0.55
CM_BAND = 10e-3
BIAS_BAND = 0.10
REST_CYCLES = 2
REST_WINDOW = 4


def half_cycle_samples(times, values, period, start):
    """Samples in the middle of every phase from start on, where no edge is near."""
    moments = []
    moment = (int(start / period) + 1) * period
    while moment <= times[-1]:
        moments.append(moment)
        moment += period / 2
    return moments, [interpolate(times, values, at) for at in moments]


def main(folder):
    vdd, vddh, period, release = need(read_info(folder / "wakeup_info.txt"),
                                      "vdd", "vddh", "period", "pd_release")
    table = read_table(folder / "wakeup_waves.txt")
    times = column(table, "time")
    wave = lambda name: column(table, name)
    mean = lambda a, b: [(x + y) / 2 for x, y in zip(wave(a), wave(b))]

    # common modes and bias currents, once in each phase
    settled = {}
    for label, (plus, minus) in (("ota1_cm", ("v(xdut.out1p)", "v(xdut.out1n)")),
                                 ("ota2_cm", ("v(xdut.out2p)", "v(xdut.out2n)"))):
        moments, samples = half_cycle_samples(times, mean(plus, minus), period, release)
        settled[label] = settle_time(moments, samples, VCM, CM_BAND, release)
    for label, name in (("ota1_bias", "tail1"), ("ota2_bias", "tail2")):
        moments, samples = half_cycle_samples(times, [abs(value) for value in wave(name)], period, release)
        settled[label] = settle_time_relative(moments, samples, BIAS_BAND, release, 2 * period)
        final = [value for at, value in zip(moments, samples) if at >= moments[-1] - 2 * period]
        print(f"{label[:4]}_tail_na = {sum(final) / len(final) * 1e9:.2f}")
    last, wakeup = latest(settled)
    for label, value in settled.items():
        print(f"{label}_settle_us = {value * 1e6:.3f}")
    print(f"bias_settle_us = {max(settled['ota1_bias'], settled['ota2_bias']) * 1e6:.3f}")
    print(f"wakeup_us = {wakeup * 1e6:.3f}")
    print(f"wake-up set by {last}")

    # summing-node common mode once a cycle, in the middle of phase 2
    moments, first = half_cycle_samples(times, mean("v(xdut.xint1.sump)", "v(xdut.xint1.sumn)"), period, release)
    _, second = half_cycle_samples(times, mean("v(xdut.xint2.sump)", "v(xdut.xint2.sumn)"), period, release)
    for at, one, two in list(zip(moments, first, second))[::2]:
        print(f"at {at * 1e6:8.3f} us the summing nodes sit at {one:.4f} V and {two:.4f} V")

    # the first phase 1 must wait for pdh at its far end, and must be whole
    pdh_low = [at for at in crossings(times, wave("v(xdut.pdh)"), 0.1 * vddh, rising=False) if at > release]
    rises = [at for at in crossings(times, wave("v(xdut.p1)"), vdd / 2, rising=True) if at > release]
    falls = [at for at in crossings(times, wave("v(xdut.p1)"), vdd / 2, rising=False) if rises and at > rises[0]]
    if not pdh_low or not rises or not falls:
        raise MeasureError("pdh never fell or phase 1 never ran after pd release")
    print(f"pdh_to_phase_us = {(rises[0] - pdh_low[0]) * 1e6:.3f}")
    print(f"first_phase_us = {(falls[0] - rises[0]) * 1e6:.3f}")

    # QFG gates at rest, from two cycles after pd release, where each switch is open:
    # the input switch in phase 2, the DAC switch in phase 1
    begin = release + REST_CYCLES * period
    worst = 0.0
    for index in range(REST_WINDOW):
        phase2 = (int(begin / period) + 1 + index) * period
        phase1 = phase2 + period / 2
        for gate, at, rail in (("xint1.xsinp.gn", phase2, 0.0), ("xint1.xsinp.gp", phase2, vdd),
                               ("xint1.xsrpp.gn", phase1, 0.0), ("xint1.xsrpp.gp", phase1, vdd)):
            worst = max(worst, abs(interpolate(times, wave(f"v(xdut.{gate})"), at) - rail))
    print(f"gate_rest_mv = {worst * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"wakeup: {error}")

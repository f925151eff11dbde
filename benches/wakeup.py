import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.edges import crossings
from measure.readers import column, interpolate, need, read_info, read_table
from measure.settle import latest, settle_time, settle_time_to_final

VCM = 0.55
CM_BAND = 10e-3
# 10% of a weak-inversion current is n kT/q ln 1.1, about 3 mV at 0 C
BIAS_BAND = 3e-3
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


def rest_toward_on(rests, vdd):
    """How far the worst open gate rests toward on: above vss for NMOS, below vdd for PMOS."""
    if not rests:
        raise MeasureError("no gate was read at rest")
    toward_on = []
    for kind, level in rests:
        if kind == "n":
            toward_on.append(level)
        elif kind == "p":
            toward_on.append(vdd - level)
        else:
            raise MeasureError(f"gate kind {kind!r} is neither n nor p")
    return max(toward_on)


def main(folder):
    vdd, vddh, period, release = need(read_info(folder / "wakeup_info.txt"),
                                      "vdd", "vddh", "period", "pd_release")
    table = read_table(folder / "wakeup_waves.txt")
    times = column(table, "time")
    wave = lambda name: column(table, name)
    mean = lambda a, b: [(x + y) / 2 for x, y in zip(wave(a), wave(b))]

    # common modes and bias lines, once in each phase
    settled = {}
    for label, (plus, minus) in (("ota1_cm", ("v(xdut.out1p)", "v(xdut.out1n)")),
                                 ("ota2_cm", ("v(xdut.out2p)", "v(xdut.out2n)"))):
        moments, samples = half_cycle_samples(times, mean(plus, minus), period, release)
        settled[label] = settle_time(moments, samples, VCM, CM_BAND, release)
    for label, name in (("ota1_bias", "v(xdut.ib1)"), ("ota2_bias", "v(xdut.ib2)")):
        moments, samples = half_cycle_samples(times, wave(name), period, release)
        settled[label] = settle_time_to_final(moments, samples, BIAS_BAND, release, 2 * period)
    last, wakeup = latest(settled)
    for label, value in settled.items():
        print(f"{label}_settle_us = {value * 1e6:.3f}")
    print(f"bias_settle_us = {max(settled['ota1_bias'], settled['ota2_bias']) * 1e6:.3f}")
    print(f"wakeup_us = {wakeup * 1e6:.3f}")
    print(f"wake-up set by {last}")

    # summing-node common mode once a cycle, in the middle of phase 2
    moments, first = half_cycle_samples(times, mean("v(xdut.xint1.xcore.sump)", "v(xdut.xint1.xcore.sumn)"), period, release)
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
    rests = []
    for index in range(REST_WINDOW):
        phase2 = (int(begin / period) + 1 + index) * period
        phase1 = phase2 + period / 2
        for gate, at, kind in (("xint1.xcore.xsinp_gn", phase2, "n"), ("xint1.xcore.xsinp_gp", phase2, "p"),
                               ("xint1.xcore.xsrpp_gn", phase1, "n"), ("xint1.xcore.xsrpp_gp", phase1, "p")):
            rests.append((kind, interpolate(times, wave(f"v(xdut.{gate})"), at)))
    worst = rest_toward_on(rests, vdd)
    print(f"gate_rest_mv = {worst * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"wakeup: {error}")

import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.edges import crossings
from measure.readers import column, interpolate, need, read_info, read_table
from measure.settle import latest, settle_time, settle_time_to_final, settled_since
from measure.steps import edge_step_after

VCM = 0.55
CM_BAND = 10e-3
# 10% of a weak-inversion current is n kT/q ln 1.1, about 3 mV at 0 C
BIAS_BAND = 3e-3
VDDH_BAND = 0.02
PHASE_END_LEAD = 20e-9
# pdh moves some 2 ns before it crosses 90 % of VDDH and the presets inject as it falls, so
# the preset nodes are read this long before that crossing
RELEASE_LEAD = 100e-9
REST_CYCLES = 2
REST_WINDOW = 4

COMMON_MODES = (("ota1_cm", "v(xdut.out1p)", "v(xdut.out1n)"),
                ("ota2_cm", "v(xdut.out2p)", "v(xdut.out2n)"))
BIAS_LINES = (("ib1", "v(xdut.ib1)"), ("ib2", "v(xdut.ib2)"), ("cmbias", "v(xdut.cmbias)"))

# preset node, its reference
PRESETS = (
    ("int1_sump", "v(xdut.xint1.xcore.sump)", "v(vcmi)"),
    ("int1_sumn", "v(xdut.xint1.xcore.sumn)", "v(vcmi)"),
    ("int2_sump", "v(xdut.xint2.sump)", "v(vcmi)"),
    ("int2_sumn", "v(xdut.xint2.sumn)", "v(vcmi)"),
    ("out1p", "v(xdut.out1p)", "v(vcm)"),
    ("out1n", "v(xdut.out1n)", "v(vcm)"),
    ("out2p", "v(xdut.out2p)", "v(vcm)"),
    ("out2n", "v(xdut.out2n)", "v(vcm)"),
    ("int1_cmctl", "v(xdut.xint1.cmctl)", "v(xdut.cmbias)"),
    ("int2_cmctl", "v(xdut.xint2.cmctl)", "v(xdut.cmbias)"),
    ("int1_tp", "v(xdut.xint1.xcmfb.tp)", "v(vcm)"),
    ("int1_tn", "v(xdut.xint1.xcmfb.tn)", "v(vcm)"),
    ("int1_bp", "v(xdut.xint1.xcmfb.bp)", "v(xdut.cmbias)"),
    ("int1_bn", "v(xdut.xint1.xcmfb.bn)", "v(xdut.cmbias)"),
    ("int2_tp", "v(xdut.xint2.xcmfb.tp)", "v(vcm)"),
    ("int2_tn", "v(xdut.xint2.xcmfb.tn)", "v(vcm)"),
    ("int2_bp", "v(xdut.xint2.xcmfb.bp)", "v(xdut.cmbias)"),
    ("int2_bn", "v(xdut.xint2.xcmfb.bn)", "v(xdut.cmbias)"),
)

# hn and hp of the seven QFG drivers, and the preset lines
VDDH_OUTPUTS = tuple(f"v(xdut.xint1.{net})" for net in ("hnin", "hpin", "hnq", "hpq", "hnqb", "hpqb")) + tuple(
    f"v(xdut.xint2.{net})" for net in ("hnin", "hpin", "hncm", "hpcm", "hnq", "hpq", "hnqb", "hpqb")) + (
    "v(xdut.pdh)", "v(xdut.pdhb)")


def half_cycle_samples(times, values, period, start):
    """Samples in the middle of every phase from start on, where no edge is near."""
    moments = []
    moment = (int(start / period) + 1) * period
    while moment <= times[-1]:
        moments.append(moment)
        moment += period / 2
    return moments, [interpolate(times, values, at) for at in moments]


def phase_end_moments(times, phases, threshold, start, lead):
    """Moments lead before every fall of each phase after start, in time order."""
    moments = []
    for wave in phases:
        moments += [at - lead for at in crossings(times, wave, threshold, rising=False) if at - lead > start]
    if not moments:
        raise MeasureError("no phase ended after pd release")
    return sorted(moments)


def output_changes(times, waves, threshold, begin, end):
    """Crossings of threshold, either way, by each named waveform between begin and end."""
    if not waves:
        raise MeasureError("no outputs to count")
    if end <= begin:
        raise MeasureError(f"the window from {begin:g} to {end:g} is empty")
    counts = {}
    for name, values in waves.items():
        edges = crossings(times, values, threshold, rising=True) + crossings(times, values, threshold, rising=False)
        counts[name] = sum(begin <= at <= end for at in edges)
    return counts


def preset_errors(levels, presets):
    """Each preset node less its reference, from levels by node name."""
    if not presets:
        raise MeasureError("no preset nodes")
    missing = sorted({name for _, node, reference in presets for name in (node, reference) if name not in levels})
    if missing:
        raise MeasureError(f"no level for {', '.join(missing)}")
    return {label: levels[node] - levels[reference] for label, node, reference in presets}


def larger_errors(first, second):
    """For each label, whichever error of the two is larger in magnitude."""
    if first.keys() != second.keys():
        raise MeasureError("the records name different preset nodes")
    return {label: max(first[label], second[label], key=abs) for label in first}


def worst_error(errors):
    """The label and value of the error largest in magnitude."""
    if not errors:
        raise MeasureError("no preset errors")
    label = max(errors, key=lambda key: abs(errors[key]))
    return label, errors[label]


def input_figure(vin):
    """Figure name of the wake-up at one DC input: n for a negative input, p otherwise, in mV."""
    return f"wakeup_{'n' if vin < 0 else 'p'}{round(abs(vin) * 1e3)}mv_us"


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


def vddh_changes(table, release):
    """Crossings of VDDH/2 by the VDDH-level outputs from VDDH settling to pd release."""
    times = column(table, "time")
    vddh = column(table, "v(vddh)")
    final = vddh[-1]
    if final <= 0:
        raise MeasureError("VDDH never came up")
    settled = settle_time(times, vddh, final, VDDH_BAND * final, 0.0)
    waves = {name: column(table, name) for name in VDDH_OUTPUTS}
    return output_changes(times, waves, final / 2, settled, release)


def wakeup_record(table, vdd, vddh, period, release):
    """Settling times by name, preset errors at release, and the phase and gate figures of one record."""
    times = column(table, "time")
    wave = lambda name: column(table, name)

    # common modes at the end of every phase, bias lines mid-phase
    settled = {}
    ends = phase_end_moments(times, [wave("v(xdut.p1)"), wave("v(xdut.p2)")], vdd / 2, release, PHASE_END_LEAD)
    for label, plus, minus in COMMON_MODES:
        common = [(x + y) / 2 for x, y in zip(wave(plus), wave(minus))]
        settled[label] = settled_since(ends, [interpolate(times, common, at) for at in ends], VCM, CM_BAND, release)
    for label, name in BIAS_LINES:
        moments, samples = half_cycle_samples(times, wave(name), period, release)
        settled[label] = settle_time_to_final(moments, samples, BIAS_BAND, release, 2 * period)

    # presets before pdh starts to fall
    opening = [at for at in crossings(times, wave("v(xdut.pdh)"), 0.9 * vddh, rising=False) if at > release]
    if not opening:
        raise MeasureError("pdh never fell after pd release")
    names = {name for _, node, reference in PRESETS for name in (node, reference)}
    errors = preset_errors({name: interpolate(times, wave(name), opening[0] - RELEASE_LEAD) for name in names}, PRESETS)

    # the first phase 1 must wait for pdh at its far end, and must be whole
    pdh_low = [at for at in crossings(times, wave("v(xdut.pdh)"), 0.1 * vddh, rising=False) if at > release]
    rises = [at for at in crossings(times, wave("v(xdut.p1)"), vdd / 2, rising=True) if at > release]
    falls = [at for at in crossings(times, wave("v(xdut.p1)"), vdd / 2, rising=False) if rises and at > rises[0]]
    if not pdh_low or not rises or not falls:
        raise MeasureError("pdh never fell or phase 1 never ran after pd release")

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

    # longest accepted step after the clock edges that follow pd release
    edge_step, _ = edge_step_after(times, period / 4, period, release)

    return {"settled": settled, "errors": errors, "pdh_to_phase": rises[0] - pdh_low[0], "edge_step": edge_step,
            "first_phase": falls[0] - rises[0], "gate_rest": rest_toward_on(rests, vdd)}


def summing_lines(table, period, release):
    """The summing-node common modes once a cycle, in the middle of phase 2."""
    times = column(table, "time")
    mean = lambda a, b: [(x + y) / 2 for x, y in zip(column(table, a), column(table, b))]
    moments, first = half_cycle_samples(times, mean("v(xdut.xint1.xcore.sump)", "v(xdut.xint1.xcore.sumn)"), period, release)
    _, second = half_cycle_samples(times, mean("v(xdut.xint2.sump)", "v(xdut.xint2.sumn)"), period, release)
    return list(zip(moments, first, second))[::2]


def main(folder):
    vdd, vddh, period, release, count, powerup_only, start_vdd = need(
        read_info(folder / "wakeup_info.txt"), "vdd", "vddh", "period", "pd_release", "records", "powerup_only", "start_vdd")
    if count < 1 or count != int(count):
        raise MeasureError(f"{count:g} records")
    records = []
    for index in range(1, int(count) + 1):
        vin, = need(read_info(folder / f"wakeup_input_{index}.txt"), "vin_dc")
        records.append((vin, read_table(folder / f"wakeup_waves_{index}.txt")))

    # VDDH-LEVEL OUTPUTS IN POWER-DOWN
    if start_vdd:
        print("supplies up from the first time point: no power-up window, so no VDDH-level output count")
    else:
        worst = None
        for vin, table in records:
            changes = vddh_changes(table, release)
            for name, number in changes.items():
                if number:
                    print(f"vin_dc {vin:+.2f} V: {number} crossings of VDDH/2 by {name} before pd release")
            worst = max(worst or 0, sum(changes.values()))
        print(f"vddh_output_changes = {worst}")
    if powerup_only:
        print("power-up record, stopped 1 us after pd release: no wake-up, preset or phase figure")
        return

    # WAKE-UP FOR EACH INPUT
    wakeups, biases, errors, pdh_to_phase, first_phase, gate_rest, edge_steps = {}, {}, None, [], [], [], []
    for vin, table in records:
        record = wakeup_record(table, vdd, vddh, period, release)
        settled = record["settled"]
        label, value = latest(settled)
        wakeups[f"{label} at {vin:+.2f} V"] = value
        print(f"{input_figure(vin)} = {value * 1e6:.3f}")
        print(f"vin_dc {vin:+.2f} V: " + ", ".join(f"{name} {time * 1e6:.2f} us" for name, time in settled.items()))
        biases.update({f"{name} at {vin:+.2f} V": settled[name] for name, _ in BIAS_LINES})
        errors = record["errors"] if errors is None else larger_errors(errors, record["errors"])
        pdh_to_phase.append(record["pdh_to_phase"])
        first_phase.append(record["first_phase"])
        gate_rest.append(record["gate_rest"])
        edge_steps.append(record["edge_step"])
        for at, one, two in summing_lines(table, period, release):
            print(f"vin_dc {vin:+.2f} V at {at * 1e6:8.3f} us: summing nodes at {one:.4f} V and {two:.4f} V")

    last, wakeup = latest(wakeups)
    print(f"wakeup_us = {wakeup * 1e6:.3f}")
    print(f"wake-up set by {last}")
    line, bias = latest(biases)
    print(f"bias_settle_us = {bias * 1e6:.3f}")
    print(f"bias lines set by {line}")

    # PRESETS AT RELEASE
    for label, error in errors.items():
        print(f"preset_{label}_mv = {error * 1e3:.3f}")
    label, error = worst_error(errors)
    print(f"preset_error_mv = {abs(error) * 1e3:.3f}")
    print(f"largest preset error at {label}")

    # PHASES AND GATES
    print(f"pdh_to_phase_us = {min(pdh_to_phase) * 1e6:.3f}")
    print(f"first_phase_us = {min(first_phase) * 1e6:.3f}")
    print(f"gate_rest_mv = {max(gate_rest) * 1e3:.3f}")
    print(f"edge_step_ns = {max(edge_steps) * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"wakeup: {error}")

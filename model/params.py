import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from string import Template

from measure import MeasureError
from measure.loopgain import phase_margin
from measure.noise import value_at, white_flicker_fit
from measure.readers import column, interpolate, need, read_info, read_table
from measure.slew import slew_rate
from measure.trimwiring import offset_ratios, unit_ratios

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "ota_params.sp"
TITLES = {"ota1": "OTA1 in the first integrator", "ota2": "OTA2 in the second integrator"}
# the cells that the fixtures instantiate
CELLS = ("ota1", "ota2", "cmfb", "bias", "topswitch", "trim_array", "comparator")
SWING = 0.68  # differential, each output vcm +/- 0.34 V for a 0.6 V input
TOLERANCE = 5e-3  # how far a DC point may miss its target output
STEP = 0.9  # differential bottom-plate step
SLEW_WINDOW = 10e-9
# Below about 2 kHz a current noise on the summing nodes shows through the 1 Gohm paths as a
# hump, and above a few hundred kHz the input noise rises as the gain falls toward crossover.
# Above the hump that current noise falls as 1/f^2 and grows several times from tt to fast,
# so the fit carries a 1/f^2 term for it.
FIT_BAND = (2e3, 3e5)
GAIN_AT = 1e4
SPINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


class SimulationError(Exception):
    pass


# HEADER
def corner(header):
    """Temperature in C and vdd in V that a corner's header sets; the last of each counts."""
    text = Path(header).read_text()
    temperatures = re.findall(r"(?im)^\s*\.temp\s+(\S+)", text)
    supplies = re.findall(r"(?im)^\s*\.param\s.*?\bvdd\s*=\s*([^\s{}]+)", text)
    if not temperatures or not supplies:
        raise MeasureError(f"{header}: no .temp or no .param vdd")
    try:
        return float(temperatures[-1]), float(supplies[-1])
    except ValueError:
        raise MeasureError(f"{header}: .temp {temperatures[-1]} or vdd={supplies[-1]} is not a number") from None


# READINGS
def open_loop(sweep, table):
    """Gain points [output, gain] where the output reached its target, and the input offset at zero output.

    sweep holds the DC points (the target as v-sweep, swing and input) and table the gain
    at each target. Every point within the full-scale swing must reach its target, less the
    shift at balance; those beyond it are kept only where they do. The offset is v(sump_g) - v(sumn_g),
    interpolated to an output difference of zero.
    """
    targets, gains = column(table, "target"), column(table, "gain")
    swept, swings, inputs = (column(sweep, name) for name in ("v-sweep", "swing", "input"))
    if len(swept) != len(targets) or any(abs(a - b) > 1e-6 for a, b in zip(swept, targets)):
        raise MeasureError("the DC sweep and the gain points have different targets")
    # A mismatch sample's offset moves every output by about the same amount, which the
    # point at balance shows; a point that misses by more than that did not reach its target.
    balance = [index for index, target in enumerate(targets) if abs(target) < 1e-9]
    if not balance:
        raise MeasureError("no gain point at balance")
    shift = swings[balance[0]]
    inside = [index for index, target in enumerate(targets) if abs(target) <= SWING + 1e-9]
    if min(targets[index] for index in inside) > -SWING + 1e-9 or max(targets[index] for index in inside) < SWING - 1e-9:
        raise MeasureError(f"gain points do not cover +/-{SWING} V")
    for index in inside:
        if abs(swings[index] - targets[index] - shift) > TOLERANCE:
            raise MeasureError(f"output reached {swings[index]:.4f} V for a target of {targets[index]:.4f} V")
    reached = [index for index, (target, swing) in enumerate(zip(targets, swings))
               if abs(swing - target - shift) <= TOLERANCE]
    if any(not gains[index] > 0 for index in reached):
        raise MeasureError("a gain beyond the full-scale swing is not positive")
    outputs = [swings[index] for index in reached]
    if any(later <= earlier for earlier, later in zip(outputs, outputs[1:])):
        raise MeasureError("the outputs of the gain points do not rise")
    offset = interpolate(outputs, [inputs[index] for index in reached], 0.0)
    return [[swings[index], gains[index]] for index in reached], offset


def crossover(table):
    """Unity crossover in Hz of a differential loop gain."""
    gain = [complex(real, imaginary) for real, imaginary in zip(column(table, "dm_re"), column(table, "dm_im"))]
    return phase_margin(column(table, "hz"), gain)[1]


def step_slew(table, step=STEP):
    """Sustained and peak output slew in V/us after the bottom plates have made their step.

    The plates must move by step within 1%. While they move, the feedback capacitors carry
    the step straight through to the outputs, against the direction of the amplifier's own
    change, and the output that was pushed out then falls back through its NMOS pull-down
    far faster than the other can rise on its current sources. So the peak is read once the
    plates are within 1% of their final level, and the sustained rate once the output has
    passed back through its level before the step. An amplifier too slow to settle within
    the record is read over what it covered, which is its slew rate.
    """
    times, output, plates = (column(table, name) for name in ("time", "output", "plates"))
    moved = plates[-1] - plates[0]
    if abs(moved - step) > 0.01 * abs(step):
        raise MeasureError(f"bottom plates stepped by {moved:.4f} V, not {step} V")
    before, after = output[0], output[-1]
    change = after - before
    if abs(change) < 0.01:
        raise MeasureError(f"the output moved by {change * 1e3:.2f} mV")
    done = next(time for time, level in zip(times, plates) if abs(level - plates[-1]) <= 0.01 * abs(step))
    back = next(time for time, value in zip(times, output) if time >= done and (value - before) * change > 0)
    sustained = slew_rate(times, output, back, times[-1], SLEW_WINDOW)
    peak = slew_rate(times, output, done, times[-1], SLEW_WINDOW)
    return sustained * 1e-6, peak * 1e-6


def noise(table, crossover_hz):
    """Input noise fit and closed-loop noise gain.

    ngspice has no periodic noise analysis, so these come from .noise with the phase-2
    switches held closed and are estimates of what a clocked integrator does. The fit stays
    below a quarter of the loop's crossover, where the test source still stands for the
    amplifier's input; above it the referred density rises with the closed loop's roll-off.
    """
    freq, inoise, onoise = (column(table, name) for name in ("frequency", "inoise_spectrum", "onoise_spectrum"))
    if not all(value > 0 for value in inoise + onoise):
        raise MeasureError("a noise density is not positive")
    low, high = FIT_BAND[0], min(FIT_BAND[1], crossover_hz / 4)
    if high < 5 * low:
        raise MeasureError(f"a crossover of {crossover_hz:.4g} Hz leaves no band to fit the noise in")
    white, flicker, steep, error = white_flicker_fit(freq, [value ** 2 for value in inoise], low, high)
    transfer = [(out / into) ** 2 for out, into in zip(onoise, inoise)]

    # Below about 1 kHz the 1 Gohm DC paths set the loop, so the gain is read at 10 kHz.
    return {"white_v2_hz": white, "flicker_v2": flicker, "noise_gain_dc": math.sqrt(value_at(freq, transfer, GAIN_AT)),
            "steep_v2hz": steep, "fit_error": error}


# SIMULATION
def simulate(folder):
    """Run params.sp in folder; returns the CPU seconds that ngspice took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", "params.sp"], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"ngspice did not start: {error}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "params.log").write_text(log)
    if done.returncode:
        raise SimulationError(f"ngspice exited with {done.returncode}, see {folder / 'params.log'}")
    check_log(log, folder / "params.log")
    return after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def check_log(log, name):
    """Refuse an ngspice log with an error, or an operating point from the transient fallback."""
    for line in log.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or "fatal" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{name}: {line.strip()}")
        if "transient op finished" in lowered:
            raise SimulationError(f"{name}: an operating point needed the transient fallback")


def amplifier(name, header, netlist, folder):
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    deck = Template(DECK.read_text()).safe_substitute(
        title=f"{name}_params: {TITLES[name]}, figures for the real-number model",
        header=Path(header).resolve(), netlist=Path(netlist).resolve(),
        fixture=ROOT / "benches" / f"{name}_fixture.inc", step=STEP)
    (work / "params.sp").write_text(deck)
    if os.environ.get("PDK_ROOT"):
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        (work / ".spiceinit").write_text(SPINIT.format(osdi=osdi))
    cpu = simulate(work)

    gain, offset = open_loop(read_table(work / "params_dc.txt"), read_table(work / "params_gain.txt"))
    tail, pullup = need(read_info(work / "params_op.txt"), "tail", "pullup")
    slew, peak = step_slew(read_table(work / "params_step.txt"))
    crossovers = {f"phase{phase}": crossover(read_table(work / f"params_loop{phase}.txt")) for phase in (1, 2)}
    return {"gain": gain, "offset_v": offset, "crossover_hz": crossovers,
            "slew_v_per_us": slew, "slew_peak_v_per_us": peak,
            "noise": noise(read_table(work / "params_noise.txt"), crossovers["phase2"]),
            "tail_a": tail, "pullup_a": pullup, "cpu_s": cpu}


def trim_ratios(netlist_text, wiring):
    """The offset that each trim magnitude samples over that of code 0: through the drawn
    core's wiring, which the netlist must then hold, or from the units alone."""
    return offset_ratios(netlist_text) if wiring else unit_ratios()


def measure(header, netlist, folder, trim_wiring=True):
    """Every amplifier figure of the real-number model at the corner that header sets, and
    the offset that each trim magnitude samples (trim_ratios)."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path}: missing")
    temperature, vdd = corner(header)
    found = {"temp_c": temperature, "vdd": vdd,
             "trim_offset_ratio": trim_ratios(Path(netlist).read_text(), trim_wiring)}
    for name in TITLES:
        found[name] = amplifier(name, header, netlist, folder)
    return found


# REPORT
def figures(found):
    """The main figures as (name, value) pairs, for 'name = number' lines."""
    lines = []
    for name in TITLES:
        ota = found[name]
        gains = {output: gain for output, gain in ota["gain"]}
        balance = gains[min(gains, key=abs)]
        lowest = min(gain for output, gain in gains.items() if abs(output) <= SWING + TOLERANCE)
        spectrum = ota["noise"]
        lines += [(f"{name}_gain_db", 20 * math.log10(balance)),
                  (f"{name}_gain_min_db", 20 * math.log10(lowest)),
                  (f"{name}_offset_uv", ota["offset_v"] * 1e6),
                  (f"{name}_crossover_phase1_khz", ota["crossover_hz"]["phase1"] / 1e3),
                  (f"{name}_crossover_phase2_khz", ota["crossover_hz"]["phase2"] / 1e3),
                  (f"{name}_slew_v_per_us", ota["slew_v_per_us"]),
                  (f"{name}_slew_peak_v_per_us", ota["slew_peak_v_per_us"]),
                  (f"{name}_white_nv_rthz", math.sqrt(spectrum["white_v2_hz"]) * 1e9),
                  (f"{name}_flicker_corner_hz", spectrum["flicker_v2"] / spectrum["white_v2_hz"]),
                  (f"{name}_noise_fit_error_pct", spectrum["fit_error"] * 100),
                  (f"{name}_noise_gain", spectrum["noise_gain_dc"]),
                  (f"{name}_tail_na", ota["tail_a"] * 1e9),
                  (f"{name}_pullup_na", ota["pullup_a"] * 1e9),
                  (f"{name}_cpu_s", ota["cpu_s"])]
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model.params",
                                     description="Simulate each OTA in its fixture and write the model's parameters as JSON.")
    parser.add_argument("out", type=Path)
    parser.add_argument("header", nargs="?", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", type=Path, help="work files, by default $SIGNOFF_DIR or the folder of OUT")
    options = parser.parse_args(arguments)
    if not options.header or not options.netlist:
        parser.error("give HEADER and NETLIST, or set SIGNOFF_HEADER and SIGNOFF_NETLIST")
    folder = options.folder or Path(os.environ.get("SIGNOFF_DIR") or options.out.resolve().parent)
    found = measure(options.header, options.netlist, folder)
    options.out.write_text(json.dumps(found, indent=1) + "\n")
    for name, value in figures(found):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, SimulationError) as error:
        sys.exit(f"params: {error}")

import os
import sys
from pathlib import Path
from string import Template

from benches.session import Session, SessionError
from measure import MeasureError
from measure.drift import drift_per_cycle, input_offset
from measure.readers import column, interpolate, read_table
from measure.sinc3 import sinc3_words, word_volts
from measure.steps import edge_step_after
from model.params import SimulationError
from model.params import measure as block_parameters
from model.run import Model

PERIOD = 7.8125e-6
# the conversion deck's longest step
TMAX = 100e-9
PD_RELEASE = 6e-6
FIRST_CYCLE = 5
SETTLE_CYCLES = 2
MEASURE_CYCLES = 4
SAMPLING_CAP = 200e-15
INTEGRATING_CAP = 800e-15
LSB = 1.5e-3
FULL_INJECTION = 15 * LSB
FULL_SCALE = 0.9
DECIMATION = 64
# words averaged for one offset reading on the model, after the two that start the filter
WORDS = 64
SPINIT = """set num_threads=1
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


class Bench:
    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        root = Path.cwd()
        deck = Template((root / "benches" / "trim.sp").read_text()).substitute(
            header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root)
        (folder / "trim_run.sp").write_text(deck)
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        (folder / ".spiceinit").write_text(SPINIT.format(osdi=osdi))
        self.session = Session("trim_run.sp", folder)
        self.session.command("set wr_singlescale")
        self.session.command("set wr_vecnames")
        # time points within a femtosecond of each other after a breakpoint stay apart
        self.session.command("set numdgt=15")
        self.runs = 0
        self.edge_step = 0.0

    def offset(self, code):
        """Input-referred offset in volts measured as drift with this signed trim code."""
        if not -15 <= code <= 15:
            raise MeasureError(f"code {code} outside -15 to 15")
        magnitude = abs(code)
        levels = [self.vdd * ((magnitude >> bit) & 1) for bit in range(4)] + [self.vdd * (code < 0)]
        for bit, level in enumerate(levels):
            self.session.command(f"alter vt{bit} dc = {level}")
        stop = (FIRST_CYCLE + SETTLE_CYCLES + MEASURE_CYCLES) * PERIOD
        self.session.command(f"tran 50n {stop} 0 {TMAX} uic")
        self.runs += 1
        name = f"trim_code_{self.runs}.txt"
        self.session.command(f"wrdata {name} v(outp) v(outn)")
        table = read_table(self.folder / name)
        times = column(table, "time")
        difference = [p - n for p, n in zip(column(table, "v(outp)"), column(table, "v(outn)"))]
        self.edge_step = max(self.edge_step, edge_step_after(times, PERIOD / 4, PERIOD, PD_RELEASE)[0])

        # pd falls at 6 us and the presets let go 14 to 16 us later, so the first integration
        # is in cycle 3; the output holds in phase 1, sampled in its middle, half a period into a cycle
        samples = [interpolate(times, difference, (FIRST_CYCLE + index) * PERIOD + PERIOD / 2)
                   for index in range(SETTLE_CYCLES + MEASURE_CYCLES)]
        slope = drift_per_cycle(samples, SETTLE_CYCLES)
        return input_offset(slope, SAMPLING_CAP, INTEGRATING_CAP)

    def close(self):
        self.session.close()


def search(offset):
    """Signed trim code that a sign-magnitude binary search with a neighbour check picks.

    offset(code) returns the offset in volts at that code; a positive code adds a positive
    offset. Returns the chosen code, the residuals tried, and the untrimmed offset.
    """
    untrimmed = offset(0)
    residuals = {0: untrimmed}
    sign = -1 if untrimmed > 0 else 1
    magnitude = 0
    for bit in (8, 4, 2, 1):
        trial = magnitude + bit
        residuals[sign * trial] = offset(sign * trial)
        # keep the bit while the residual still has the sign of the untrimmed offset
        if (residuals[sign * trial] > 0) == (untrimmed > 0):
            magnitude = trial
    chosen = sign * magnitude
    if chosen not in residuals:
        residuals[chosen] = offset(chosen)
    for neighbour in (chosen - 1, chosen + 1):
        if -15 <= neighbour <= 15 and neighbour not in residuals:
            residuals[neighbour] = offset(neighbour)
    candidates = [code for code in (chosen - 1, chosen, chosen + 1) if code in residuals]
    best = min(candidates, key=lambda code: abs(residuals[code]))
    # a neighbour can win, and then its far side is still unmeasured; both sides of the
    # kept code are measured, so both residuals can be printed
    for neighbour in (best - 1, best + 1):
        if -15 <= neighbour <= 15 and neighbour not in residuals:
            residuals[neighbour] = offset(neighbour)
    return best, residuals, untrimmed


def decimated_offset(model, code):
    """Input-referred offset in volts read as production does: input shorted, the mean sinc3
    word of the model's bit stream at this code."""
    record = model.run((WORDS + 2) * DECIMATION, vin_dc=0.0, trim=code)
    words = sinc3_words(record["bit"], DECIMATION)[-WORDS:]
    return word_volts(sum(words) / len(words), FULL_SCALE, DECIMATION)


def production_trim(folder, untrimmed):
    """The production trim search on the model of this sample, whose amplifier offset is the
    one that the transistor bench read at code 0."""
    params = block_parameters(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder / "model_blocks")
    params["ota1"]["offset_v"] = untrimmed
    model = Model(folder / "model", params)
    return search(lambda code: decimated_offset(model, code))


def main(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    bench = Bench(folder, vdd)
    try:
        if os.environ.get("SIGNOFF_SEED"):
            best, residuals, untrimmed = search(bench.offset)
            repeat = bench.offset(0)
            print(f"offset_untrimmed_mv = {untrimmed * 1e3:.4f}")
            print(f"offset_trimmed_mv = {residuals[best] * 1e3:.4f}")
            print(f"trim_code = {best}")
            for neighbour, label in ((best - 1, "below"), (best + 1, "above")):
                if neighbour in residuals:
                    print(f"residual_{label}_mv = {residuals[neighbour] * 1e3:.4f}")
            print(f"repeat_uv = {abs(repeat - untrimmed) * 1e6:.3f}")

            # PRODUCTION TRIM ON THE MODEL
            code, model_residuals, model_untrimmed = production_trim(folder, untrimmed)
            print(f"model_offset_untrimmed_mv = {model_untrimmed * 1e3:.4f}")
            print(f"model_trim_code = {code}")
            print(f"model_offset_trimmed_mv = {model_residuals[code] * 1e3:.4f}")
            print(f"model_code_distance = {abs(code - best)}")
            print(f"model_code_match = {int(code == best)}")
            if code in residuals:
                print(f"offset_at_model_code_mv = {residuals[code] * 1e3:.4f}")
        else:
            # injection at full code without mismatch, against 15 LSB of 1.5 mV
            zero = bench.offset(0)
            worst = 0.0
            for code in (-15, 15):
                injected = bench.offset(code) - zero
                print(f"injected_{'minus' if code < 0 else 'plus'}15_mv = {injected * 1e3:.4f}")
                worst = max(worst, abs(injected / (FULL_INJECTION if code > 0 else -FULL_INJECTION) - 1))
            print(f"offset_nominal_mv = {zero * 1e3:.4f}")
            print(f"injection_error_pct = {worst * 100:.3f}")
        print(f"runs = {bench.runs}")
        print(f"edge_step_ns = {bench.edge_step * 1e9:.4f}")
    finally:
        bench.close()


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, SessionError, SimulationError, KeyError) as error:
        sys.exit(f"trim: {error}")

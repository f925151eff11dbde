import subprocess
from pathlib import Path

from measure import MeasureError
from measure.readers import column, read_table
from measure.trimwiring import BITS, unit_ratios

SOURCES = ["model/segdom.sv", "model/segdom_tb.sv"]
AMPLIFIERS = ("ota1", "ota2")


def ideal_amplifier():
    return {"gain": [[-1.0, 1e9], [1.0, 1e9]], "offset_v": 0.0, "slew_v_per_us": 1e9,
            "crossover_hz": {"phase1": 1e9, "phase2": 1e9},
            "noise": {"white_v2_hz": 0.0, "flicker_v2": 0.0, "noise_gain_dc": 1.0}}


# Amplifiers without gain, bandwidth, offset or noise limits, for stimulus that no corner bears
# on (the decimator's bench). The loop keeps its kT/C noise, at 27 C.
IDEAL = {"temp_c": 27.0, "ota1": ideal_amplifier(), "ota2": ideal_amplifier(), "trim_offset_ratio": unit_ratios()}


def params_text(params):
    """The model's parameter file from the block benches' figures."""
    try:
        lines = [f"temp_c {params['temp_c']:.6g}"]
        ratios = params["trim_offset_ratio"]
        if len(ratios) != 2 ** BITS:
            raise MeasureError(f"{len(ratios)} trim offset ratios, not {2 ** BITS}")
        lines += [f"trim_offset_ratio_{magnitude} {ratio:.9e}" for magnitude, ratio in enumerate(ratios)]
        for name in AMPLIFIERS:
            amplifier = params[name]
            noise = amplifier["noise"]
            lines += [
                f"{name}_offset_v {amplifier['offset_v']:.9e}",
                f"{name}_slew_v_per_s {amplifier['slew_v_per_us'] * 1e6:.9e}",
                f"{name}_crossover_phase1_hz {amplifier['crossover_hz']['phase1']:.9e}",
                f"{name}_crossover_phase2_hz {amplifier['crossover_hz']['phase2']:.9e}",
                f"{name}_white_v2_hz {noise['white_v2_hz']:.9e}",
                f"{name}_flicker_v2 {noise['flicker_v2']:.9e}",
                f"{name}_noise_gain_dc {noise['noise_gain_dc']:.9e}",
            ]
            lines += [f"{name}_gain {out:.9e} {gain:.9e}" for out, gain in sorted(amplifier["gain"])]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"block parameters incomplete: {error!r}") from None
    return "\n".join(lines) + "\n"


class Model:
    """The real-number model compiled once in a folder, run with Icarus."""

    def __init__(self, folder, params, sources=None):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.params = self.folder / "model_params.txt"
        self.params.write_text(params_text(params))
        root = Path(__file__).resolve().parent.parent
        self.program = self.folder / "model.vvp"
        sources = sources or [str(root / path) for path in SOURCES]
        done = subprocess.run(["iverilog", "-g2012", "-o", str(self.program), *sources],
                              capture_output=True, text=True)
        if done.returncode or not self.program.is_file():
            raise MeasureError(f"iverilog failed:\n{done.stdout}{done.stderr}")
        self.runs = 0

    def run(self, cycles, vin_dc=0.0, amplitude=0.0, frequency=0.0, ramp=0.0, trim=0, seed=1, noiseless=False):
        """Each cycle's bit and integrator outputs, as lists under 'bit', 'out1' and 'out2'."""
        self.runs += 1
        record = self.folder / f"model_run_{self.runs}.txt"
        arguments = [f"+params={self.params}", f"+out={record}", f"+cycles={cycles}", f"+vin_dc={vin_dc!r}",
                     f"+amplitude={amplitude!r}", f"+frequency={frequency!r}", f"+ramp={ramp!r}", f"+trim={trim}",
                     f"+seed={seed}"]
        if noiseless:
            arguments.append("+noiseless")
        done = subprocess.run(["vvp", "-n", str(self.program), *arguments], capture_output=True, text=True,
                              cwd=self.folder)
        output = done.stdout + done.stderr
        if done.returncode or "FATAL" in output.upper() or "error" in output.lower():
            raise MeasureError(f"model run failed:\n{output}")
        table = read_table(record)
        bits = [int(value) for value in column(table, "bit")]
        if len(bits) != cycles:
            raise MeasureError(f"model wrote {len(bits)} cycles of {cycles}")
        return {"bit": bits, "out1": column(table, "out1"), "out2": column(table, "out2")}

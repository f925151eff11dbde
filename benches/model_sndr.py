import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.spectrum import coherent_bin, power_spectrum, sndr_db
from model.params import SimulationError
from model.params import measure as block_parameters
from model.run import Model

RATE = 128e3
LENGTH = 65536  # 1.95 Hz bins, 128 of them in the band
SETTLE = 1024
BAND = 250.0
FREQUENCY = 56.6
AMPLITUDE = 0.45  # -6 dBFS of the 0.9 V differential full scale
# the largest code of the trim range, which bounds the largest that a mismatch sample picks
FULL_CODE = 15


def main(folder):
    # The drawn core is not in this bench's netlist, so the trim units alone set how much
    # offset and 1/f noise code 15 samples: 1.75 times code 0, more than the 1.52 of the
    # drawn core's wiring (measure/trimwiring.py).
    params = block_parameters(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder, trim_wiring=False)
    print(f"trim offset ratio at code {FULL_CODE}, units alone: {params['trim_offset_ratio'][FULL_CODE]:.3f}")
    model = Model(folder / "model", params)
    signal = coherent_bin(FREQUENCY, RATE, LENGTH)
    band = int(BAND * LENGTH / RATE)

    for label, code in (("sndr_db", 0), ("sndr_full_trim_db", FULL_CODE)):
        record = model.run(SETTLE + LENGTH, amplitude=AMPLITUDE, frequency=signal * RATE / LENGTH, trim=code)
        samples = [2 * bit - 1 for bit in record["bit"][SETTLE:]]
        print(f"{label} = {sndr_db(samples, signal, band):.2f}")
        if code == 0:
            power = power_spectrum(samples)
            with open(folder / "model_spectrum.txt", "w") as spectrum:
                spectrum.write("hz power\n")
                for index in range(1, len(power)):
                    spectrum.write(f"{index * RATE / LENGTH:.4f} {max(power[index], 1e-30):.6e}\n")
    print(f"signal_hz = {signal * RATE / LENGTH:.3f}")
    for name in ("ota1", "ota2"):
        amplifier = params[name]
        print(f"{name}_slew_v_per_us = {amplifier['slew_v_per_us']:.4g}")
        print(f"{name}_crossover_phase2_khz = {amplifier['crossover_hz']['phase2'] / 1e3:.4g}")
        print(f"{name}_flicker_v2 = {amplifier['noise']['flicker_v2']:.4g}")
        print(f"{name}_white_nv_rthz = {amplifier['noise']['white_v2_hz'] ** 0.5 * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main(Path(os.environ["SIGNOFF_DIR"]))
    except (MeasureError, SimulationError, KeyError) as error:
        sys.exit(f"model_sndr: {error}")

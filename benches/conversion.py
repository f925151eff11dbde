import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.agreement import largest_difference, ones_error, same_decisions
from measure.decode import weighted_count
from measure.edges import pulse_middles
from measure.readers import column, interpolate, need, read_info, read_table
from measure.sinc3 import bits_from_levels
from measure.steps import edge_step_after
from model.params import CELLS, SimulationError
from model.params import measure as block_parameters
from model.run import Model

FULL_SCALE = 0.9
# the model's integrator outputs are compared over the first cycles, where every cycle's
# charge still shows
COMPARED_CYCLES = 16


def run_header(folder):
    """This run's models, options, temperature and corner parameters: the lines that signoff
    wrote into its deck ahead of the cells."""
    deck = (folder / "run.sp").read_text().splitlines()
    for index, line in enumerate(deck):
        if line.strip().lower() == ".include cells.spice":
            header = folder / "model_header.spice"
            header.write_text("\n".join(deck[:index]) + "\n")
            return header
    raise MeasureError("run.sp has no line '.include cells.spice'")


def block_netlist(folder):
    """The run's cells, and the schematic of each cell that the block benches need and the run
    lacks. OTA1 and the trim arrays sit inside the drawn core here, whose extraction keeps no
    subcircuit of them, so their schematics come from spice/, as signoff reads them."""
    cells = (folder / "cells.spice").read_text()
    defined = {line.split()[1].lower() for line in cells.splitlines() if line.lower().startswith(".subckt")}
    missing = [name for name in CELLS if name not in defined]
    netlist = folder / "model_cells.spice"
    netlist.write_text(cells + "".join((Path("spice") / f"{name}.spice").read_text() for name in missing))
    return netlist


def conversion(folder):
    """Decode the record and print its figures; returns what the agreement needs."""
    info = read_info(folder / "conversion_info.txt")
    vin, vdd, period, cycles, delay, release = need(info, "vin_dc", "vdd", "period", "cycles", "clock_delay", "pd_release")
    cycles = int(cycles)
    table = read_table(folder / "conversion_waves.txt")
    times, dout, phase2 = column(table, "time"), column(table, "v(dout)"), column(table, "v(xdut.p2)")

    # q holds each cycle's decision through phase 2, where the DAC uses it
    middles = pulse_middles(times, phase2, vdd / 2)
    if len(middles) < cycles:
        raise MeasureError(f"{len(middles)} whole phases 2 in the record, {cycles} needed")
    bits = bits_from_levels([interpolate(times, dout, at) for at in middles[:cycles]], vdd)
    decoded = weighted_count(bits, FULL_SCALE)

    print(f"first_decision = {2 * bits[0] - 1}")
    print(f"ones = {sum(bits)}")
    print(f"decoded_mv = {decoded * 1e3:.4f}")
    print(f"error_mv = {abs(decoded - vin) * 1e3:.4f}")

    # every accepted time point is in the record, so its steps are the solver's; the edges
    # count from pd release, where the phases, the presets and the latch start to move
    step, edge = edge_step_after(times, delay, period, release)
    print(f"edge_step_ns = {step * 1e9:.4f}")
    print(f"longest step after the clock edge at {edge * 1e6:.4f} us")
    return {"vin": vin, "period": period, "cycles": cycles, "bits": bits, "times": times, "middles": middles,
            "table": table}


def agreement(folder, record):
    """Run the model beside the record and print how far the two lie apart."""
    vin, period, cycles, bits = record["vin"], record["period"], record["cycles"], record["bits"]
    times, middles, table = record["times"], record["middles"], record["table"]

    # The model starts from the same reset state and first decision, with block parameters
    # simulated at this corner. Each integrator holds its output through phase 1, so both are
    # read in the middle of the phase 1 that follows each phase 2.
    params = block_parameters(run_header(folder), block_netlist(folder), folder / "model_blocks")
    model = Model(folder / "model", params).run(cycles, vin_dc=vin)
    print(f"model_ones = {sum(model['bit'])}")
    print(f"ones_error = {abs(ones_error(model['bit'], bits, cycles))}")
    # Once a decision differs the two feed back opposite DAC charges, so the outputs are
    # compared over the cycles before that; a tie of the ideal loop at +/-0.6 V (the second
    # integrator at exactly zero in cycle 3) lets noise decide it either way.
    compared = same_decisions(model["bit"], bits, COMPARED_CYCLES)
    print(f"compared_cycles = {compared}")
    if compared == 0:
        raise MeasureError("the first decisions differ")
    worst = 0.0
    for stage in ("1", "2"):
        plus, minus = column(table, f"v(xdut.out{stage}p)"), column(table, f"v(xdut.out{stage}n)")
        circuit = [interpolate(times, plus, at + period / 2) - interpolate(times, minus, at + period / 2)
                   for at in middles[:compared]]
        difference, where = largest_difference(model[f"out{stage}"], circuit, compared)
        print(f"out{stage}_difference_mv = {difference * 1e3:.3f}")
        print(f"integrator {stage}: largest difference in cycle {where}, model {model[f'out{stage}'][where]:.4f} V,"
              f" circuit {circuit[where]:.4f} V")
        worst = max(worst, difference)
    print(f"integrator_difference_mv = {worst * 1e3:.3f}")


def main(folder):
    agreement(folder, conversion(folder))


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (MeasureError, SimulationError) as error:
        sys.exit(f"conversion: {error}")

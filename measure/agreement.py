from measure import MeasureError
from measure.sinc3 import check_bits


def ones_error(model_bits, circuit_bits, cycles):
    """Difference of the ones counts over the first cycles, model less circuit."""
    for name, bits in (("model", model_bits), ("circuit", circuit_bits)):
        if len(bits) < cycles:
            raise MeasureError(f"{name} record holds {len(bits)} decisions, {cycles} needed")
        check_bits(bits[:cycles])
    return sum(model_bits[:cycles]) - sum(circuit_bits[:cycles])


def largest_difference(model, circuit, cycles):
    """Largest |model - circuit| over the first cycles, and the cycle where it lies."""
    if len(model) < cycles or len(circuit) < cycles:
        raise MeasureError(f"records of {len(model)} and {len(circuit)} cycles, {cycles} needed")
    worst, where = -1.0, None
    for cycle in range(cycles):
        gap = abs(model[cycle] - circuit[cycle])
        if gap != gap:
            raise MeasureError(f"cycle {cycle} is not a number")
        if gap > worst:
            worst, where = gap, cycle
    return worst, where


def same_decisions(model_bits, circuit_bits, cycles):
    """Number of leading cycles, at most cycles, in which both made the same decision."""
    for cycle in range(min(cycles, len(model_bits), len(circuit_bits))):
        if model_bits[cycle] != circuit_bits[cycle]:
            return cycle
    if min(len(model_bits), len(circuit_bits)) < cycles:
        raise MeasureError(f"records of {len(model_bits)} and {len(circuit_bits)} decisions, {cycles} needed")
    return cycles

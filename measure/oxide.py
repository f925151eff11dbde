import math

from measure import MeasureError

GROUND = "0"


def oxide_voltage(times, waves, gate, terminals, start, stop):
    """Largest voltage between gate and any of terminals from start to stop.

    waves maps node names to sample lists on times; the node "0" is ground.
    """
    if start >= stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if not terminals:
        raise MeasureError(f"no terminals against gate {gate}")
    inside = [index for index, time in enumerate(times) if start <= time <= stop]
    if not inside:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    gate_wave = _wave(waves, gate, len(times))
    worst = 0.0
    for terminal in terminals:
        other = _wave(waves, terminal, len(times))
        for index in inside:
            worst = max(worst, abs(gate_wave[index] - other[index]))
    return worst


def worst_oxide(times, waves, devices, start, stop):
    """The device with the largest oxide voltage. devices maps a name to (gate, terminals).

    Returns the voltage and the device's name.
    """
    if not devices:
        raise MeasureError("no devices")
    worst, name = -1.0, None
    for device, (gate, terminals) in devices.items():
        volts = oxide_voltage(times, waves, gate, terminals, start, stop)
        if volts > worst:
            worst, name = volts, device
    return worst, name


def _wave(waves, node, length):
    if node == GROUND:
        return [0.0] * length
    if node not in waves:
        raise MeasureError(f"node {node} not in the record")
    values = waves[node]
    if len(values) != length:
        raise MeasureError(f"node {node} has {len(values)} samples, the record {length}")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"node {node} is not finite")
    return values

import math

from measure import MeasureError

GROUND = "0"

# A channel counts as formed once the gate is 1 V past the lower channel end (NMOS) or the
# upper one (PMOS), well beyond the threshold of every hv device of the kit at every corner.
# Until then the bulk is read as well, which can only raise the figure.
CHANNEL_ON = 1.0


def oxide_voltage(times, waves, device, start, stop, channel_on=CHANNEL_ON):
    """Largest voltage across the oxide of one MOS device from start to stop.

    device is (kind, gate, drain, source, bulk) with kind "n" or "p" and the others nodes of
    waves, where the node "0" is ground. While the channel is formed the oxide is read from
    the gate to the drain and the source, and otherwise to the bulk as well.
    """
    kind, gate, drain, source, bulk = device
    if kind not in ("n", "p"):
        raise MeasureError(f"device kind {kind!r} is neither n nor p")
    if start >= stop:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    inside = [index for index, time in enumerate(times) if start <= time <= stop]
    if not inside:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    gate_wave, drain_wave, source_wave, bulk_wave = (_wave(waves, node, len(times))
                                                     for node in (gate, drain, source, bulk))
    worst = 0.0
    for index in inside:
        g, d, s, b = gate_wave[index], drain_wave[index], source_wave[index], bulk_wave[index]
        drive = g - min(d, s) if kind == "n" else max(d, s) - g
        volts = max(abs(g - d), abs(g - s))
        if drive < channel_on:
            volts = max(volts, abs(g - b))
        worst = max(worst, volts)
    return worst


def worst_oxide(times, waves, devices, start, stop):
    """The device with the largest oxide voltage. devices maps a name to (kind, gate, drain,
    source, bulk).

    Returns the voltage and the device's name.
    """
    if not devices:
        raise MeasureError("no devices")
    worst, name = -1.0, None
    for device, terminals in devices.items():
        volts = oxide_voltage(times, waves, terminals, start, stop)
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

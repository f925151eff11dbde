"""How strongly each trim code samples OTA1's offset, from the drawn core's wiring.

Every selected trim unit moves its top plate like Cs1, from vcmi in phase 1 to the summing
node in phase 2, on both sides; only the enabled side moves its bottom plates. The amplifier's
offset lies between the summing nodes, half on each side, so every capacitance that a moving
top-plate net has to a net that does not move with it takes a charge of that half offset each
cycle: the unit capacitors, Cs1, and the wiring of topp, topn, each trim array's x node and its
selected t nets. A net on the other side moves the other way, so wiring to it counts twice.

The ratio for a magnitude is that capacitance over the one at code 0, summed over both sides.
The model multiplies its input-referred offset, which the transistor bench reads at code 0, by
the ratio. Without wiring (a schematic core) the ratio is 1 + units / Cs1.
"""

from layout.reduce_extraction import number
from measure import MeasureError

CORE = "integrator1_core"
SAMPLING_FF = 200.0           # Cs1, a side
UNIT_FF = 10.0                # trim LSB
BITS = 4
SIDES = ("p", "n")


def farads(text):
    """A capacitor value of the extraction, read as layout/reduce_extraction.py reads them."""
    try:
        return number(text.strip())
    except ValueError:
        raise MeasureError(f"capacitance {text!r} is not a number") from None


def core_couplings(netlist_text):
    """Capacitance in fF between each pair of nets of the drawn core, from its C lines."""
    lines = netlist_text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", CORE]]
    if not starts:
        raise MeasureError(f"the netlist has no subcircuit {CORE}")
    couplings = {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        if words[0].lower() == ".ends":
            return couplings
        if words[0][0] in "cC":
            if len(words) < 4:
                raise MeasureError(f"capacitor line {line!r} has no value")
            first, second = words[1], words[2]
            if first != second:
                key = tuple(sorted((first, second)))
                couplings[key] = couplings.get(key, 0.0) + farads(words[3]) * 1e15
    raise MeasureError(f"subcircuit {CORE} has no .ends")


def moving_nets(side, magnitude):
    """Nets of one side whose voltage moves from vcmi to the summing node at this magnitude."""
    return ({f"top{side}", f"xtr{side}_x"}
            | {f"xtr{side}_t{bit}" for bit in range(BITS) if magnitude >> bit & 1})


def sampling_capacitance(couplings, side, magnitude):
    """Capacitance in fF of one side that samples its half of the offset at this magnitude."""
    if not 0 <= magnitude < 2 ** BITS:
        raise MeasureError(f"trim magnitude {magnitude} is outside 0 to {2 ** BITS - 1}")
    other = "n" if side == "p" else "p"
    mine, theirs = moving_nets(side, magnitude), moving_nets(other, magnitude)
    total = SAMPLING_FF + UNIT_FF * magnitude
    for pair, value in couplings.items():
        for net, far in (pair, pair[::-1]):
            if net in mine and far not in mine:
                total += 2 * value if far in theirs else value
    return total


def ratios(couplings):
    """The offset that each trim magnitude samples, over that of code 0, for 0 to 15."""
    sampled = [sum(sampling_capacitance(couplings, side, magnitude) for side in SIDES)
               for magnitude in range(2 ** BITS)]
    return [value / sampled[0] for value in sampled]


def offset_ratios(netlist_text):
    """The ratios through the wiring of the drawn core in the netlist."""
    return ratios(core_couplings(netlist_text))


def unit_ratios():
    """The ratios of a core without wiring: Cs1 and the selected units alone, 1 + units / Cs1."""
    return ratios({})

import math
import re

from measure import MeasureError


def route_violations(text):
    """Violations that the detailed router reports after its last iteration.

    The log must go on to say that detailed routing completed.
    """
    counts = list(re.finditer(r"Number of violations = (\d+)\.", text))
    if not counts:
        raise MeasureError("the detailed router's log gives no violation count")
    if "Complete detail routing." not in text[counts[-1].end():]:
        raise MeasureError("the detailed router's log stops before routing completed")
    return int(counts[-1].group(1))


def annotation_gaps(text):
    """Driver pins that OpenSTA found without parasitics, less those listed as 'open output PIN'.

    A cell output that drives no net (the clock tree's dummy loads) has nothing to extract.
    """
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines)
               if re.fullmatch(r"Found \d+ (partially )?unannotated drivers\.", line.strip())]
    if len(headers) != 2:
        raise MeasureError("no parasitic annotation report")
    pins = set()
    for index in headers:
        count = int(lines[index].split()[1])
        listed = lines[index + 1:index + 1 + count]
        if len(listed) != count or any(not line.startswith(" ") or len(line.split()) != 1 for line in listed):
            raise MeasureError(f"'{lines[index].strip()}' is not followed by its pins")
        pins.update(line.strip() for line in listed)
    open_outputs = set(re.findall(r"^open output (\S+)$", text, re.MULTILINE))
    return sorted(pins - open_outputs)


def worst_slacks(corners, period):
    """Worst setup and worst hold slack over {corner: (setup, hold)}, both in ns.

    A slack of a whole period or more means that no path was timed, and raises.
    """
    if not corners:
        raise MeasureError("no corner timed")
    for corner, pair in corners.items():
        for value in pair:
            if not math.isfinite(value) or abs(value) >= period:
                raise MeasureError(f"{corner}: a slack of {value} ns, so no path was timed")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())

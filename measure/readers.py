import math
import re
from pathlib import Path

from measure import MeasureError


def read_table(path):
    """Read a file written by ngspice's wrdata with wr_singlescale and wr_vecnames set.

    Returns a dict from column name to list of floats.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: repeated column name")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{word}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: '{word}' is not finite")
            columns[name].append(value)
    return columns


def column(table, name):
    """One column of a table, matched without regard to case."""
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"column {name} missing (have {', '.join(table)})")


def interpolate(times, values, at):
    """Linear interpolation of a waveform at the time at."""
    if not times or at < times[0] or at > times[-1]:
        raise MeasureError(f"time {at:g} outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    share = (at - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def read_info(path):
    """Read 'name value name value ...' as echoed by a deck. Returns a dict of floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    words = path.read_text().split()
    if not words or len(words) % 2:
        raise MeasureError(f"{path}: not name and value pairs")
    info = {}
    for name, word in zip(words[0::2], words[1::2]):
        try:
            info[name] = float(word)
        except ValueError:
            raise MeasureError(f"{path}: {name} is '{word}', not a number") from None
    return info


def need(info, *names):
    """The named values of an info dict, refusing any that is missing."""
    missing = [name for name in names if name not in info]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}")
    return [info[name] for name in names]


def printed_values(text, names, kind=float):
    """Values that a tool printed as 'name = value', one line each, in the order of names.

    A name that is missing, printed twice or not followed by a single value of kind raises.
    """
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        if name in found:
            raise MeasureError(f"{name} printed twice")
        try:
            value = kind(word)
        except ValueError:
            raise MeasureError(f"{name} is '{word}', not a {kind.__name__}") from None
        if kind is float and not math.isfinite(value):
            raise MeasureError(f"{name} is '{word}', not finite")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"not printed: {', '.join(missing)}")
    return [found[name] for name in names]

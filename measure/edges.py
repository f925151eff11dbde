from measure import MeasureError
from measure.readers import interpolate


def crossings(times, values, threshold, rising):
    """Times at which a waveform crosses threshold upward (rising) or downward, interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("no waveform")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - threshold, values[index] - threshold
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def gap_middles(times, opening, closing, threshold):
    """Middle of each gap between a fall of opening and the next rise of closing."""
    middles = _middles(crossings(times, opening, threshold, rising=False),
                       crossings(times, closing, threshold, rising=True))
    if not middles:
        raise MeasureError("no gap between the two phases")
    return middles


def fall_middles(times, first, second, threshold):
    """Middle of each window between a fall of first and the next fall of second."""
    middles = _middles(crossings(times, first, threshold, rising=False),
                       crossings(times, second, threshold, rising=False))
    if not middles:
        raise MeasureError("no window between the two falling edges")
    return middles


def delays(starts, ends):
    """Time from each start to the first end after it. Starts with no later end are left out."""
    found = []
    for start in starts:
        later = [end for end in ends if end > start]
        if later:
            found.append(min(later) - start)
    return found


def step_ratios(times, drive, follower, edges, before, after):
    """Change of follower over change of drive across each edge, from before it to after it."""
    ratios = []
    for edge in edges:
        moved = interpolate(times, drive, edge + after) - interpolate(times, drive, edge - before)
        if abs(moved) < 1e-3:
            raise MeasureError(f"the drive does not move across the edge at {edge:g}")
        followed = interpolate(times, follower, edge + after) - interpolate(times, follower, edge - before)
        ratios.append(followed / moved)
    if not ratios:
        raise MeasureError("no edges")
    return ratios


def pulse_middles(times, values, threshold):
    """Middle of each whole high pulse: a rise followed by a fall, both inside the record."""
    return _middles(crossings(times, values, threshold, rising=True),
                    crossings(times, values, threshold, rising=False))


def _middles(starts, ends):
    """Middle between each start and the first end after it."""
    middles = []
    for start in starts:
        later = [end for end in ends if end > start]
        if later:
            middles.append(0.5 * (start + later[0]))
    return middles

from measure import MeasureError


def _first_in_band(values, target, tolerance):
    """Index of the first value from which every later value is within tolerance of target."""
    index = len(values) - 1
    while index > 0 and abs(values[index - 1] - target) <= tolerance:
        index -= 1
    return index


def settle_time(times, values, target, tolerance, start):
    """Time after start from which the waveform stays within tolerance of target to its end."""
    if len(times) != len(values) or not times:
        raise MeasureError("no waveform")
    if abs(values[-1] - target) > tolerance:
        raise MeasureError(f"ends {values[-1] - target:+.4g} from target, outside {tolerance:g}")
    index = _first_in_band(values, target, tolerance)
    if index == 0:
        return max(0.0, times[0] - start)
    # crossing into the band, interpolated
    before, after = values[index - 1] - target, values[index] - target
    edge = tolerance if before > 0 else -tolerance
    share = (edge - before) / (after - before)
    crossing = times[index - 1] + share * (times[index] - times[index - 1])
    return max(0.0, crossing - start)


def settle_time_to_final(times, values, tolerance, start, final_span):
    """Time after start from which the waveform stays within tolerance of its final value.

    The final value is the mean over the last final_span seconds.
    """
    if not times or times[-1] - final_span < start:
        raise MeasureError("waveform too short for its final value")
    tail = [value for time, value in zip(times, values) if time >= times[-1] - final_span]
    return settle_time(times, values, sum(tail) / len(tail), tolerance, start)


def latest(times_by_name):
    """The latest of several settling times, with its name."""
    if not times_by_name:
        raise MeasureError("no settling times")
    name = max(times_by_name, key=lambda key: times_by_name[key])
    return name, times_by_name[name]


def settled_since(moments, samples, target, tolerance, start):
    """Time after start of the first sample from which every later sample is within tolerance of target."""
    if len(moments) != len(samples) or not moments:
        raise MeasureError("no samples")
    if abs(samples[-1] - target) > tolerance:
        raise MeasureError(f"last sample {samples[-1] - target:+.4g} from target, outside {tolerance:g}")
    index = _first_in_band(samples, target, tolerance)
    if moments[index] < start:
        raise MeasureError("samples begin before the start")
    return moments[index] - start

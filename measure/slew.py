import math

from measure import MeasureError
from measure.readers import interpolate


def slew_rate(times, values, start, stop, window):
    """Largest |dv/dt| between start and stop, each slope taken across window seconds.

    The slope is taken from every time point in the range to the interpolated value one
    window later, so a single short solver step cannot make a peak on its own.
    """
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("a slew reading needs two or more points, one value each")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("time points out of order")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    if window <= 0 or start < times[0] or stop > times[-1] or stop - start < window:
        raise MeasureError(f"window {window:g} s from {start:g} to {stop:g} s does not fit the record")
    starts = [start] + [time for time in times if start < time <= stop - window]
    return max(abs(interpolate(times, values, time + window) - interpolate(times, values, time)) / window
               for time in starts)

import math

from measure import MeasureError


def gain_over_swing(targets, swings, gains, limit, tolerance=5e-3):
    """Open-loop gain in dB at balance and its smallest value over an output swing.

    Each point is a target differential output, the output that the operating point
    reached, and the gain magnitude there. Points whose target lies within +/- limit
    count, both ends must be among them, and an output that missed its target by more
    than tolerance refuses the whole set.
    """
    if not len(targets) == len(swings) == len(gains) or not targets:
        raise MeasureError("gain points need a target, a swing and a gain each")
    points = []
    for target, swing, gain in zip(targets, swings, gains):
        if abs(swing - target) > tolerance:
            raise MeasureError(f"output reached {swing:.4f} V for a target of {target:.4f} V")
        if not gain > 0 or not math.isfinite(gain):
            raise MeasureError(f"gain {gain} at {target:.3f} V is not a positive number")
        if abs(target) <= limit + 1e-9:
            points.append((target, 20 * math.log10(gain)))
    reached = [target for target, _ in points]
    if not reached or min(reached) > -limit + 1e-9 or max(reached) < limit - 1e-9:
        raise MeasureError(f"gain points do not cover +/-{limit:.3f} V")
    balance = [db for target, db in points if abs(target) < 1e-9]
    if not balance:
        raise MeasureError("no gain point at balance")
    return balance[0], min(db for _, db in points)


def saturation_margin(targets, margins, limit):
    """The smallest saturation margin (vds - vdsat, volts) over the points within +/- limit.

    margins maps each device to its margin at every target. Returns the margin, its device
    and its target; a negative margin is returned as it is, for the caller to judge.
    """
    if not margins:
        raise MeasureError("no device margins")
    worst = None
    for device, values in margins.items():
        if len(values) != len(targets):
            raise MeasureError(f"{device}: {len(values)} margins for {len(targets)} points")
        for target, value in zip(targets, values):
            if abs(target) <= limit + 1e-9 and (worst is None or value < worst[0]):
                worst = (value, device, target)
    if worst is None:
        raise MeasureError(f"no point within +/-{limit:.3f} V")
    return worst

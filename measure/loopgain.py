import cmath
import math

from measure import MeasureError


def phase_margin(freq, gain):
    """Phase margin in degrees, crossover frequency and low-frequency gain in dB of a loop gain.

    gain is the return ratio (complex), above 1 at the lowest frequency with a phase between
    0 and -90 degrees per pole below it for a negative-feedback loop; a phase above +30 or
    below -160 degrees there is refused, because an inverted loop starts near +90 or 180.
    The phase is unwrapped from the lowest frequency, and the
    crossover is the first fall of |gain| through 1, interpolated in log frequency.
    A loop whose phase reaches -180 degrees anywhere its gain is above 1 is refused as
    conditionally stable, because a drop in gain there would make it oscillate.
    """
    if len(freq) != len(gain) or len(freq) < 3:
        raise MeasureError("a loop gain needs three or more frequencies, one gain each")
    if any(b <= a for a, b in zip(freq, freq[1:])) or freq[0] <= 0:
        raise MeasureError("frequencies must rise from above 0")
    magnitude = [abs(value) for value in gain]
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    phase = [math.degrees(cmath.phase(gain[0]))]
    if not -160 <= phase[0] <= 30:
        raise MeasureError(f"loop gain phase {phase[0]:.1f} deg at the lowest frequency: not negative feedback")
    for value in gain[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    for index, (value, angle) in enumerate(zip(magnitude, phase)):
        if value > 1 and angle <= -180:
            raise MeasureError(f"phase {angle:.1f} deg at {freq[index]:.4g} Hz with "
                               f"{20 * math.log10(value):.1f} dB of gain: conditionally stable")
    for index in range(1, len(freq)):
        if magnitude[index] <= 1 < magnitude[index - 1]:
            low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
            share = low / (low - high)
            log_f = math.log(freq[index - 1]) + share * (math.log(freq[index]) - math.log(freq[index - 1]))
            crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return 180 + crossing_phase, math.exp(log_f), 20 * math.log10(magnitude[0])
    raise MeasureError("loop gain never falls through 1")


def worst(margins):
    """The smallest of several phase margins, with its key."""
    if not margins:
        raise MeasureError("no phase margins")
    key = min(margins, key=lambda name: margins[name])
    return key, margins[key]

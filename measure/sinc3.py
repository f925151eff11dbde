from measure import MeasureError


def sinc3_taps(decimation):
    """Impulse response of three cascaded boxcars of the decimation length."""
    box = [1] * decimation
    taps = [1]
    for _ in range(3):
        taps = [sum(taps[j] * box[k - j] for j in range(len(taps)) if 0 <= k - j < len(box))
                for k in range(len(taps) + len(box) - 1)]
    return taps


def sinc3_words(bits, decimation=64):
    """Output words of a sinc3 decimator, one for every full window of the bit stream.

    Word k covers bits ending at index (k + 3) * decimation - 1, as a decimator that drops
    its first two words after reset would give.
    """
    check_bits(bits)
    taps = sinc3_taps(decimation)
    if len(bits) < len(taps):
        raise MeasureError(f"{len(bits)} bits, a sinc3 word of decimation {decimation} needs {len(taps)}")
    words = []
    end = 3 * decimation - 1
    while end < len(bits):
        window = bits[end - len(taps) + 1:end + 1]
        words.append(sum(tap * bit for tap, bit in zip(taps, reversed(window))))
        end += decimation
    return words


def word_volts(word, full_scale, decimation=64):
    """Input in volts of a sinc3 word, or of a mean of words.

    A word of decimation**3 means every bit was 1, which is +full_scale.
    """
    return full_scale * (2.0 * word / decimation ** 3 - 1.0)


def decode(bits, full_scale, decimation=64):
    """DC input in volts from the last sinc3 word of a 0/1 bit stream."""
    return word_volts(sinc3_words(bits, decimation)[-1], full_scale, decimation)


def check_bits(bits):
    if not bits:
        raise MeasureError("no bits")
    for index, bit in enumerate(bits):
        if bit not in (0, 1):
            raise MeasureError(f"bit {index} is {bit!r}, not 0 or 1")


def bits_from_levels(levels, vdd):
    """Logic levels sampled once a cycle to bits; a level in the middle half of vdd is refused."""
    bits = []
    for index, level in enumerate(levels):
        if level > 0.75 * vdd:
            bits.append(1)
        elif level < 0.25 * vdd:
            bits.append(0)
        else:
            raise MeasureError(f"sample {index} is {level:.3f} V, not a logic level of {vdd} V")
    return bits

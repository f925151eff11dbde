import math

import numpy

from measure import MeasureError

# 4-term Blackman-Harris: sidelobes below -92 dB, main lobe 4 bins each side
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 4


def window(length):
    n = numpy.arange(length)
    return sum(((-1) ** k) * a * numpy.cos(2 * math.pi * k * n / length) for k, a in enumerate(BLACKMAN_HARRIS))


def power_spectrum(samples):
    """One-sided power per bin of a Blackman-Harris windowed record, normalised so that a
    full-scale sine of amplitude 1 sums to 0.5 over its main lobe."""
    values = numpy.asarray(samples, dtype=float)
    if values.ndim != 1 or len(values) < 64:
        raise MeasureError(f"record of {values.size} samples, at least 64 needed")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasureError("record holds a value that is not finite")
    weights = window(len(values))
    spectrum = numpy.abs(numpy.fft.rfft(values * weights)) ** 2
    # Parseval over the window's energy, one-sided
    return 2 * spectrum / (len(values) * numpy.sum(weights ** 2))


def sndr_db(samples, signal_bin, band_bin):
    """Signal to noise and distortion in the band up to band_bin, in dB.

    The signal is its bin with the window's main lobe on each side; the bins of DC and its
    main lobe are left out of the noise.
    """
    power = power_spectrum(samples)
    if not (LOBE < signal_bin - LOBE and signal_bin + LOBE <= band_bin):
        raise MeasureError(f"signal bin {signal_bin} not inside the band of {band_bin} bins with its lobe")
    if band_bin >= len(power):
        raise MeasureError(f"band of {band_bin} bins beyond the record's {len(power) - 1}")
    signal = power[signal_bin - LOBE:signal_bin + LOBE + 1].sum()
    noise = power[LOBE + 1:signal_bin - LOBE].sum() + power[signal_bin + LOBE + 1:band_bin + 1].sum()
    if noise <= 0:
        raise MeasureError("no noise in the band")
    return 10 * math.log10(signal / noise)


def coherent_bin(frequency, rate, length):
    """Odd bin nearest to a frequency, so the sine fits the record a whole number of times."""
    nearest = round(frequency * length / rate)
    if nearest < 1:
        raise MeasureError(f"{frequency} Hz is below one bin of {rate / length} Hz")
    return nearest if nearest % 2 else nearest + 1

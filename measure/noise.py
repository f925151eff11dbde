import math

from measure import MeasureError


def _spectrum(freq, values, name):
    if len(freq) != len(values) or len(freq) < 2:
        raise MeasureError(f"{name}: needs two or more frequencies, one value each")
    if freq[0] <= 0 or any(later <= earlier for earlier, later in zip(freq, freq[1:])):
        raise MeasureError(f"{name}: frequencies must rise from above 0")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise MeasureError(f"{name}: every value must be a positive number")


def white_flicker_fit(freq, density, low, high):
    """Fit density = white + flicker / f + steep / f^2 over low to high Hz.

    Returns white, flicker, steep and the largest error. The steep term takes up a current
    noise into a capacitive node, which would otherwise pass for flicker noise. Each point's
    error is taken relative to its density, so the white floor counts as much as the rise
    below it though it is decades lower. The largest error is relative too.
    """
    _spectrum(freq, density, "noise fit")
    points = [(f, s) for f, s in zip(freq, density) if low <= f <= high]
    if len(points) < 4:
        raise MeasureError(f"{len(points)} points from {low:g} to {high:g} Hz, a fit needs 4 or more")

    # basis in x = centre / f, so that the three columns are of one size
    centre = math.sqrt(low * high)
    rows = [[1 / s, centre / (f * s), (centre / f) ** 2 / s] for f, s in points]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    right = [sum(row[i] for row in rows) for i in range(3)]
    coefficients = _solve(normal, right)
    if coefficients is None:
        raise MeasureError("noise fit: the points cannot tell the three terms apart")
    white, flicker, steep = coefficients[0], coefficients[1] * centre, coefficients[2] * centre ** 2
    if not white > 0 or not flicker >= 0:
        raise MeasureError(f"noise fit: white {white:.4g} and flicker {flicker:.4g} are not a noise spectrum")
    error = max(abs((white + flicker / f + steep / f ** 2) / s - 1) for f, s in points)
    return white, flicker, steep, error


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting; None for a singular system."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    scale = max(abs(value) for row in matrix for value in row)
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) <= 1e-12 * scale:
            return None
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(size):
            if index != column:
                factor = rows[index][column] / rows[column][column]
                rows[index] = [a - factor * b for a, b in zip(rows[index], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def value_at(freq, values, at):
    """A spectrum's value at one frequency, interpolated in log-log."""
    _spectrum(freq, values, "spectrum")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")
    for f1, g1, f2, g2 in zip(freq, values, freq[1:], values[1:]):
        if f1 <= at <= f2:
            share = math.log(at / f1) / math.log(f2 / f1)
            return g1 * (g2 / g1) ** share
    raise MeasureError(f"{at:g} Hz not found in the sweep")

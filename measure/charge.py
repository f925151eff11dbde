import math

from measure import MeasureError


def plane_fit(x, bits, y, extra=()):
    """Least-squares fit y = slope x + weight bit + offset + sum of extra terms, bit +1 or -1.

    Returns slope, weight, offset and the residuals. The bit term takes up any error
    that depends on the DAC level alone, which a one-bit DAC turns into gain and offset.
    Each list in extra is one more linear term with its own coefficient.
    """
    if not len(x) == len(bits) == len(y):
        raise MeasureError(f"{len(x)} inputs, {len(bits)} bits and {len(y)} steps")
    if any(len(term) != len(x) for term in extra):
        raise MeasureError(f"an extra term does not have {len(x)} points")
    terms = 3 + len(extra)
    if len(x) < terms + 2:
        raise MeasureError(f"{len(x)} points, a {terms}-term fit with a residual needs {terms + 2} or more")
    if any(bit not in (-1, 1) for bit in bits):
        raise MeasureError("a bit is not +1 or -1")
    values = list(x) + list(y) + [value for term in extra for value in term]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a point is not finite")
    rows = [(a, b, 1.0) + tuple(term[k] for term in extra) for k, (a, b) in enumerate(zip(x, bits))]
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(terms)] for i in range(terms)]
    right = [sum(row[i] * value for row, value in zip(rows, y)) for i in range(terms)]
    solution = _solve(normal, right)
    residuals = [value - sum(c * r for c, r in zip(solution, row)) for row, value in zip(rows, y)]
    slope, weight, offset = solution[:3]
    return slope, weight, offset, residuals


def delivered_linearity(inputs, bits, steps, extra=()):
    """Worst deviation of the charge delivered each cycle from its best fit, input-referred.

    steps are the integrator output steps and inputs the applied differential inputs; the
    deviation is divided by the fitted gain, so it is in the inputs' unit.
    """
    slope, _, _, residuals = plane_fit(inputs, bits, steps, extra)
    if slope <= 0:
        raise MeasureError(f"the steps do not rise with the input (gain {slope:g})")
    return max(abs(value) for value in residuals) / slope


def _solve(matrix, right):
    """Gaussian elimination with partial pivoting on a small square system."""
    size = len(right)
    rows = [list(row) + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-12 * max(1.0, max(abs(v) for row in rows for v in row[:size])):
            raise MeasureError("the inputs and bits do not span a plane")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(column + 1, size):
            factor = rows[index][column] / rows[column][column]
            rows[index] = [a - factor * b for a, b in zip(rows[index], rows[column])]
    solution = [0.0] * size
    for column in reversed(range(size)):
        known = sum(rows[column][k] * solution[k] for k in range(column + 1, size))
        solution[column] = (rows[column][size] - known) / rows[column][column]
    return solution

"""Output codes against the ideal transfer and against a fitted sine."""

import math

BITS = 10
CODES = 1 << BITS


def lsb(vref):
    return 2.0 * vref / CODES


def ideal_code(vin, vref):
    """Code of an ideal converter for a differential input, full scale +-vref."""
    code = math.floor(vin / lsb(vref) + CODES / 2)
    return min(max(code, 0), CODES - 1)


def code_centre(code, vref):
    """Differential input at the centre of a code."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..{CODES - 1}")
    return (code + 0.5 - CODES / 2) * lsb(vref)


def _checked(values, name):
    values = list(values)
    if not values:
        raise ValueError(f"no {name} given")
    for value in values:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"{name} holds {value!r}, which is not a finite number")
    return values


def level_errors(codes, expected):
    """Errors in LSB after the mean error (the converter offset) is removed."""
    codes, expected = _checked(codes, "codes"), _checked(expected, "expected codes")
    if len(codes) != len(expected):
        raise ValueError(f"{len(codes)} codes for {len(expected)} expected codes")
    errors = [code - want for code, want in zip(codes, expected)]
    offset = sum(errors) / len(errors)
    return [error - offset for error in errors], offset


def worst_level_error(codes, expected):
    errors, _ = level_errors(codes, expected)
    return max(abs(error) for error in errors)


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for the small normal equations here."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise ValueError("the sine fit is singular: the samples do not span the tone's phases")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def fit_sine(samples, cycles_per_sample):
    """Least-squares fit of offset + a cos + b sin at a known frequency. Returns (amplitude, phase, offset, residuals)."""
    samples = _checked(samples, "samples")
    if len(samples) < 4:
        raise ValueError(f"{len(samples)} samples cannot fit a sine's three terms with a residual")
    if not 0 < cycles_per_sample < 0.5:
        raise ValueError(f"{cycles_per_sample} cycles a sample is not between 0 and Nyquist")
    basis = [[math.cos(2 * math.pi * cycles_per_sample * n), math.sin(2 * math.pi * cycles_per_sample * n), 1.0]
             for n in range(len(samples))]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * value for row, value in zip(basis, samples)) for i in range(3)]
    a, b, offset = _solve(normal, right)
    residuals = [value - (a * row[0] + b * row[1] + offset) for row, value in zip(basis, samples)]
    return math.hypot(a, b), math.atan2(-b, a), offset, residuals


def worst_sine_error(samples, cycles_per_sample):
    return max(abs(residual) for residual in fit_sine(samples, cycles_per_sample)[3])

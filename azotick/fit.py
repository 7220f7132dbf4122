"""Least-squares polynomials for the model's temperature and supply terms."""

import math


class FitError(Exception):
    """Too few or unusable points for the fit asked."""


def polyfit(xs, ys, degree):
    """Coefficients c0..cN of the least-squares polynomial c0 + c1 x + ... + cN x^N."""
    xs, ys = list(xs), list(ys)
    if len(xs) != len(ys):
        raise FitError(f"{len(xs)} abscissas but {len(ys)} values")
    if len(set(xs)) <= degree:
        raise FitError(f"{len(set(xs))} distinct points cannot fix a polynomial of degree {degree}")
    if not all(math.isfinite(value) for value in xs + ys):
        raise FitError("a point is not a finite number")
    scale = max(abs(x) for x in xs) or 1.0
    solution = least_squares([[(x / scale) ** power for power in range(degree + 1)] for x in xs], ys)
    return [value / scale ** power for power, value in enumerate(solution)]


def least_squares(rows, ys):
    """Coefficients of the least-squares combination of the basis values in each row that gives ys."""
    rows, ys = [list(row) for row in rows], list(ys)
    if len(rows) != len(ys):
        raise FitError(f"{len(rows)} rows of basis values but {len(ys)} values")
    if not all(math.isfinite(value) for value in ys + [value for row in rows for value in row]):
        raise FitError("a point is not a finite number")

    # normal equations, solved by elimination with partial pivoting
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * y for row, y in zip(rows, ys)) for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(matrix[row][col]))
        if abs(matrix[pivot][col]) < 1e-12 * max(abs(value) for line in matrix for value in line):
            raise FitError("the points are degenerate for this degree")
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        vector[col], vector[pivot] = vector[pivot], vector[col]
        for row in range(col + 1, size):
            factor = matrix[row][col] / matrix[col][col]
            matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[col])]
            vector[row] -= factor * vector[col]
    solution = [0.0] * size
    for row in reversed(range(size)):
        solution[row] = (vector[row] - sum(matrix[row][col] * solution[col] for col in range(row + 1, size))) / matrix[row][row]
    return solution


def polyval(coefficients, x):
    value = 0.0
    for coefficient in reversed(coefficients):
        value = value * x + coefficient
    return value


def worst_residual(coefficients, xs, ys):
    """Largest |fit - value| over the points, and where it lies."""
    misses = [(abs(polyval(coefficients, x) - y), x) for x, y in zip(xs, ys)]
    return max(misses)

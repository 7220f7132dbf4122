import math

import pytest

from azotick import fit


def test_a_cubic_is_recovered_from_exact_points():
    truth = [0.3, -1.2e-4, 3e-7, -2e-9]
    xs = [-52.0, -37.0, -27.0, -7.0, 13.0, 33.0, 53.0, 73.0, 78.0]
    found = fit.polyfit(xs, [fit.polyval(truth, x) for x in xs], 3)
    for got, want in zip(found, truth):
        assert got == pytest.approx(want, rel=1e-6, abs=1e-15)


def test_a_line_through_scattered_points_is_the_least_squares_one():
    assert fit.polyfit([0.0, 1.0, 2.0], [0.0, 2.0, 1.0], 1) == pytest.approx([0.5, 0.5])


def test_polyval_reads_coefficients_from_the_constant_up():
    assert fit.polyval([1.0, 2.0, 3.0], 2.0) == 17.0


@pytest.mark.parametrize("xs, ys, match", [
    ([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], "distinct points"),
    ([1.0, 1.0, 1.0, 1.0, 2.0], [1.0, 2.0, 3.0, 4.0, 5.0], "distinct points"),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], "abscissas"),
    ([1.0, 2.0, 3.0, 4.0], [1.0, math.nan, 3.0, 4.0], "finite"),
])
def test_too_few_or_garbled_points_fail(xs, ys, match):
    with pytest.raises(fit.FitError, match=match):
        fit.polyfit(xs, ys, 3)


@pytest.mark.parametrize("ys, where", [([0.0, 0.0, 0.0, 0.3], 3.0), ([0.3, 0.0, 0.0, 0.0], 0.0)])
def test_the_worst_residual_is_found_in_either_order(ys, where):
    miss, at = fit.worst_residual([0.0], [0.0, 1.0, 2.0, 3.0], ys)
    assert (miss, at) == (pytest.approx(0.3), where)


def test_least_squares_without_a_constant_recovers_a_quadratic_through_the_origin():
    us = [-0.18, 0.7, 1.8]
    rows = [[u, u ** 2] for u in us]
    assert fit.least_squares(rows, [2e-4 * u - 3e-5 * u ** 2 for u in us]) == pytest.approx([2e-4, -3e-5], rel=1e-9)


@pytest.mark.parametrize("rows, ys, match", [
    ([[1.0, 1.0], [2.0, 2.0], [3.0, 3.0]], [1.0, 2.0, 3.0], "degenerate"),
    ([[1.0, 1.0], [2.0, 4.0]], [1.0], "rows of basis values"),
    ([[1.0, 1.0], [2.0, math.inf]], [1.0, 2.0], "finite"),
])
def test_least_squares_on_degenerate_or_garbled_rows_fails(rows, ys, match):
    with pytest.raises(fit.FitError, match=match):
        fit.least_squares(rows, ys)

import itertools

import numpy as np


def exponents(variables, degree):
    """Every monomial of total degree at most degree, as exponent tuples, constant first."""
    found = [powers for powers in itertools.product(range(degree + 1), repeat=variables)
             if sum(powers) <= degree]
    return sorted(found, key=lambda powers: (sum(powers), [-power for power in powers]))


def fit(points, values, degree):
    """Least-squares polynomial in several variables about the origin, with every cross term.

    points is (samples, variables). Returns {exponent tuple: coefficient}; the coefficient
    of (1, 0, 1) multiplies x0 * x2, so it is the mixed derivative itself, not half of it.
    """
    points = np.atleast_2d(np.asarray(points, dtype=float))
    values = np.asarray(values, dtype=float)
    if points.shape[0] != values.shape[0]:
        raise ValueError("points and values differ in length")
    terms = exponents(points.shape[1], degree)
    if points.shape[0] < len(terms):
        raise ValueError(f"{points.shape[0]} points cannot fit {len(terms)} terms")

    # Scale each variable to about one so the design matrix stays well conditioned.
    span = np.max(np.abs(points), axis=0)
    if np.any(span == 0):
        raise ValueError("a variable does not move over the fit")
    scaled = points / span
    matrix = np.column_stack([np.prod(scaled ** np.array(powers), axis=1) for powers in terms])
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < len(terms):
        raise ValueError("the fit's points do not determine every term")
    return {powers: coefficient / np.prod(span ** np.array(powers))
            for powers, coefficient in zip(terms, solution)}


def evaluate(coefficients, points):
    points = np.atleast_2d(np.asarray(points, dtype=float))
    return sum(coefficient * np.prod(points ** np.array(powers), axis=1)
               for powers, coefficient in coefficients.items())


def grid(*axes):
    """Every combination of the axes' values, one row each."""
    mesh = np.meshgrid(*axes, indexing="ij")
    return np.column_stack([axis.ravel() for axis in mesh])

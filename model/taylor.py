import numpy as np


def taylor_fit(x, y, order=5):
    """Least-squares polynomial y = c0 + c1 x + ... + c_order x^order about x = 0."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise ValueError("x and y must be vectors of the same length")
    if len(np.unique(x)) <= order:
        raise ValueError(f"{len(np.unique(x))} distinct points cannot fit order {order}")

    # Scale x to about one so the Vandermonde matrix stays well conditioned.
    span = np.max(np.abs(x))
    powers = np.vander(x / span, order + 1, increasing=True)
    scaled, *_ = np.linalg.lstsq(powers, y, rcond=None)
    return scaled / span ** np.arange(order + 1)


def taylor_terms(x, y, order=5):
    """g1, g2, g3 of the fit."""
    coefficients = taylor_fit(x, y, order)
    return coefficients[1], coefficients[2], coefficients[3]

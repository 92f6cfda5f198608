import math

import numpy as np


def iip3_amplitude(a1, a3):
    """Input amplitude at which the extrapolated third-order product meets the fundamental."""
    if a3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(a1 / a3))


def dbm(amplitude, resistance=50.0):
    """Power of a sine of the given peak amplitude across a resistance."""
    return 10 * math.log10(amplitude**2 / (2 * resistance) / 1e-3)


def zero_crossings(x, y):
    """Every x at which y changes sign, linearly interpolated, in rising x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]

    crossings = []
    for index in range(len(x) - 1):
        y_left, y_right = y[index], y[index + 1]
        if y_left == 0:
            crossings.append(x[index])
        elif y_left * y_right < 0:
            crossings.append(x[index] - y_left * (x[index + 1] - x[index]) / (y_right - y_left))
    if len(y) and y[-1] == 0:
        crossings.append(x[-1])
    return crossings

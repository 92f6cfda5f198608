import math
import os

import numpy as np
import pytest

from model import WrdataError, dbm, iip3_amplitude, read_wrdata, taylor_fit, taylor_terms, zero_crossings

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def relative(value, expected):
    return abs(value / expected - 1)


# WRDATA READER

def test_reader_shape():
    data = read_wrdata(case("cubic.txt"), 2)
    assert data.shape == (41, 2)
    assert data[0, 0] == -0.02 and data[-1, 0] == 0.02


def test_reader_missing_file():
    with pytest.raises(FileNotFoundError, match="no_such_file.txt"):
        read_wrdata(case("no_such_file.txt"), 2)


@pytest.mark.parametrize("name, message", [
    ("garbled_text.txt", "not a number"),
    ("garbled_columns.txt", "1 columns, expected 2"),
    ("garbled_nan.txt", "not finite"),
    ("empty.txt", "empty"),
])
def test_reader_garbled(name, message):
    with pytest.raises(WrdataError, match=message):
        read_wrdata(case(name), 2)


def test_reader_column_count_is_exact():
    with pytest.raises(WrdataError, match="2 columns, expected 3"):
        read_wrdata(case("cubic.txt"), 3)


# TAYLOR FIT

def test_cubic_coefficients():
    data = read_wrdata(case("cubic.txt"), 2)
    g1, g2, g3 = taylor_terms(data[:, 0], data[:, 1])
    assert relative(g1, -0.03) < 1e-6
    assert relative(g2, 0.1) < 1e-6
    assert relative(g3, 0.4) < 1e-6


def test_cubic_iip3():
    # 4/3 * 0.03/0.4 = 0.1 V^2, so 1 mW into 50 ohm
    data = read_wrdata(case("cubic.txt"), 2)
    g1, _, g3 = taylor_terms(data[:, 0], data[:, 1])
    assert abs(dbm(iip3_amplitude(g1, g3), 50) - 0.0) < 0.2


def test_quintic_every_term():
    # A factor of 2 or a swapped sign in any term fails by far more than the tolerance.
    data = read_wrdata(case("quintic.txt"), 2)
    fit = taylor_fit(data[:, 0], data[:, 1])
    expected = [4.2e-5, 3.9e-4, -1.03e-3, -7.1e-4, 2.5e-2, -0.6]
    for value, target in zip(fit[:4], expected[:4]):
        assert relative(value, target) < 1e-6
    for value, target in zip(fit[4:], expected[4:]):
        assert relative(value, target) < 1e-3


def test_fit_needs_enough_points():
    with pytest.raises(ValueError):
        taylor_fit([-1e-3, 0, 1e-3], [1, 2, 3])


# IIP3 HELPERS

def test_iip3_amplitude():
    assert iip3_amplitude(3.0, -0.25) == pytest.approx(4.0)
    assert iip3_amplitude(3.0, 0.25) == pytest.approx(4.0)
    assert iip3_amplitude(3.0, 0.0) == math.inf


def test_dbm():
    assert dbm(1.0, 50) == pytest.approx(10.0)
    assert dbm(math.sqrt(0.2), 100) == pytest.approx(0.0)


# CROSSINGS

def test_crossing_either_order():
    x = [1.0, 2.0, 3.0, 4.0]
    y = [-3.0, -1.0, 1.0, 5.0]
    assert zero_crossings(x, y) == pytest.approx([2.5])
    assert zero_crossings(x[::-1], y[::-1]) == pytest.approx([2.5])


def test_crossings_two_unequal():
    x = [0.0, 1.0, 2.0, 3.0]
    y = [-1.0, 3.0, 1.0, -3.0]
    assert zero_crossings(x, y) == pytest.approx([0.25, 2.25])
    assert zero_crossings(x[::-1], y[::-1]) == pytest.approx([0.25, 2.25])


def test_crossing_none():
    assert zero_crossings([0.0, 1.0, 2.0], [-3.0, -1.0, -2.0]) == []

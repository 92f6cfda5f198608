import math
import os

import numpy as np
import pytest

from model import (WrdataError, dbm, iip3_amplitude, read_wrdata, solve_drain, taylor_fit,
                   taylor_terms, zero_crossings)
from model import dc_fit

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
    assert abs(dc_fit.input_dbm(g1, g3) - 10 * math.log10(2)) < 0.2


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


# DRAIN NODE

MAIN = (-0.03, 0.1, 0.2)
AUX = (0.002, 0.002, 0.001)
LOAD = 125.0   # G = 1/125 + 0.002 = 0.01


def test_drain_hand_case():
    # a1 = 0.03/0.01, a2 = (0.002*9 - 0.1)/0.01, a3 = (2*0.002*3*a2 - 0.001*27 - 0.2)/0.01
    drain = solve_drain(MAIN, AUX, LOAD)
    assert drain.a1 == pytest.approx(3.0)
    assert drain.a2 == pytest.approx(-8.2)
    assert drain.a3_main == pytest.approx(-20.0)
    assert drain.a3_aux == pytest.approx(-2.7)
    assert drain.a3_cross == pytest.approx(-9.84)
    assert drain.a3 == pytest.approx(-32.54)


def test_drain_without_aux():
    drain = solve_drain(MAIN, (0.0, 0.0, 0.0), LOAD)
    assert drain.a1 == pytest.approx(3.75)
    assert drain.a3 == pytest.approx(-25.0)
    assert drain.a3_cross == 0.0


def test_drain_matches_exact_kcl():
    # Solve v_d / R_L = i_aux(-v_d) - i_main(v) by Newton and compare with the series,
    # so a sign slip in any term of the derivation shows.
    k1, k2, k3 = MAIN
    h1, h2, h3 = AUX
    drain = solve_drain(MAIN, AUX, LOAD)
    for swing in (-0.01, 0.01):
        main_current = k1 * swing + k2 * swing**2 + k3 * swing**3
        drain_v = 0.0
        for _ in range(50):
            u = -drain_v
            error = drain_v / LOAD - (h1 * u + h2 * u**2 + h3 * u**3) + main_current
            slope = 1 / LOAD + h1 - 2 * h2 * drain_v + 3 * h3 * drain_v**2
            drain_v -= error / slope
        series = drain.a1 * swing + drain.a2 * swing**2 + drain.a3 * swing**3
        cubic = abs(drain.a3 * swing**3)
        assert abs(drain_v - series) < 0.05 * cubic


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


def test_null_offset_follows_current():
    # Aux current falls as the gate offset rises, so the offset must be read at the null's
    # own current and not paired by position.
    current = np.array([3e-6, 2e-6, 1e-6])
    offset = np.array([0.0, 0.1, 0.2])
    a3 = np.array([-1.0, 1.0, 3.0])
    found = dc_fit.nulls(current, offset, a3)
    assert len(found) == 1
    assert found[0][0] == pytest.approx(2.5e-6)
    assert found[0][1] == pytest.approx(0.05)
    found = dc_fit.nulls(current[::-1], offset[::-1], a3[::-1])
    assert found[0][1] == pytest.approx(0.05)


# WHOLE POST SCRIPT

def write_columns(path, columns):
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write("".join(f"{value: .10e} " for value in row) + "\n")


def test_dc_fit_end_to_end(tmp_path, monkeypatch, capsys):
    swing = np.round(np.arange(-20, 21) * 1e-3, 6)
    k1, k2, k3 = MAIN
    h1, h2, h3 = AUX
    write_columns(tmp_path / "op.txt", [[1.8], [LOAD], [20.0], [1200.0], [40.0], [1.5]])
    write_columns(tmp_path / "main.txt", [swing, 1.2e-3 + k1 * swing + k2 * swing**2 + k3 * swing**3])
    gate = -swing
    write_columns(tmp_path / "aux.txt", [swing, 40e-6 + h1 * gate + h2 * gate**2 + h3 * gate**3])
    write_columns(tmp_path / "closed.txt", [swing, 1.5 + 3 * swing - 32.54 * swing**3,
                                            1.4 + 3.75 * swing - 25 * swing**3])

    # With h2 = 0, a3 = 2.7 (step + 1) - 20, zero at step 6.4074, where the aux current
    # is 74.07 uA and the gate offset -89.8 mV.
    for step in range(dc_fit.AUX_BIAS_STEPS):
        current = 10e-6 * (step + 1)
        cubic = -0.001 * (step + 1)
        offset = -0.25 + 0.025 * step
        aux_current = current + h1 * gate + cubic * gate**3
        closed_drain = 1.5 + 3 * swing + (2.7 * (step + 1) - 20) * swing**3
        write_columns(tmp_path / f"aux_bias_{step}.txt",
                      [swing, aux_current, np.full_like(swing, offset), closed_drain,
                       np.full_like(swing, current)])

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["dc_fit"])
    dc_fit.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)

    assert figures["c1"] == pytest.approx(3.0, rel=1e-6)
    assert figures["a3_per_v2"] == pytest.approx(-32.54, rel=1e-5)
    assert figures["a3_noaux_per_v2"] == pytest.approx(-25.0, rel=1e-5)
    assert figures["cubic_residual_ma_v3"] == pytest.approx(-227.0, rel=1e-5)
    assert figures["closed_a3_per_v2"] == pytest.approx(-32.54, rel=1e-5)
    assert figures["aux_null_found"] == 1
    assert figures["aux_null1_ua"] == pytest.approx(74.074, rel=1e-4)
    assert figures["aux_null1_ratio"] == pytest.approx(74.074 / 20, rel=1e-4)
    assert figures["aux_null1_offset_mv"] == pytest.approx(-89.81, rel=1e-3)
    assert figures["closed_null_found"] == 1
    assert figures["closed_null1_ua"] == pytest.approx(74.074, rel=1e-4)

import math
import os

import numpy as np
import pytest

from model import polyfit, sims
from model.chain import Responses, noise_figure, worse
from model.bench import bench_deck, printed_figures
from model.iip2 import iip2_dbm
from model.quad import Quad, conversion_matrix, harmonics_of, waveform_of
from model.sims import HARMONICS
from model.spectrum import Series, polynomial
from model.spice import Corner, SimulationError, check_log, table
from model.wrdata import WrdataError

CASES = os.path.join(os.path.dirname(__file__), "cases")
LOWER, UPPER = (2, -1), (-1, 2)


class Folder:
    folder = CASES


# TWO-TONE PRODUCTS

def test_cubic_two_tone_product():
    # a x^3 with two unit tones puts (3/4) a on each IM3 product, and (9/4) a on each tone.
    tones = Series.tones(1.0 + 0j, 1.0 + 0j)
    cubic = polynomial({(3,): 2.0}, (tones,))
    assert 2 * cubic.at(3, LOWER) == pytest.approx(1.5)
    assert 2 * cubic.at(3, UPPER) == pytest.approx(1.5)
    assert 2 * cubic.at(3, (1, 0)) == pytest.approx(4.5)


def test_square_product_sign_and_size():
    # x^2 of tones V1, V2 puts V2 conj(V1) at w2 - w1, so the sign of a tone shows.
    tones = Series.tones(0.5 + 0j, -0.2 + 0j)
    square = polynomial({(2,): 1.0}, (tones,))
    assert 2 * square.at(2, (-1, 1)) == pytest.approx(-0.1)
    assert 2 * square.at(2, (2, 0)) == pytest.approx(0.5 * 0.5 / 2)


@pytest.mark.parametrize("first, second", [(0.3, 0.7j), (0.7j, 0.3)])
def test_tone_order_swaps_products(first, second):
    forward = polynomial({(3,): 1.0, (2,): 0.4}, (Series.tones(first, second),))
    backward = polynomial({(3,): 1.0, (2,): 0.4}, (Series.tones(second, first),))
    assert forward.at(3, LOWER) == pytest.approx(backward.at(3, UPPER))
    assert forward.at(3, UPPER) == pytest.approx(backward.at(3, LOWER))


def test_second_order_feeds_third():
    # y = x + b x^2 fed into z = y^2 carries 2 b x^3 at third order.
    x = Series.tones(1.0 + 0j, 1.0 + 0j)
    y = x + polynomial({(2,): 0.5}, (x,))
    z = polynomial({(2,): 1.0}, (y,))
    direct = polynomial({(3,): 2 * 0.5}, (x,))
    assert z.at(3, LOWER) == pytest.approx(direct.at(3, LOWER))


# FITS

def test_fit_recovers_cross_terms():
    points = polyfit.grid(*(np.linspace(-0.04, 0.04, 7) for _ in range(3)))
    truth = {(1, 0, 0): 0.012, (0, 1, 0): -0.015, (1, 1, 0): -0.08, (2, 0, 1): 0.003,
             (1, 1, 1): -0.004, (0, 0, 3): 0.0004}
    fitted = polyfit.fit(points, polyfit.evaluate(truth, points), 5)
    for powers, value in truth.items():
        assert fitted[powers] == pytest.approx(value, rel=1e-6)
    assert abs(fitted[(3, 0, 0)]) < 1e-9


def test_fit_refuses_too_few_points():
    with pytest.raises(ValueError, match="cannot fit"):
        polyfit.fit(np.array([[0.0], [0.1]]), np.array([0.0, 1.0]), 3)


def test_fit_refuses_a_still_variable():
    points = polyfit.grid(np.linspace(-1, 1, 9), np.zeros(1))
    with pytest.raises(ValueError, match="does not move"):
        polyfit.fit(points, points[:, 0], 2)


def test_synthetic_cubic_iip3_through_fit():
    # i = g1 v + g3 v^3 sampled as a DC sweep, fitted, and carried through two tones.
    g1, g3 = 0.012, -0.35
    swing = np.linspace(-0.04, 0.04, 41)
    fitted = polyfit.fit(swing[:, None], g1 * swing + g3 * swing**3, 5)
    tones = Series.tones(1.0 + 0j, 1.0 + 0j)
    im3 = 2 * polynomial(fitted, (tones,)).at(3, LOWER)
    amplitude = math.sqrt(fitted[(1,)] / abs(im3))
    expected = math.sqrt(4 / 3 * abs(g1 / g3))
    assert abs(20 * math.log10(amplitude / expected)) < 0.2


# QUAD CONVERSION

def square_quad(resistance, harmonics, samples=1024):
    phase = np.arange(samples) / samples
    on = (phase < 0.5).astype(float)
    zero = np.zeros(samples)
    switches = [("sp", "xp", on, zero, zero), ("sp", "xn", 1 - on, zero, zero),
                ("sn", "xp", 1 - on, zero, zero), ("sn", "xn", on, zero, zero)]

    def impedance(side, frequency):
        if side == "rf":
            return np.diag([resistance / 2, resistance / 2]).astype(complex)
        return np.diag([1e12, 1e12]).astype(complex)

    return Quad(switches, impedance, 1.0, harmonics)


def test_resistive_source_converts_by_two_over_pi():
    quad = square_quad(1000.0, 81)
    solution = quad.solve(-0.99, {("sp", 0): 0.5, ("sn", 0): -0.5})
    converted = abs(solution[("xp", -1)] - solution[("xn", -1)])
    assert converted == pytest.approx(2 / math.pi, rel=1e-3)


def square_wave_coefficient(m, samples=1024):
    """Fourier coefficient m of square_quad's sampled 0/1 wave, as a geometric sum."""
    if m % samples == 0:
        return 0.5
    step = np.exp(-2j * np.pi * m / samples)
    return (1 - step ** (samples // 2)) / (1 - step) / samples


def test_resistive_source_at_the_model_harmonic_count():
    # In differential mode XP follows S u and (1 + R/2) u - (R/2) k S^2 u = e0/2, with S the
    # Toeplitz matrix of s = 2a - 1 and k = Z/(1 + Z) for the 1e12 ohm IF side. Cut to 11
    # harmonics S^2 is not the identity, so the source resistance shows and the conversion
    # falls to about 0.976 of 2/pi.
    resistance, open_if = 1000.0, 1e12
    quad = square_quad(resistance, HARMONICS)
    solution = quad.solve(-0.99, {("sp", 0): 0.5, ("sn", 0): -0.5})
    converted = abs(solution[("xp", -1)] - solution[("xn", -1)])

    orders = range(-HARMONICS, HARMONICS + 1)
    wave = {m: 2 * square_wave_coefficient(m) - (m == 0) for m in range(-2 * HARMONICS, 2 * HARMONICS + 1)}
    commutator = np.array([[wave[row - column] for column in orders] for row in orders])
    follow = open_if / (1 + open_if)
    system = (1 + resistance / 2) * np.eye(len(orders)) - resistance / 2 * follow * commutator @ commutator
    drive = np.zeros(len(orders))
    drive[HARMONICS] = 0.5
    expected = abs(2 * follow * (commutator @ np.linalg.solve(system, drive))[HARMONICS - 1])

    assert converted == pytest.approx(expected, rel=1e-9)
    assert converted / (2 / math.pi) == pytest.approx(0.9762, abs=5e-4)


def test_swapped_lo_phase_inverts_the_output():
    quad = square_quad(1000.0, 21)
    swapped = square_quad(1000.0, 21)
    swapped.switches = [(rf, xn, *rest) for (rf, xn, *rest) in
                        [(s[0], {"xp": "xn", "xn": "xp"}[s[1]], *s[2:]) for s in quad.switches]]
    one = quad.solve(-0.99, {("sp", 0): 0.5, ("sn", 0): -0.5})
    other = swapped.solve(-0.99, {("sp", 0): 0.5, ("sn", 0): -0.5})
    first = one[("xp", -1)] - one[("xn", -1)]
    second = other[("xp", -1)] - other[("xn", -1)]
    assert second == pytest.approx(-first)


def test_harmonics_round_trip():
    waveform = 0.3 + np.cos(2 * np.pi * np.arange(64) / 64) + 0.1j * np.sin(6 * np.pi * np.arange(64) / 64)
    coefficients = harmonics_of(waveform, 5)
    assert coefficients[1] == pytest.approx(0.5)
    assert coefficients[3] == pytest.approx(0.05)
    assert coefficients[-3] == pytest.approx(-0.05)
    assert np.allclose(waveform_of(coefficients, 64), waveform)
    matrix = conversion_matrix(waveform, 2)
    assert matrix[2, 1] == pytest.approx(coefficients[1])


def test_too_few_samples_fail():
    with pytest.raises(ValueError, match="cannot carry"):
        harmonics_of(np.ones(8), 5)


# NOISE

def flat_responses(frequencies):
    table_ = {}
    for frequency in frequencies:
        for injection, node_values in (
                ("rf", {"sp": 0.5, "sn": -0.5}),
                ("sp", {"sp": 500.0, "sn": 0.0}), ("sn", {"sp": 0.0, "sn": 500.0}),
                ("xp", {"xp": 1e9, "xn": 0.0, "outp": 1e9, "outn": 0.0}),
                ("xn", {"xp": 0.0, "xn": 1e9, "outp": 0.0, "outn": 1e9})):
            values = dict.fromkeys(("sp", "sn", "xp", "xn", "outp", "outn"), 0j)
            values.update({node: complex(value) for node, value in node_values.items()})
            table_[(injection, frequency)] = values
    return Responses(table_)


def square_fits(samples=256):
    levels = np.array([0.0, 1.0])
    coefficients = np.array([[0, 0, 0, 0, 0, 0], [0, 1.0, 0, 0, 0, 0]], dtype=float)
    fits = {f"switch_{name}": (levels, coefficients) for name in ("m1", "m2", "m3", "m4")}
    phase = np.arange(samples) / samples
    a = (phase < 0.5).astype(float)
    drive = {"m1": a, "m4": a, "m2": 1 - a, "m3": 1 - a}
    return fits, drive


def noise_case():
    from model.sims import F_LO, F_RF, HARMONICS
    frequencies = sorted({abs(F_RF + n * F_LO) for n in range(-HARMONICS, HARMONICS + 1)})
    thermal = 4 * 1.380649e-23 * 300.15 * 50
    # the source alone, in the two sidebands of f_lo
    density = {frequency: 0.0 for frequency in frequencies}
    density[abs(F_RF)] = thermal
    density[abs(F_RF - 2 * F_LO)] = thermal
    return flat_responses(frequencies), density


def test_noise_figure_of_the_source_alone():
    responses, density = noise_case()
    fits, drive = square_fits()
    nf, parts = noise_figure(fits, drive, responses, density, 0.0, 27.0)
    assert nf == pytest.approx(0.0, abs=1e-9)
    assert parts["front_end"] == pytest.approx(0.0, abs=1e-12 * parts["source"])


def test_noise_figure_with_back_end_equal_to_source():
    responses, density = noise_case()
    fits, drive = square_fits()
    _, parts = noise_figure(fits, drive, responses, density, 0.0, 27.0)
    nf, _ = noise_figure(fits, drive, responses, density, parts["source"], 27.0)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-9)


# PICKING THE WORSE PRODUCT

@pytest.mark.parametrize("values", [(3.1, 5.2), (5.2, 3.1)])
def test_worse_product_either_order(values):
    assert worse(values) == 3.1


def test_worse_refuses_nothing():
    with pytest.raises(ValueError):
        worse(())


def test_iip2_reference():
    # IM2 equal to the fundamental at 1 V available amplitude is +10 dBm.
    assert iip2_dbm(2.0, 2.0) == pytest.approx(10.0)
    assert iip2_dbm(2.0, 4.0) == pytest.approx(10.0 - 6.0206, abs=1e-3)


# SIMULATION FILES AND ENVIRONMENT

def test_table_reads_named_columns():
    values = table(Folder, "ac_point.txt")
    assert values["sp_re"][0] == pytest.approx(0.744)
    assert values["sp_im"][0] == pytest.approx(-0.608)


def test_table_missing_file():
    with pytest.raises(FileNotFoundError, match="no_such_table.txt"):
        table(Folder, "no_such_table.txt")


def test_table_garbled():
    with pytest.raises(WrdataError, match="not a number"):
        table(Folder, "ac_garbled.txt")


def log_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


@pytest.mark.parametrize("name, phrase", [
    ("ngspice_no_such_command.log", "no such command"),
    ("ngspice_aborted.log", "aborted"),
    ("ngspice_undefined_parameter.log", "undefined parameter"),
    ("ngspice_unable_to_open.log", "unable to open"),
])
@pytest.mark.parametrize("case", [str, str.upper], ids=["as_written", "upper"])
def test_log_check_refuses_a_failed_run(name, phrase, case):
    with pytest.raises(SimulationError, match=f"(?i){phrase}"):
        check_log("op_hl", case(log_case(name)), 0, name)


def test_log_check_refuses_a_nonzero_exit():
    with pytest.raises(SimulationError, match="exit 1"):
        check_log("op_hl", log_case("ngspice_clean.log"), 1, "ngspice_clean.log")


def test_log_check_passes_a_clean_run():
    assert check_log("ac_hl_off", log_case("ngspice_clean.log"), 0, "ngspice_clean.log") is None


def test_log_check_lets_through_a_planned_pause():
    assert check_log("lo_lo", log_case("ngspice_paused.log"), 0, "ngspice_paused.log", pauses=1) is None


def test_log_check_refuses_an_unplanned_pause():
    with pytest.raises(SimulationError, match="interrupted"):
        check_log("lo_lo", log_case("ngspice_paused.log"), 0, "ngspice_paused.log")


def test_log_check_refuses_a_second_interruption():
    text = log_case("ngspice_paused.log") + "\ntran simulation interrupted\n"
    with pytest.raises(SimulationError, match="interrupted"):
        check_log("lo_lo", text, 0, "ngspice_paused.log", pauses=1)


# LO RUN WITH A COARSE START

class CornerStub:
    folder, header, netlist = CASES, "header.spice", "cells.spice"


def lo_deck(monkeypatch, coarse_until, end):
    decks = []
    monkeypatch.setattr(sims, "run", lambda corner, name, text, pauses=0: decks.append((text, pauses)))
    times = np.arange(0, 20001) * sims.LO_STEP + sims.COARSE_UNTIL
    monkeypatch.setattr(sims, "table", lambda corner, name: {"time": times[times <= end]})
    rows = sims.lo_run(CornerStub, "lo", coarse_until=coarse_until)
    return decks[0] + (rows,)


def test_lo_run_resumes_at_the_bench_step(monkeypatch):
    text, pauses, rows = lo_deck(monkeypatch, sims.COARSE_UNTIL, 1)
    control = text[text.index(".control"):].splitlines()
    assert pauses == 1
    assert control.index("stop when time > 2.7e-07") < control.index("tran 4e-12 3.5e-07 2.7e-07")
    assert control.index("delete all") < control.index("resume")
    assert control.index("unset nostepsizelimit") < control.index("resume")
    assert len(rows["time"]) == 12501 and rows["time"][0] == pytest.approx(sims.LO_SETTLE)


def test_lo_run_without_coarse_start_is_one_transient(monkeypatch):
    text, pauses, _ = lo_deck(monkeypatch, None, 1)
    assert pauses == 0
    assert "tran 4e-12 3.5e-07 3e-07 4e-12" in text and "resume" not in text


def test_lo_run_refuses_a_short_run(monkeypatch):
    with pytest.raises(ValueError, match="short of"):
        lo_deck(monkeypatch, sims.COARSE_UNTIL, 3.2e-7)


def test_corner_outside_signoff_fails():
    with pytest.raises(SimulationError, match="SIGNOFF_DIR"):
        Corner({})


# TRANSISTOR TWO-TONE OF THE MODEL BENCH

def test_bench_deck_sets_parameters_and_corner_supply():
    lines = ["Two-tone", ".include ../cells/gm.spice", ".include ../cells/mixer.spice",
             ".include balun.inc", ".param vdd=1.8 lin=1 ptone=-20", ".param other=1", ".control", ".endc"]
    text = bench_deck(lines, "/h.spice", "/n.spice", 1.71, lin=0).splitlines()
    assert text[:3] == ["Two-tone", ".include /h.spice", ".include /n.spice"]
    assert not any("gm.spice" in line for line in text)
    assert text.index(".param vdd=1.71 lin=0") == text.index(".param vdd=1.8 lin=1 ptone=-20") + 1


@pytest.mark.parametrize("lines, message", [
    (["Two-tone", ".param ptone=-20", ".control", ".endc"], "no .param line sets vdd"),
    (["Two-tone", ".param vdd=1.8", ".control", ".endc"], "sets no lin"),
])
def test_bench_deck_refuses_a_deck_it_cannot_set(lines, message):
    with pytest.raises(SimulationError, match=message):
        bench_deck(lines, "/h", "/n", 1.8, lin=1)


def test_printed_figures_reads_and_refuses():
    figures = printed_figures(os.path.join(CASES, "two_tone.log"), ("iip3_dbm", "tone_gain_db"))
    assert figures == {"iip3_dbm": 5.6327, "tone_gain_db": 13.14}
    with pytest.raises(SimulationError, match="pin1_dbm not printed"):
        printed_figures(os.path.join(CASES, "two_tone.log"), ("pin1_dbm",))
    with pytest.raises(SimulationError, match="reads 'nan'"):
        printed_figures(os.path.join(CASES, "two_tone_garbled.log"), ("iip3_dbm",))

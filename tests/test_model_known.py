import cmath
import math

import numpy as np
import pytest

from model import iip2, sims
from model.chain import CommonMode, Responses, chain, noise_figure
from model.sims import F_LO, F_RF, F_SPACING, HARMONICS

# SYNTHETIC MIXER
# Per volt open-circuit at the port the balun holds RFP at +1/4 and RFN at -1/4, and each
# main device's gate is tied to the other side's source, so vgs is -1/2 on P and +1/2 on N.
# Each aux gate follows its own drain exactly and the aux pair's common source is held still.
# Each drain is its quad RF node (DP is SP) with R_DRAIN to ground at every frequency. XP and
# XN see R_LOAD at IF and a short at every LO sideband. The IF pair's device on XP drains into
# IFN (and XN into IFP), each IF net has R_OUT to ground and is the bench output itself.

R_DRAIN = 500.0
R_LOAD = 200.0
R_OUT = 1000.0
G_ON = 0.05       # switch conductance when on
GM = 0.02
GM_IF = 0.01
IF_BAND = 100e6   # XP and XN are shorted above this
SAMPLES = 256     # LO period
HALF = SAMPLES // 2

NETS = ("sp", "sn", "xp", "xn", "dp", "dn", "rfp", "rfn", "g1", "g2", "ga1", "ga2", "asrc",
        "gatep", "gaten", "ifp", "ifn", "outp", "outn")
INJECTIONS = ("rf", "sp", "sn", "xp", "xn", "mainp", "mainn", "drainp", "drainn", "auxp", "auxn", "ifp", "ifn")
HELD = ("cmmain", "cmdrain", "cmaux")


def nets(injection, frequency, tuned):
    """Phasors at every net for one injection. Tuned, the RF nodes see R_DRAIN at F_RF alone."""
    values = dict.fromkeys(NETS, 0j)
    drain = R_DRAIN if not tuned or abs(frequency - F_RF) < 1.0 else 0.0
    load = R_LOAD if frequency < IF_BAND else 0.0

    def drain_side(side, value):
        names = ("sp", "dp", "ga1") if side == "p" else ("sn", "dn", "ga2")
        values.update(dict.fromkeys(names, complex(value)))

    if injection == "rf":
        values.update(rfp=0.25, rfn=-0.25, g1=-0.25, g2=0.25)
        drain_side("p", drain * GM / 2)
        drain_side("n", -drain * GM / 2)
    elif injection in ("sp", "drainp"):
        drain_side("p", drain)
    elif injection in ("sn", "drainn"):
        drain_side("n", drain)
    elif injection in ("mainp", "mainn", "auxp", "auxn"):
        drain_side(injection[-1], -drain)
    elif injection == "xp":
        values.update(xp=load, gatep=load, ifn=-R_OUT * GM_IF * load, outn=-R_OUT * GM_IF * load)
    elif injection == "xn":
        values.update(xn=load, gaten=load, ifp=-R_OUT * GM_IF * load, outp=-R_OUT * GM_IF * load)
    elif injection in ("ifp", "ifn"):
        output = "outp" if injection == "ifp" else "outn"
        values.update({injection: R_OUT, output: R_OUT})
    return {name: complex(value) for name, value in values.items()}


def network(tones, tuned=False):
    frequencies = sorted({frequency for tone in tones for frequency in sims.mixer_frequencies(tone)})
    return Responses({(injection, frequency): nets(injection, frequency, tuned)
                      for injection in INJECTIONS for frequency in frequencies})


def held_network():
    # The Gm stage has no second-order terms here, so these only ever multiply zero.
    table = {(injection, frequency): dict.fromkeys(NETS, 0j)
             for injection in HELD for frequency in (F_SPACING, 2 * F_RF)}
    return CommonMode(table, F_RF, F_RF + F_SPACING)


# DEVICE FITS

def vgs_power(coefficient, power):
    """coefficient (vg - vs)^power as (gate, source, drain) exponent tuples."""
    return {(power - k, k, 0): coefficient * math.comb(power, k) * (-1) ** k for k in range(power + 1)}


def main_device(cubic=0.0, square=0.0, drain_cubic=0.0, drain_square=0.0):
    # Linear terms are listed as the network holds them; the model reads only orders 2 and 3.
    fit = {(1, 0, 0): GM, (0, 1, 0): -GM, (0, 0, 1): 1 / R_DRAIN}
    for power, coefficient in ((3, cubic), (2, square)):
        for powers, value in vgs_power(coefficient, power).items():
            fit[powers] = fit.get(powers, 0.0) + value
    fit[(0, 0, 3)] = drain_cubic
    fit[(0, 0, 2)] = drain_square
    return fit


def ifamp(cubic=0.0, square=0.0):
    """Currents drawn out of IFN and IFP against (GATEP, GATEN, IFP, IFN)."""
    return {"ifamp_n": {(1, 0, 0, 0): GM_IF, (0, 0, 0, 1): 1 / R_OUT, (3, 0, 0, 0): cubic, (2, 0, 0, 0): square},
            "ifamp_p": {(0, 1, 0, 0): GM_IF, (0, 0, 1, 0): 1 / R_OUT, (0, 3, 0, 0): cubic}}


def switches(conductance=G_ON, cubic=0.0):
    levels = np.array([0.0, 1.0])
    coefficients = np.zeros((2, 6))
    coefficients[1, 1] = conductance
    coefficients[1, 3] = cubic
    return {f"switch_{name}": (levels, coefficients) for name in sims.SWITCHES}


def lo(width=HALF):
    """M1 and M4 on for the first width samples of the period, M2 and M3 for the rest."""
    phase = (np.arange(SAMPLES) < width).astype(float)
    return {"m1": phase, "m4": phase, "m2": 1 - phase, "m3": 1 - phase}


def mixer(p=None, n=None, amplifier=None, quad=None):
    fits = {"main_p": p or main_device(), "main_n": n or main_device(), "aux_p": {}, "aux_n": {}}
    fits.update(amplifier or ifamp())
    fits.update(quad or switches())
    return fits


# HAND CALCULATION
# In differential mode SP carries u and XP carries x (SN and XN the negatives), and the quad
# draws G (u - S x) out of SP and G (x - S u) out of XP, with S the Toeplitz matrix of the
# commutating wave s = 2a - 1. XP is shorted at every sideband but one, q, so x = x[q] e^{jq wt}
# and SP holds u[n] = (v[n] + R_DRAIN G s[n - q] x) / (1 + R_DRAIN G). KCL at XP then gives
#   x = R_LOAD G s[q] v[0] / D(q),
#   D(q) = (1 + R_LOAD G)(1 + R_DRAIN G) - R_LOAD R_DRAIN G^2 sum |s[m]|^2, m = -H - q .. H - q.
# Without truncation the sum is 1. At H = 11 it is 0.963 for q = -1, which raises D from 36
# to 45.2 and takes the gain down by 2 dB, so every hand value here keeps the truncated sum.

def pulse(m, width=HALF):
    """Fourier coefficient m of a 0/1 LO wave that is 1 for width of SAMPLES samples."""
    if m % SAMPLES == 0:
        return width / SAMPLES
    step = cmath.exp(-2j * math.pi * m / SAMPLES)
    return (1 - step ** width) / (1 - step) / SAMPLES


def wave(m, width=HALF):
    return 2 * pulse(m, width) - (m == 0)


def loop(q, width=HALF):
    total = sum(abs(wave(m, width)) ** 2 for m in range(-HARMONICS - q, HARMONICS - q + 1))
    return (1 + R_LOAD * G_ON) * (1 + R_DRAIN * G_ON) - R_LOAD * R_DRAIN * G_ON**2 * total


def available_dbm(amplitude):
    return 10 * math.log10(amplitude**2 / (2 * 50) / 1e-3)


def assert_near(value, expected, tolerance=0.2):
    assert abs(value - expected) < tolerance, f"{value:.4f} against {expected:.4f}"


def assert_apart(value, expected, margin=0.2):
    assert abs(value - expected) > margin, f"{value:.4f} within {margin} dB of {expected:.4f}"


TONE = R_DRAIN * GM   # open-circuit SP for 2 V at the port (vgs_p = -1 V)
VGS = -1.0


def hand_if_swing(width=HALF):
    """|x| at IF per unit available amplitude of one tone."""
    return R_LOAD * G_ON * abs(wave(1, width)) * TONE / loop(-1, width)


def hand_drain_swing(width=HALF):
    """SP (and DP) at f_rf per unit available amplitude, the tone less the quad's draw."""
    return TONE * (1 + R_DRAIN * R_LOAD * G_ON**2 * abs(wave(1, width)) ** 2 / loop(-1, width)) / (1 + R_DRAIN * G_ON)


def hand_gain(width=HALF):
    return 2 * R_OUT * GM_IF * hand_if_swing(width)


def run_chain(fits, drive=None, tuned=False, average=True):
    # Mechanisms with no source give an infinite IIP3 of their own, through a division by zero.
    with np.errstate(divide="ignore"):
        return chain(fits, drive or lo(), network((F_RF,), tuned), held_network(), F_RF, average=average)


# CONVERSION GAIN

def test_conversion_gain_of_the_synthetic_mixer():
    assert_near(run_chain(mixer())["gain_db"], 20 * math.log10(hand_gain()))


@pytest.mark.parametrize("fits", [
    mixer(quad=switches(-G_ON)),
    mixer(quad=switches(2 * G_ON)),
], ids=["switch_sign", "switch_double"])
def test_conversion_gain_variants_miss_the_hand_value(fits):
    assert_apart(run_chain(fits)["gain_db"], 20 * math.log10(hand_gain()))


# IIP3
# Each IM3 source is real against its own fundamental and reaches the output as follows.
#   Gm, through:    (3/4) g3 |vgs|^2 / GM
#   Gm, into drain: (3/4) c |u|^2 u / (GM vgs), u the drain's swing at f_rf
#   IF amplifier:   (3/4) g3_if |x|^2 / GM_IF
# The Gm terms ride the tone's own path through the quad, so they stay in ratio to it. With
# r their sum per unit available amplitude, the IM3 meets the tone at A^2 = 1/|r|.

CUBIC = -0.25        # A/V^3 in vgs
DRAIN_CUBIC = 0.04   # A/V^3 drawn out of the drain
IF_CUBIC = -0.035    # A/V^3 in the IF pair's gate


def hand_iip3(cubic=CUBIC, drain_cubic=DRAIN_CUBIC, if_cubic=IF_CUBIC):
    drain = hand_drain_swing()
    gm_stage = 0.75 * (cubic * VGS**2 / GM + drain_cubic * abs(drain) ** 2 * drain / (GM * VGS))
    amplifier = 0.75 * if_cubic * hand_if_swing() ** 2 / GM_IF
    return available_dbm(math.sqrt(1 / abs(gm_stage + amplifier))), available_dbm(math.sqrt(1 / abs(gm_stage)))


def three_sources(cubic=CUBIC, drain_cubic=DRAIN_CUBIC, if_cubic=IF_CUBIC):
    device = main_device(cubic=cubic, drain_cubic=drain_cubic)
    return mixer(device, dict(device), ifamp(cubic=if_cubic))


@pytest.mark.parametrize("average", [False, True])
def test_iip3_of_the_synthetic_mixer(average):
    whole, gm_stage = hand_iip3()
    figures = run_chain(three_sources(), average=average)
    for product in ("lower", "upper"):
        assert_near(figures[f"iip3_{product}_dbm"], whole)
        assert_near(figures[f"iip3_{product}_drain_dbm"], gm_stage)
    assert_near(figures["iip3_dbm"], whole)
    assert_near(figures["gain_db"], 20 * math.log10(hand_gain()))


@pytest.mark.parametrize("fits", [
    three_sources(if_cubic=-IF_CUBIC),
    three_sources(cubic=2 * CUBIC),
], ids=["if_cubic_sign", "gm_cubic_double"])
def test_iip3_variants_miss_the_hand_value(fits):
    assert_apart(run_chain(fits)["iip3_dbm"], hand_iip3()[0])


# AUX PAIR
# An aux whose current out of the drain is a (v_ga - v_asrc)^3, with the gate on the drain,
# acts as a drain cubic of a. Set against the main device's drain cubic it cancels it.

def with_aux(aux_cubic):
    fits = three_sources()
    for side in ("p", "n"):
        fits[f"aux_{side}"] = {(3, 0, 0): aux_cubic, (2, 1, 0): -3 * aux_cubic,
                               (1, 2, 0): 3 * aux_cubic, (0, 3, 0): -aux_cubic}
    return fits


def test_aux_cancels_the_drain_cubic():
    whole, gm_stage = hand_iip3(drain_cubic=0.0)
    figures = run_chain(with_aux(-DRAIN_CUBIC))
    assert_near(figures["iip3_dbm"], whole)
    assert_near(figures["iip3_lower_drain_dbm"], gm_stage)


@pytest.mark.parametrize("aux_cubic", [DRAIN_CUBIC, -2 * DRAIN_CUBIC], ids=["aux_sign", "aux_double"])
def test_aux_variants_miss_the_cancelled_value(aux_cubic):
    assert_apart(run_chain(with_aux(aux_cubic))["iip3_dbm"], hand_iip3(drain_cubic=0.0)[0])


def test_aux_of_the_wrong_sign_doubles_the_drain_cubic():
    assert_near(run_chain(with_aux(DRAIN_CUBIC))["iip3_dbm"], hand_iip3(drain_cubic=2 * DRAIN_CUBIC)[0])


# IIP2
# M1 and M4 are on for WIDTH of 256 samples, so s has a mean s[0] = 2 WIDTH/256 - 1 and low
# frequencies at SP pass to XP. Only the P side has second-order terms: b vgs^2 through the
# main device and bd vd^2 into its drain. Both tones give vgs = -1 and vd = u, so the 20 MHz
# open-circuit voltage at SP is w = -R_DRAIN (b + bd u^2), half of it differential, and it
# reaches the output as R_OUT GM_IF R_LOAD G s[0] w / D(0). The IF pair's b_if gatep^2 draws
# b_if |x|^2 out of IFN, which adds R_OUT b_if |x|^2. IM2 meets the tone at A = gain/|IM2|.

WIDTH = 136
SQUARE = 0.01          # A/V^2 in vgs
DRAIN_SQUARE = 0.004   # A/V^2 drawn out of the drain
IF_SQUARE = -3e-4      # A/V^2 in the IF pair's gate


def hand_iip2(square=SQUARE, drain_square=DRAIN_SQUARE, if_square=IF_SQUARE):
    drain = hand_drain_swing(WIDTH)
    source = -R_DRAIN * (square * VGS**2 + drain_square * drain**2)
    gm_stage = R_OUT * GM_IF * R_LOAD * G_ON * wave(0, WIDTH) * source / loop(0, WIDTH)
    amplifier = R_OUT * if_square * hand_if_swing(WIDTH) ** 2
    return available_dbm(hand_gain(WIDTH) / abs(gm_stage + amplifier))


def second_order(square=SQUARE, drain_square=DRAIN_SQUARE, if_square=IF_SQUARE):
    return mixer(main_device(square=square, drain_square=drain_square), main_device(),
                 ifamp(square=if_square))


def run_iip2(fits):
    responses = network((iip2.F_TONE1, iip2.F_TONE2, F_RF, iip2.F_IM2))
    gain, parts, common = iip2.terms(fits, lo(WIDTH), responses)
    return gain, parts, common, iip2.iip2_dbm(gain, sum(parts.values()))


def test_iip2_of_the_synthetic_mixer():
    gain, parts, common, value = run_iip2(second_order())
    assert_near(value, hand_iip2())
    assert_near(20 * math.log10(gain), 20 * math.log10(hand_gain(WIDTH)))
    assert parts["switches"] == 0
    assert common < 1e-9 * gain


@pytest.mark.parametrize("fits", [
    second_order(if_square=-IF_SQUARE),
    second_order(drain_square=2 * DRAIN_SQUARE),
], ids=["if_square_sign", "drain_square_double"])
def test_iip2_variants_miss_the_hand_value(fits):
    assert_apart(run_iip2(fits)[3], hand_iip2())


# NOISE FIGURE
# A unit differential source at sideband n reaches the output through
# T(n) = (R_OUT GM_IF R_LOAD G |s[n + 1]| / D(-1))^2. The port's 50 ohm appears across SP and SN
# as N = 4kT 50 (R_DRAIN GM)^2 in n = 0 and -2, the Gm stage adds EXCESS N there and HARMONIC N
# at n = 2, -4, 4 and -6 (both sidebands of 3 f_lo and 5 f_lo), and BACK is the back end's own
# density at the output:
#   F = 1 + EXCESS + (HARMONIC N (T(2) + T(-4) + T(4) + T(-6)) + BACK) / (N (T(0) + T(-2)))

TEMP_C = 27.0
EXCESS = 0.5
HARMONIC = 2.0
BACK = 4e-16   # V^2/Hz at the output


def thermal():
    return 4 * 1.380649e-23 * (TEMP_C + 273.15) * 50 * (R_DRAIN * GM) ** 2


def densities():
    result = {abs(F_RF + n * F_LO): 0.0 for n in range(-HARMONICS, HARMONICS + 1)}
    for n in (0, -2):
        result[abs(F_RF + n * F_LO)] = (1 + EXCESS) * thermal()
    for n in (2, -4, 4, -6):
        result[abs(F_RF + n * F_LO)] = HARMONIC * thermal()
    return result


def hand_noise_parts():
    def transfer(n):
        return (R_OUT * GM_IF * R_LOAD * G_ON * abs(wave(n + 1)) / loop(-1)) ** 2

    source = thermal() * (transfer(0) + transfer(-2))
    harmonics = HARMONIC * thermal() * (transfer(2) + transfer(-4) + transfer(4) + transfer(-6))
    return source, harmonics


def hand_noise_figure():
    source, harmonics = hand_noise_parts()
    return 10 * math.log10(1 + EXCESS + (harmonics + BACK) / source)


def run_noise(quad=None, back=BACK):
    fits = quad or switches()
    return noise_figure(fits, lo(), network((F_RF,)), densities(), back, TEMP_C)


def test_noise_figure_with_an_absolute_back_end():
    nf, parts = run_noise()
    assert_near(nf, hand_noise_figure())
    assert parts["back_end"] == BACK


def test_noise_of_every_lo_harmonic_sideband():
    # Each sideband's share is small in the figure, so the parts are held tightly.
    source, harmonics = hand_noise_parts()
    _, parts = run_noise()
    assert parts["source"] == pytest.approx(source, rel=1e-9, abs=0)
    assert parts["harmonics"] == pytest.approx(harmonics, rel=1e-9, abs=0)


@pytest.mark.parametrize("quad, back", [
    (switches(-G_ON), BACK),
    (None, 2 * BACK),
], ids=["switch_sign", "back_end_double"])
def test_noise_figure_variants_miss_the_hand_value(quad, back):
    assert_apart(run_noise(quad, back)[0], hand_noise_figure())


# SWITCH THIRD ORDER
# With the tuned network SP is loaded at f_rf alone, so SP carries u only at n = 0 and XP
# carries x only at n = -1, from M [u, x] = [v, 0]. M1 (on with a) sees p = u - x e^{-jwt},
# M2 (on with 1 - a) sees p = u + x e^{-jwt}, and M3 and M4 the negatives. Each draws
# (3/4) gamma w(t) |p|^2 p, whose component n is (3/4) gamma sum_k P[k] w[n - k] for
# |p|^2 p = sum_k P[k] e^{jkwt}. Only SP at n = 0 and XP at n = -1 have an impedance, so M
# with those currents gives the IM3 at XP. The IF pair's cubic adds (3/4) g3_if |x|^2 / GM_IF
# against the tone.

SWITCH_CUBIC = -0.4   # A/V^3 while on
QUAD_IF_CUBIC = -0.1


def hand_switch_iip3(switch_cubic=SWITCH_CUBIC, if_cubic=QUAD_IF_CUBIC):
    system = np.array([[1 + R_DRAIN * G_ON, -R_DRAIN * G_ON * wave(1)],
                       [-R_LOAD * G_ON * wave(-1), 1 + R_LOAD * G_ON]])
    u, x = np.linalg.solve(system, [TONE, 0])

    def drawn(sign, on, n):
        powers = {1: sign * u**2 * np.conj(x), 0: abs(u) ** 2 * u + 2 * u * abs(x) ** 2,
                  -1: sign * x * (2 * abs(u) ** 2 + abs(x) ** 2), -2: x**2 * np.conj(u)}
        share = pulse if on else (lambda m: (m == 0) - pulse(m))
        return 0.75 * switch_cubic * sum(value * share(n - k) for k, value in powers.items())

    out_of_sp = drawn(-1, True, 0) + drawn(1, False, 0)
    out_of_xp = -drawn(-1, True, -1) + drawn(1, False, -1)
    _, im3 = np.linalg.solve(system, [-R_DRAIN * out_of_sp, -R_LOAD * out_of_xp])
    quad = np.conj(im3) / np.conj(x)
    amplifier = 0.75 * if_cubic * abs(x) ** 2 / GM_IF
    return available_dbm(math.sqrt(1 / abs(quad + amplifier))), available_dbm(math.sqrt(1 / abs(quad)))


def switch_cubic_mixer(switch_cubic=SWITCH_CUBIC, if_cubic=QUAD_IF_CUBIC):
    return mixer(amplifier=ifamp(cubic=if_cubic), quad=switches(cubic=switch_cubic))


def test_iip3_of_the_switches():
    whole, quad = hand_switch_iip3()
    figures = run_chain(switch_cubic_mixer(), tuned=True)
    assert_near(figures["iip3_lower_quad_dbm"], quad)
    assert_near(figures["iip3_lower_dbm"], whole)
    assert_near(figures["iip3_dbm"], whole)


@pytest.mark.parametrize("fits", [
    switch_cubic_mixer(if_cubic=-QUAD_IF_CUBIC),
    switch_cubic_mixer(switch_cubic=2 * SWITCH_CUBIC),
], ids=["if_cubic_sign", "switch_cubic_double"])
def test_iip3_of_the_switches_variants_miss_the_hand_value(fits):
    assert_apart(run_chain(fits, tuned=True)["iip3_dbm"], hand_switch_iip3()[0])

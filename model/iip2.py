import math

import numpy as np

from model import sims
from model.bench import show
from model.chain import (GM_NODES, Responses, build_quad, first_order, gm_currents,
                         if_transfer, output_of, output_per_volt)
from model.iip3 import dbm
from model.spectrum import Series, polynomial
from model.spice import Corner, command

F_TONE1 = 2.395e9   # IF at 25 MHz
F_TONE2 = 2.415e9   # IF at 5 MHz
F_IM2 = F_TONE2 - F_TONE1
IM2 = (-1, 1)       # w2 - w1 in the RF tones, w_if1 - w_if2 at IF


def plan():
    frames = sorted(set(sims.mixer_frequencies(F_TONE1) + sims.mixer_frequencies(F_TONE2)
                        + sims.mixer_frequencies(sims.F_RF) + sims.mixer_frequencies(F_IM2)))
    result = {"rf": sims.mixer_frequencies(F_TONE1) + sims.mixer_frequencies(F_TONE2)
              + sims.mixer_frequencies(sims.F_RF)}
    result.update({name: frames for name in ("sp", "sn", "xp", "xn")})
    result.update({name: [F_IM2] for name in ("mainp", "mainn", "drainp", "drainn", "auxp", "auxn", "ifp", "ifn")})
    return result


def at_if(solution, n):
    """Positive-frequency IF phasors at XP and XN from a solution's component n."""
    if n < 0:
        return np.array([solution[("xp", n)].conjugate(), solution[("xn", n)].conjugate()])
    return np.array([solution[("xp", n)], solution[("xn", n)]])


def terms(fits, drive, responses):
    """Output IM2 phasor at 20 MHz of each mechanism, and the gain at 20 MHz, for unit
    available amplitude of each tone."""
    quad = build_quad(fits, drive, responses, average=False)
    linear1, first1 = first_order(quad, responses, F_TONE1)
    linear2, first2 = first_order(quad, responses, F_TONE2)
    to_output = output_per_volt(responses, F_IM2)

    # GAIN AT 20 MHZ
    linear, _ = first_order(quad, responses, sims.F_RF)
    gain = abs(to_output @ at_if(linear, -1))

    # GM STAGE
    source = {}
    for node in ("sp", "sn"):
        value = 0
        for side in GM_NODES:
            voltages = {role: Series.tones(first1[side][role], first2[side][role]) for role in first1[side]}
            through, into_drain, aux = gm_currents(fits, side, voltages)
            value += responses(f"main{side}", F_IM2, node) * 2 * through.at(2, IM2)
            value += responses(f"drain{side}", F_IM2, node) * 2 * into_drain.at(2, IM2)
            value += responses(f"aux{side}", F_IM2, node) * 2 * aux.at(2, IM2)
        source[(node, 0)] = value
    gm = to_output @ at_if(quad.solve(F_IM2, source), 0)

    # SWITCHES
    switches = to_output @ at_if(quad.solve(F_IM2, {}, quad.square_currents(linear1, linear2)), 0)

    # IF AMPLIFIER
    nodes = ("gatep", "gaten", "ifp", "ifn")
    first = if_transfer(responses, nodes, sims.F_LO - F_TONE1) @ at_if(linear1, -1)
    second = if_transfer(responses, nodes, sims.F_LO - F_TONE2) @ at_if(linear2, -1)
    variables = tuple(Series.tones(first[index], second[index]) for index in range(4))
    drawn = np.array([2 * polynomial(fits[f"ifamp_{side}"], variables).at(2, (1, -1)) for side in ("p", "n")])
    ifamp = -output_of(responses, ("ifp", "ifn"), F_IM2) @ drawn

    # COMMON MODE TO DIFFERENTIAL AT 20 MHZ
    # differential output per volt of common mode, open-circuit at SP and SN
    common = to_output @ at_if(quad.solve(F_IM2, {("sp", 0): 1.0, ("sn", 0): 1.0}), 0)
    return gain, {"gm": gm, "switches": switches, "ifamp": ifamp}, abs(common)


def iip2_dbm(gain, im2):
    """IIP2 referred to the available power of one tone: the amplitude at which the IM2
    product equals the fundamental through the gain at 20 MHz."""
    if im2 == 0:
        return math.inf
    return dbm(gain / abs(im2))


def main():
    corner = Corner()
    rows = sims.lo_run(corner, "lo", coarse_until=sims.COARSE_UNTIL)
    drive = sims.lo_drive(corner, "lo", rows)
    op = sims.operating_point(corner, 1, "hl")
    fits = sims.dc_fits(corner, 1, "hl", op, corner.vdd, bypass=True)
    responses = Responses(sims.responses(corner, 1, 0, "hl_off", plan(), quad_off=True))
    gain, parts, cm_to_dm = terms(fits, drive, responses)

    show("iip2_dbm", iip2_dbm(gain, sum(parts.values())))
    for name, value in parts.items():
        show(f"iip2_{name}_dbm", iip2_dbm(gain, value))
    show("cm_to_dm_db", 20 * math.log10(cm_to_dm))
    show("cg_20mhz_db", 20 * math.log10(gain))

    # THE SAMPLE'S OWN OFFSET AND LO DUTY
    # The offset comes from the operating point with LO and RF idle, the duty from the LO run
    # that the quad's waveforms came from, each gate sliced at its own mean.
    offset = 1e3 * (op["ifp"] - op["ifn"])
    show("if_offset_mv", offset)
    show("if_offset_abs_mv", abs(offset))
    errors = []
    for name in sims.SWITCHES:
        duty = sims.duty_pct(rows[name])
        show(f"lo_duty_{name}_pct", duty)
        errors.append(abs(duty - 50))
    show("lo_duty_error_pct", max(errors))


if __name__ == "__main__":
    command(main, "iip2")

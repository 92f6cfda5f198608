import math

import numpy as np

from model.iip3 import dbm
from model.quad import Quad
from model.spectrum import Series, polynomial
from model.sims import F_IF, F_LO, F_RF as F_RF_DEFAULT, HARMONICS, SWITCHES


LOWER, UPPER = (2, -1), (-1, 2)   # 2 f1 - f2 and 2 f2 - f1


class Responses:
    """Phasors per ampere of each injection (per volt open-circuit for "rf")."""

    def __init__(self, table):
        self.table = table
        self.frequencies = sorted({frequency for _, frequency in table})

    def __call__(self, injection, frequency, node):
        nearest = min(self.frequencies, key=lambda known: abs(known - abs(frequency)))
        if abs(nearest - abs(frequency)) > 1e-6 * max(abs(frequency), 1.0):
            raise KeyError(f"no .ac point at {abs(frequency):.6g} Hz")
        value = self.table[(injection, nearest)][node]
        return value if frequency >= 0 else value.conjugate()

    def matrix(self, nodes, frequency):
        """2x2 impedance between a pair of nets, from injections into each."""
        return np.array([[self(column, frequency, row) for column in nodes] for row in nodes])


def switch_waveforms(fit, gate):
    """g1, g3 and g2 of a switch along its gate waveform, interpolated between fitted gate levels."""
    levels, coefficients = fit
    if gate.min() < levels[0] or gate.max() > levels[-1]:
        raise ValueError(f"gate swings {gate.min():.3f} to {gate.max():.3f} V, "
                         f"outside the fitted {levels[0]:.3f} to {levels[-1]:.3f} V")
    conductance = np.interp(gate, levels, coefficients[:, 1])
    cubic = np.interp(gate, levels, coefficients[:, 3])
    square = np.interp(gate, levels, coefficients[:, 2])
    return conductance, cubic, square


def build_quad(fits, drive, responses, average=False):
    switches = []
    waves = {name: switch_waveforms(fits[f"switch_{name}"], drive[name]) for name in SWITCHES}
    if average:
        # A matched quad: the two switches of each LO phase share their mean waveform.
        for first, second in (("m1", "m4"), ("m2", "m3")):
            mean = tuple((a + b) / 2 for a, b in zip(waves[first], waves[second]))
            waves[first] = waves[second] = mean
    for name, (rf_node, _, if_node) in SWITCHES.items():
        switches.append((rf_node, if_node, *waves[name]))

    def impedance(side, frequency):
        nodes = ("sp", "sn") if side == "rf" else ("xp", "xn")
        return responses.matrix(nodes, frequency)

    return Quad(switches, impedance, F_LO, HARMONICS)


# GM STAGE

GM_NODES = {"p": ("g1", "rfp", "dp", "ga1", "asrc"), "n": ("g2", "rfn", "dn", "ga2", "asrc")}
ROLES = ("gate", "source", "drain", "aux", "tail")


def split_main(coefficients):
    floating = {powers: value for powers, value in coefficients.items() if powers[0] + powers[1] > 0}
    drain = {powers: value for powers, value in coefficients.items() if powers[0] + powers[1] == 0}
    return floating, drain


def aux_terms(fit):
    """The aux fit's terms that move with its gate or common source. Its drain-only terms are
    the main device's and the load's, which the main fit already holds."""
    return {powers: value for powers, value in fit.items() if powers[0] + powers[1] > 0}


def gm_currents(fits, side, voltages):
    """Nonlinear currents of one side, as (main device drain to source, into the drain node,
    aux device drain to its common source), for Series node voltages {gate, source, drain,
    aux, tail}."""
    floating, drain_only = split_main(fits[f"main_{side}"])
    variables = (voltages["gate"], voltages["source"], voltages["drain"])
    through = polynomial(floating, variables)
    into_drain = polynomial(drain_only, variables) * -1.0
    aux = polynomial(aux_terms(fits[f"aux_{side}"]), (voltages["aux"], voltages["tail"], voltages["drain"]))
    return through, into_drain, aux


CM_INJECTIONS = ("cmmain", "cmdrain", "cmaux")   # in the order gm_currents returns them


def second_order_voltages(currents, responses_cm, side):
    """Node voltages at the tone spacing and near 2f from common-mode second-order currents."""
    result = {name: Series() for name in ROLES}
    keys = set().union(*(current.terms.get(2, {}) for current in currents))
    for key in keys:
        if key == (0, 0):
            continue   # the DC shift moves no third-order product
        frequency = key[0] * responses_cm.f1 + key[1] * responses_cm.f2
        for name, node in zip(ROLES, GM_NODES[side]):
            value = sum(responses_cm(injection, frequency, node) * current.at(2, key)
                        for injection, current in zip(CM_INJECTIONS, currents))
            result[name] = result[name] + Series({2: {key: value}})
    return result


class CommonMode(Responses):
    """Common-mode responses at the spacing and near 2f, from the held quad."""

    def __init__(self, table, f1, f2):
        super().__init__(table)
        self.f1, self.f2 = f1, f2

    def __call__(self, injection, frequency, node):
        # 2 f1, f1 + f2 and 2 f2 share the response taken at 2 f1.
        if abs(frequency) > 1e9:
            frequency = math.copysign(2 * self.f1, frequency)
        return super().__call__(injection, frequency, node)


def quad_second_order(fits, first, responses_cm):
    """Common-mode second-order phasors at the quad's nets from the Gm stage's second-order
    currents, for each IM3 product: {product: {net: (at the sum frequency, at the difference)}}."""
    currents = []
    for side in GM_NODES:
        voltages = {name: Series.tones(first[side][name], first[side][name]) for name in first[side]}
        currents.append(gm_currents(fits, side, voltages))
    common = [(p + n) * 0.5 for p, n in zip(*currents)]

    def phasor(key, net):
        frequency = key[0] * responses_cm.f1 + key[1] * responses_cm.f2
        return 2 * sum(responses_cm(injection, frequency, net) * current.at(2, key)
                       for injection, current in zip(CM_INJECTIONS, common))

    nets = ("sp", "sn", "xp", "xn")
    return {LOWER: {net: (phasor((2, 0), net), phasor((1, -1), net)) for net in nets},
            UPPER: {net: (phasor((0, 2), net), phasor((-1, 1), net)) for net in nets}}


def gm_third_order(fits, first, responses_cm):
    """IM3 phasors of the nonlinear currents of both sides, {side: (main through, into drain,
    aux through)}, for first-order node phasors first[side][name] of one tone (both tones alike)."""
    result = {}
    for side in GM_NODES:
        voltages = {name: Series.tones(first[side][name], first[side][name]) for name in first[side]}
        second = second_order_voltages(gm_currents(fits, side, voltages), responses_cm, side)
        total = {name: voltages[name] + second[name] for name in voltages}
        currents = gm_currents(fits, side, total)
        result[side] = {key: tuple(2 * current.at(3, key) for current in currents) for key in (LOWER, UPPER)}
    return result


def gm_injected(responses, gm_im3, side, key, frequency, node):
    """The voltage at node from one side's Gm-stage IM3 currents."""
    through, into_drain, aux = gm_im3[side][key]
    return (responses(f"main{side}", frequency, node) * through
            + responses(f"drain{side}", frequency, node) * into_drain
            + responses(f"aux{side}", frequency, node) * aux)


# IF AMPLIFIER

def if_transfer(responses, node_pair_out, frequency=F_IF):
    """Voltages at a pair of nets per volt at XP and XN."""
    impedance = responses.matrix(("xp", "xn"), frequency)
    inverse = np.linalg.inv(impedance)
    rows = np.array([[responses(injection, frequency, node) for injection in ("xp", "xn")]
                     for node in node_pair_out])
    return rows @ inverse


def output_of(responses, nodes, frequency=F_IF):
    """Differential output per ampere into each of nodes."""
    return np.array([responses(injection, frequency, "outp") - responses(injection, frequency, "outn")
                     for injection in nodes])


def output_per_volt(responses, frequency=F_IF):
    """Differential output per volt at XP and XN."""
    return output_of(responses, ("xp", "xn"), frequency) @ np.linalg.inv(responses.matrix(("xp", "xn"), frequency))


def first_order(quad, responses, f_rf):
    """Quad solution and Gm-stage node phasors for one tone of unit available amplitude."""
    sides = ("sp", "sn")
    source = {(node, 0): 2 * responses("rf", f_rf, node) for node in sides}
    linear = quad.solve(f_rf, source)
    drawn = quad.currents_out(linear)
    first = {}
    for side, names in GM_NODES.items():
        first[side] = {}
        for role, node in zip(ROLES, names):
            value = 2 * responses("rf", f_rf, node)
            value -= sum(responses(injection, f_rf, node) * drawn[(injection, 0)] for injection in sides)
            first[side][role] = value
    return linear, first


def ifamp_third_order(fits, gates, outputs):
    """IM3 phasors of the currents drawn out of IFP and IFN for gate phasors (gatep, gaten)
    and output phasors (ifp, ifn)."""
    voltages = tuple(Series.tones(value, value) for value in (*gates, *outputs))
    drawn_p = polynomial(fits["ifamp_p"], voltages)
    drawn_n = polynomial(fits["ifamp_n"], voltages)
    return {key: (2 * drawn_p.at(3, key), 2 * drawn_n.at(3, key)) for key in (LOWER, UPPER)}


# WHOLE CHAIN

def chain(fits, drive, responses, responses_cm, f_rf, average=False):
    """Gain and IIP3 of the mixer for unit available amplitude of each tone at f_rf."""
    quad = build_quad(fits, drive, responses, average)
    sides = ("sp", "sn")
    gm_names = GM_NODES

    # FIRST ORDER
    # Unit available amplitude is 2 V open-circuit at the port.
    linear, first = first_order(quad, responses, f_rf)

    # IF OUTPUT OF ONE TONE
    to_gates = if_transfer(responses, ("gatep", "gaten"))
    to_drains = if_transfer(responses, ("ifp", "ifn"))
    to_output = output_per_volt(responses)
    intermediate = np.array([linear[("xp", -1)].conjugate(), linear[("xn", -1)].conjugate()])
    gates = to_gates @ intermediate
    drains = to_drains @ intermediate
    output = to_output @ intermediate

    # THIRD ORDER
    gm_im3 = gm_third_order(fits, first, responses_cm)
    quad_im3 = quad.cubic_currents(linear)
    quad_second = quad_second_order(fits, first, responses_cm)
    if_im3 = ifamp_third_order(fits, gates, drains)
    out_per_drawn = output_of(responses, ("ifp", "ifn"))

    results = {}
    for key, label in ((LOWER, "lower"), (UPPER, "upper")):
        source_im3 = {(node, 0): sum(gm_injected(responses, gm_im3, side, key, f_rf, node) for side in gm_names)
                      for node in sides}
        mixed_im3 = quad.mixed_currents(linear, quad_second[key])
        gm_part = quad.solve(f_rf, source_im3)
        quad_part = quad.solve(f_rf, {}, quad_im3)
        mixed_part = quad.solve(f_rf, {}, mixed_im3)
        parts = {}
        for name, solution in (("gm", gm_part), ("quad", quad_part), ("mixed", mixed_part)):
            at_if = np.array([solution[("xp", -1)].conjugate(), solution[("xn", -1)].conjugate()])
            parts[name] = to_output @ at_if

        # IM3 at the drains, for the stage breakdown: the Gm stage's own currents with the quad's
        # loading, and what the quad's cubic and mixed currents leave there
        drawn_gm = quad.currents_out(gm_part)
        drawn_back = {(node, 0): 0 for node in sides}
        for solution, extra in ((quad_part, quad_im3), (mixed_part, mixed_im3)):
            flow = quad.currents_out(solution)
            for node in sides:
                drawn_back[(node, 0)] += flow[(node, 0)] + extra[(node, 0)]
        drain_gm = drain_back = 0
        for side, sign in (("p", 1), ("n", -1)):
            node = "dp" if side == "p" else "dn"
            open_circuit = sum(gm_injected(responses, gm_im3, other, key, f_rf, node) for other in gm_names)
            drain_gm += sign * (open_circuit - sum(responses(injection, f_rf, node) * drawn_gm[(injection, 0)]
                                                   for injection in sides))
            drain_back -= sign * sum(responses(injection, f_rf, node) * drawn_back[(injection, 0)]
                                     for injection in sides)
        drawn_p, drawn_n = if_im3[key]
        parts["ifamp"] = -out_per_drawn @ np.array([drawn_p, drawn_n])
        total = sum(parts.values())
        results[label] = {"total": total, "drain": drain_gm + drain_back,
                          "drain_gm": drain_gm, "drain_back": drain_back, **parts}

    gain = abs(output)
    figures = {
        "gain": gain,
        "gain_db": 20 * math.log10(gain),
        "c1": (first["p"]["drain"] - first["n"]["drain"]) / (first["p"]["source"] - first["n"]["source"]),
        "hold_over_drain_db": 20 * math.log10(abs(intermediate[0] - intermediate[1])
                                              / abs(first["p"]["drain"] - first["n"]["drain"])),
        "gates": gates,
        "output": output,
        "drain_fundamental": first["p"]["drain"] - first["n"]["drain"],
        "im3": results,
    }
    drain_gain = abs(first["p"]["drain"] - first["n"]["drain"])
    for label, parts in results.items():
        figures[f"iip3_{label}_dbm"] = dbm(math.sqrt(gain / abs(parts["total"])))
        figures[f"iip3_{label}_drain_dbm"] = dbm(math.sqrt(drain_gain / abs(parts["drain"])))
        for name in ("gm", "quad", "mixed", "ifamp"):
            figures[f"iip3_{label}_{name}_dbm"] = dbm(math.sqrt(gain / abs(parts[name])))
    figures["iip3_dbm"] = worse((figures["iip3_lower_dbm"], figures["iip3_upper_dbm"]))
    return figures


def worse(values):
    """The lower of the two IM3 products' IIP3."""
    if not values:
        raise ValueError("no IIP3 to choose from")
    return min(values)


# NOISE ESTIMATE

BOLTZMANN = 1.380649e-23
SIDEBANDS = (0, -2, 2, -4, 4, -6)   # f_rf, its image, and both sidebands of 3 f_lo and 5 f_lo


def noise_figure(fits, drive, responses, rf_density, back_density, temp_c, f_rf=F_RF_DEFAULT):
    """DSB noise figure estimate. The Thevenin noise at SP/SN (quad off) at each sideband is
    converted to the IF output by the quad's conversion matrix and added to the output noise
    of the back end with the quad held. The source is the port's 50 ohm in both sidebands of
    f_lo. ngspice has no periodic noise analysis, so this is an estimate."""
    quad = build_quad(fits, drive, responses, average=True)
    to_output = output_per_volt(responses)
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) * 50

    parts = {"source": 0.0, "front_end": 0.0, "harmonics": 0.0, "back_end": back_density}
    for n in SIDEBANDS:
        frequency = f_rf + n * F_LO
        solution = quad.solve(f_rf, {("sp", n): 0.5, ("sn", n): -0.5})
        at_if = np.array([solution[("xp", -1)].conjugate(), solution[("xn", -1)].conjugate()])
        transfer = abs(to_output @ at_if) ** 2
        density = rf_density[abs(frequency)]
        across = responses("rf", frequency, "sp") - responses("rf", frequency, "sn")
        source = thermal * abs(across) ** 2
        if n in (0, -2):
            parts["source"] += source * transfer
            parts["front_end"] += (density - source) * transfer
        else:
            parts["harmonics"] += density * transfer
    return 10 * math.log10(sum(parts.values()) / parts["source"]), parts

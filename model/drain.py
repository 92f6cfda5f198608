from dataclasses import dataclass


@dataclass
class DrainSolution:
    a1: float
    a2: float
    a3: float
    a3_main: float   # -k3 / G
    a3_aux: float    # -h3 a1^3 / G
    a3_cross: float  # 2 h2 a1 a2 / G


def solve_drain(main, aux, load_ohm):
    """Drain swing v_d = a1 v + a2 v^2 + a3 v^3 for a source swing v.

    main = (k1, k2, k3): main drain current, drawn out of the drain node, against v.
    aux = (h1, h2, h3): aux current sourced into the drain node against its source-gate
    swing u. The aux gate follows the drain through its coupling cap and its source is
    on VDD, so u = -v_d. The load then carries -v_d / R_L more into the node, and KCL is
    v_d / R_L = i_aux(-v_d) - i_main(v). With G = 1/R_L + h1, order by order:
        G a1 = -k1
        G a2 = h2 a1^2 - k2
        G a3 = 2 h2 a1 a2 - h3 a1^3 - k3
    """
    k1, k2, k3 = main
    h1, h2, h3 = aux
    conductance = 1 / load_ohm + h1

    a1 = -k1 / conductance
    a2 = (h2 * a1**2 - k2) / conductance
    a3_main = -k3 / conductance
    a3_aux = -h3 * a1**3 / conductance
    a3_cross = 2 * h2 * a1 * a2 / conductance
    return DrainSolution(a1, a2, a3_main + a3_aux + a3_cross, a3_main, a3_aux, a3_cross)

import os
import sys

import numpy as np

from model import dbm, iip3_amplitude, read_wrdata, solve_drain, taylor_fit, zero_crossings

AUX_BIAS_STEPS = 15   # aux_bias_0.txt to aux_bias_14.txt, as the deck writes them
CHECK_SPAN = 0.01     # half span of the fit that checks the full one


def show(name, value):
    print(f"{name} = {value:.6g}")


def input_dbm(a1, a3):
    # Matched input: the balun maps 50 ohm to 100 ohm differential, and RFP/RFN swing in
    # antiphase, so the differential amplitude is twice the source swing.
    return dbm(2 * iip3_amplitude(a1, a3), 100)


def span_change(swing, current, full):
    inner = np.abs(swing) <= CHECK_SPAN + 1e-9
    return taylor_fit(swing[inner], current[inner])[3] / full[3] - 1


def nulls(current, offset, a3):
    """Aux current and gate offset at every zero of a3 over the bias sweep."""
    found = []
    order = np.argsort(current)
    for null in zero_crossings(current, a3):
        found.append((null, np.interp(null, current[order], offset[order])))
    return found


def show_nulls(prefix, found, master_ua):
    show(f"{prefix}_found", len(found))
    for number, (current, offset) in enumerate(found, start=1):
        show(f"{prefix}{number}_ua", current * 1e6)
        show(f"{prefix}{number}_ratio", current * 1e6 / master_ua)
        show(f"{prefix}{number}_offset_mv", offset * 1e3)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("dc_fit: give the run folder or set SIGNOFF_DIR")

    # OPERATING POINT
    # The first column of op.txt is the op plot's scale and carries nothing.
    op = read_wrdata(os.path.join(folder, "op.txt"), 6)
    if len(op) != 1:
        raise ValueError(f"{folder}/op.txt: {len(op)} rows, expected one")
    load_ohm, master_ua, main_ua, aux_ua, drain_v = op[0, 1:]

    # HELD-DRAIN FITS
    # The fixture sweeps the aux gate, so its source-gate swing is the sweep negated.
    data = read_wrdata(os.path.join(folder, "main.txt"), 2)
    main_swing, main_current = data[:, 0], data[:, 1]
    main = taylor_fit(main_swing, main_current)
    data = read_wrdata(os.path.join(folder, "aux.txt"), 2)
    aux_swing, aux_current = -data[:, 0], data[:, 1]
    aux = taylor_fit(aux_swing, aux_current)
    k1, k2, k3 = main[1:4]
    h1, h2, h3 = aux[1:4]

    # DRAIN NODE
    with_aux = solve_drain((k1, k2, k3), (h1, h2, h3), load_ohm)
    without_aux = solve_drain((k1, k2, k3), (0.0, 0.0, 0.0), load_ohm)
    c1 = with_aux.a1
    residual = -k3 - c1**3 * h3   # 8 g3 - c1^3 g3c
    conductance = 1 / load_ohm + h1

    # CLOSED DRAIN FIXTURES
    data = read_wrdata(os.path.join(folder, "closed.txt"), 3)
    closed = taylor_fit(data[:, 0], data[:, 1])
    closed_noaux = taylor_fit(data[:, 0], data[:, 2])

    # AUX BIAS SWEEP
    rows = []
    for step in range(AUX_BIAS_STEPS):
        data = read_wrdata(os.path.join(folder, f"aux_bias_{step}.txt"), 5)
        offset = data[0, 2]
        if np.any(data[:, 2] != offset):
            raise ValueError(f"{folder}/aux_bias_{step}.txt: gate offset changes within the sweep")
        held = taylor_fit(-data[:, 0], data[:, 1])
        drain = solve_drain((k1, k2, k3), held[1:4], load_ohm)
        loop = taylor_fit(data[:, 0], data[:, 3])
        loop_current = taylor_fit(data[:, 0], data[:, 4])[0]
        rows.append((offset, held[0], held[1], held[2], held[3], drain.a1, drain.a3,
                     loop_current, loop[1], loop[3]))
    sweep = np.array(rows)
    np.savetxt(os.path.join(folder, "aux_sweep.txt"), sweep,
               header="offset_v aux_a h1 h2 h3 c1 a3 closed_aux_a closed_c1 closed_a3")
    held_nulls = nulls(sweep[:, 1], sweep[:, 0], sweep[:, 6])
    closed_nulls = nulls(sweep[:, 7], sweep[:, 0], sweep[:, 9])

    # FIGURES
    show("aux_ratio", aux_ua / master_ua)
    show("load_ohm", load_ohm)
    show("main_g1_ms", k1 * 1e3)
    show("main_g2_ma_v2", k2 * 1e3)
    show("main_g3_ma_v3", k3 * 1e3)
    show("aux_h1_ms", h1 * 1e3)
    show("aux_h2_ma_v2", h2 * 1e3)
    show("aux_h3_ma_v3", h3 * 1e3)
    show("main_g3_span_change", span_change(main_swing, main_current, main))
    show("aux_h3_span_change", span_change(aux_swing, aux_current, aux))
    show("c1", c1)
    show("c1_noaux", without_aux.a1)
    show("a2_per_v", with_aux.a2)
    show("cubic_residual_ma_v3", residual * 1e3)
    show("cubic_residual_fraction", residual / -k3)
    show("drain_residual_ma_v3", conductance * with_aux.a3 * 1e3)
    show("a3_per_v2", with_aux.a3)
    show("a3_main_per_v2", with_aux.a3_main)
    show("a3_aux_per_v2", with_aux.a3_aux)
    show("a3_cross_per_v2", with_aux.a3_cross)
    show("a3_noaux_per_v2", without_aux.a3)
    show("gm_iip3_mv", iip3_amplitude(with_aux.a1, with_aux.a3) * 1e3)
    show("gm_iip3_dbm", input_dbm(with_aux.a1, with_aux.a3))
    show("gm_iip3_noaux_mv", iip3_amplitude(without_aux.a1, without_aux.a3) * 1e3)
    show("gm_iip3_noaux_dbm", input_dbm(without_aux.a1, without_aux.a3))
    show("lin_gain_db", input_dbm(with_aux.a1, with_aux.a3) - input_dbm(without_aux.a1, without_aux.a3))
    show("closed_vd_error_mv", (closed[0] - drain_v) * 1e3)
    show("closed_c1", closed[1])
    show("closed_c1_noaux", closed_noaux[1])
    show("closed_a3_per_v2", closed[3])
    show("closed_a3_noaux_per_v2", closed_noaux[3])
    show("closed_iip3_dbm", input_dbm(closed[1], closed[3]))
    show("closed_iip3_noaux_dbm", input_dbm(closed_noaux[1], closed_noaux[3]))
    show("closed_lin_gain_db", input_dbm(closed[1], closed[3]) - input_dbm(closed_noaux[1], closed_noaux[3]))
    show("aux_sweep_min_ua", sweep[:, 1].min() * 1e6)
    show("aux_sweep_max_ua", sweep[:, 1].max() * 1e6)
    show_nulls("aux_null", held_nulls, master_ua)
    show_nulls("closed_null", closed_nulls, master_ua)


if __name__ == "__main__":
    main()

import os
import re

import numpy as np

from model import sims
from model.bench import bench_deck, bench_lines, measure, printed_figures, scaled_aux, show
from model.chain import chain
from model.phasors import PRODUCTS, iip3_dbm, referred
from model.spice import ROOT, Corner, SimulationError, command, deck, mixer_fixture, run, start, table

FACTORS = (0.5, 0.75, 1.0, 1.25, 1.5)   # aux tail current over the bias's own
LEVELS_DBM = (-25, -20)   # a tone, the lower one nearer small-signal for the aux
MODEL_FACTORS = np.linspace(0.0, 2.0, 41)
PHASORS = ("out_low_re", "out_low_im", "out_high_re", "out_high_im")


def width(cell, device):
    with open(os.path.join(ROOT, "cells", f"{cell}.spice")) as handle:
        found = re.search(rf"^{device}\s.*?\bw=([\d.]+)", handle.read(), re.M | re.I)
    if not found:
        raise SimulationError(f"cells/{cell}.spice: no width for {device}")
    return float(found.group(1))


def tail_current(corner):
    """The aux tail's current in HL, from its mirror diode in the bias cell and the width ratio."""
    probe = "@m.xdut.xbias.xmnat.msky130_fd_pr__nfet_01v8[id]"
    control = f"op\nlet diode = {probe}\nwrdata tail_op.txt diode\n"
    run(corner, "tail_op", deck(corner, "Aux tail current", mixer_fixture(1, 0), control))
    diode = float(table(corner, "tail_op.txt")["diode"][0])
    return diode * width("gm", "XMT") / width("bias", "XMNAT")


def sweep_deck(corner, extra, level):
    """The two-tone deck in HL with a current beside the aux tail."""
    lines = bench_lines("two_tone")
    at = next(index for index, line in enumerate(lines) if line.upper().startswith("XDUT "))
    lines.insert(at, f"IAUXSWEEP xdut.xgm.asrc 0 dc {extra:.6g}")
    return bench_deck(lines, corner.header, corner.netlist, corner.vdd, lin=1, ptone=level)


def null(factors, rho):
    """Factor at which rho = rho0 + k a, fitted over the points, is smallest."""
    basis = np.column_stack([np.ones(len(factors)), factors])
    (rho0, slope), *_ = np.linalg.lstsq(basis, np.asarray(rho), rcond=None)
    return -(rho0 * slope.conjugate()).real / abs(slope) ** 2


def main():
    corner = Corner()
    tail = tail_current(corner)
    runs = {(level, factor): start(corner, f"aux_{-level}_{index}", sweep_deck(corner, (factor - 1) * tail, level))
            for level in LEVELS_DBM for index, factor in enumerate(FACTORS)}
    try:
        drive = sims.lo_drive(corner, "lo")
        _, fits, responses, common = measure(corner, "hl", 1)
        model = {factor: chain(scaled_aux(fits, factor), drive, responses, common, sims.F_RF, average=True)
                 for factor in MODEL_FACTORS}
        measured = {key: printed_figures(process.finish(), ("iip3_dbm",) + PHASORS) for key, process in runs.items()}
    finally:
        for process in runs.values():
            process.stop()

    show("aux_tail_ua", tail * 1e6)
    model_rho = {label: [referred(model[factor], label, "total") for factor in MODEL_FACTORS] for label in PRODUCTS}
    modelled = np.mean([null(MODEL_FACTORS, model_rho[label]) for label in PRODUCTS])
    for index, factor in enumerate(FACTORS):
        show(f"factor_{index}", factor)
        show(f"model_iip3_{index}_dbm", chain_iip3(model_rho, int(np.argmin(abs(MODEL_FACTORS - factor)))))
    show("model_null", modelled)
    for level in LEVELS_DBM:
        tag = f"{-level}dbm"
        rho = {label: [complex(measured[(level, factor)][f"out_{name}_re"], measured[(level, factor)][f"out_{name}_im"])
                       for factor in FACTORS]
               for label, name in (("lower", "low"), ("upper", "high"))}
        for index, factor in enumerate(FACTORS):
            show(f"tran_iip3_{tag}_{index}_dbm", measured[(level, factor)]["iip3_dbm"])
        transistor = np.mean([null(FACTORS, rho[label]) for label in PRODUCTS])
        show(f"tran_null_{tag}", transistor)
        show(f"model_null_error_{tag}_pct", 100 * (modelled / transistor - 1))


def chain_iip3(rho, index):
    return min(iip3_dbm(rho[label][index]) for label in PRODUCTS)


if __name__ == "__main__":
    command(main, "aux_sweep")

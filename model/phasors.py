import cmath
import math

import numpy as np

from model import sims
from model.bench import MODES, measure, scaled_aux, show
from model.chain import LOWER, UPPER, chain
from model.spice import Corner, command

PRODUCTS = {"lower": LOWER, "upper": UPPER}
AUX_STEPS = np.linspace(-3.0, 6.0, 901)   # aux IM3 scale, 1 is the circuit's own aux


def referred(figures, label, part, at="output"):
    """A part's IM3 over the tone it sits beside, per available volt squared of each tone. Its
    magnitude is one over the IIP3 amplitude squared and its angle that of the stage's c3 over
    c1, 180 degrees compressive. The output is at IF below the LO, so it is conjugated back."""
    if at == "output":
        return (figures["im3"][label][part] / figures["output"]).conjugate()
    return figures["im3"][label][part] / figures["drain_fundamental"]


def iip3_dbm(rho):
    """IIP3 of one referred IM3 phasor, available power in 50 ohm."""
    return 10 * math.log10(1 / abs(rho) / (2 * 50) / 1e-3)


def angle_deg(rho):
    return math.degrees(cmath.phase(rho))


def show_phasor(name, rho):
    show(f"{name}_dbm", iip3_dbm(rho))
    show(f"{name}_deg", angle_deg(rho))


def shares(hl, stage_only, hg, label, at):
    """Stage, aux, back end and totals of one product, referred."""
    back_parts = ("quad", "mixed", "ifamp") if at == "output" else ("drain_back",)
    stage_part = "gm" if at == "output" else "drain_gm"
    stage = referred(stage_only, label, stage_part, at)
    aux = referred(hl, label, stage_part, at) - stage
    back = sum(referred(hl, label, part, at) for part in back_parts)
    return {
        "stage": stage,
        "aux": aux,
        "back": back,
        "stage_hg": referred(hg, label, stage_part, at),
        "back_hg": sum(referred(hg, label, part, at) for part in back_parts),
        "hl": referred(hl, label, "total" if at == "output" else "drain", at),
        "hg": referred(hg, label, "total" if at == "output" else "drain", at),
    }


def best_aux(table):
    """Improvement over HG when the aux's IM3 is scaled along its own angle, one scale for
    both products, and when it cancels the stage exactly (a perfect aux)."""
    hg = min(iip3_dbm(table[label]["hg"]) for label in PRODUCTS)
    perfect = min(iip3_dbm(table[label]["back"]) for label in PRODUCTS)
    scan = [min(iip3_dbm(table[label]["stage"] + table[label]["back"] + step * table[label]["aux"])
                for label in PRODUCTS) for step in AUX_STEPS]
    best = int(np.argmax(scan))
    return {"perfect_gain_db": perfect - hg, "own_angle_gain_db": scan[best] - hg,
            "own_angle_scale": AUX_STEPS[best]}


def main():
    corner = Corner()
    drive = sims.lo_drive(corner, "lo")

    measured = {tag: measure(corner, tag, lin) for tag, lin in MODES.items()}
    _, hl_fits, hl_responses, hl_common = measured["hl"]
    _, hg_fits, hg_responses, hg_common = measured["hg"]
    hl = chain(hl_fits, drive, hl_responses, hl_common, sims.F_RF, average=True)
    stage_only = chain(scaled_aux(hl_fits, 0), drive, hl_responses, hl_common, sims.F_RF, average=True)
    hg = chain(hg_fits, drive, hg_responses, hg_common, sims.F_RF, average=True)

    show("iip3_hl_dbm", hl["iip3_dbm"])
    show("iip3_hg_dbm", hg["iip3_dbm"])
    show("iip3_gain_db", hl["iip3_dbm"] - hg["iip3_dbm"])
    show("cg_hl_db", hl["gain_db"])
    show("cg_hg_db", hg["gain_db"])
    show("c1_hl", abs(hl["c1"]))
    show("c1_phase_hl_deg", math.degrees(cmath.phase(hl["c1"])))
    for at in ("output", "drain"):
        table = {label: shares(hl, stage_only, hg, label, at) for label in PRODUCTS}
        for label, parts in table.items():
            for name, rho in parts.items():
                show_phasor(f"{at}_{label}_{name}", rho)
            show(f"{at}_{label}_aux_to_stage_deg",
                 angle_deg(-parts["aux"] / parts["stage"]) if abs(parts["aux"]) > 0 else 0.0)
        if at == "output":
            for name, value in best_aux(table).items():
                show(name, value)


if __name__ == "__main__":
    command(main, "phasors")

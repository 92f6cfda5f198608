import math
import os
import re

from model import sims
from model.chain import CommonMode, Responses, chain, noise_figure, worse
from model.spice import ROOT, Corner, SimulationError, command, start

MODES = {"hl": 1, "hg": 0}
# The transistors' HL - HG improvement is judged at tt alone (iip3_tran_gain), so the HG
# two-tone runs there only; `make two-tone` records both modes at every corner.
HG_TRANSISTOR_CORNERS = ("tt",)
AUX_SHIFT = 0.1


def show(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def quad_off_plan(f_rf=sims.F_RF):
    injections = ("mainp", "mainn", "drainp", "drainn", "auxp", "auxn")
    plan = {"rf": sims.mixer_frequencies(f_rf)}
    plan.update({name: sims.mixer_frequencies(f_rf) for name in ("sp", "sn", "xp", "xn")})
    plan.update({name: [f_rf] for name in injections})
    plan.update({"ifp": [sims.F_IF], "ifn": [sims.F_IF]})
    return plan


def held_plan(f_rf=sims.F_RF, spacing=sims.F_SPACING):
    return {name: [spacing, 2 * f_rf] for name in ("cmmain", "cmdrain", "cmaux")}


def measure(corner, tag, lin):
    """Everything the model reads at one corner and mode."""
    op = sims.operating_point(corner, lin, tag)
    fits = sims.dc_fits(corner, lin, tag, op, corner.vdd)
    responses = Responses(sims.responses(corner, lin, 0, f"{tag}_off", quad_off_plan(), quad_off=True))
    common = CommonMode(sims.responses(corner, lin, 1, f"{tag}_held", held_plan(), quad_off=False),
                        sims.F_RF, sims.F_RF + sims.F_SPACING)
    return op, fits, responses, common


def scaled_aux(fits, factor):
    result = dict(fits)
    for side in ("p", "n"):
        result[f"aux_{side}"] = {powers: value * factor for powers, value in fits[f"aux_{side}"].items()}
    return result


# TRANSISTOR BENCHES

TWO_TONE = ("iip3_dbm", "iip3_drain_dbm", "iip3_hold_dbm", "tone_gain_db", "c1_mag", "c1_phase_deg", "pin1_dbm")


def bench_deck(lines, header, netlist, vdd, **params):
    """A bench deck on signoff's header and netlist for one corner, with its parameters set."""
    text = []
    found = False
    for number, line in enumerate(lines):
        if number == 0:
            text += [line, f".include {header}", f".include {netlist}"]
        elif re.match(r"\.include\s+\.\./cells/mixer\.spice", line, re.I):
            text.append(f".include {os.path.join(ROOT, 'cells', 'mixer.spice')}")
        elif re.match(r"\.include\s+\.\./cells/", line, re.I):
            continue
        elif re.match(r"\.include\s+balun\.inc", line, re.I):
            text.append(f".include {os.path.join(ROOT, 'benches', 'balun.inc')}")
        elif not found and re.match(r"\.param\s.*\bvdd\s*=", line, re.I):
            # signoff sets the corner's supply after a deck's own lines; here that is ours to do
            missing = [name for name in params if not re.search(rf"\b{name}\s*=", line)]
            if missing:
                raise SimulationError(f"{lines[0]}: its .param line sets no {', '.join(missing)}")
            text += [line, " ".join([f".param vdd={vdd}"] + [f"{name}={value}" for name, value in params.items()])]
            found = True
        else:
            text.append(line)
    if not found:
        raise SimulationError(f"{lines[0]}: no .param line sets vdd")
    return "\n".join(text) + "\n"


def printed_figures(log, names):
    """Figures that a deck printed as 'name = value'; every name asked for must be there."""
    figures = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if match and match.group(1) in names:
                try:
                    value = float(match.group(2))
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise SimulationError(f"{log}: {match.group(1)} reads '{match.group(2)}'")
                figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{log}: {', '.join(missing)} not printed")
    return figures


def bench_lines(name):
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        return handle.read().splitlines()


def start_transistors(corner):
    """The transistor runs that the model is held against, each its own ngspice run beside the
    model's: the two-tone in HL (and in HG at HG_TRANSISTOR_CORNERS), and the conversion gain
    at its bench's level."""
    runs = {}
    for tag, lin in MODES.items():
        if tag == "hg" and corner.name not in HG_TRANSISTOR_CORNERS:
            continue
        text = bench_deck(bench_lines("two_tone"), corner.header, corner.netlist, corner.vdd, lin=lin)
        runs[tag] = start(corner, f"two_tone_{tag}", text)
    text = bench_deck(bench_lines("conv_gain"), corner.header, corner.netlist, corner.vdd)
    runs["cg"] = start(corner, "conv_gain", text)
    return runs


def main():
    corner = Corner()
    transistor = start_transistors(corner)
    try:
        model(corner, transistor)
    finally:
        for process in transistor.values():
            process.stop()


def model(corner, transistor):
    drive = sims.lo_drive(corner, "lo")

    results = {}
    for tag, lin in MODES.items():
        op, fits, responses, common = measure(corner, tag, lin)
        results[tag] = chain(fits, drive, responses, common, sims.F_RF, average=True)
        if tag == "hl":
            hl_fits, hl_responses, hl_common = fits, responses, common

    shifts = {}
    for label, factor in (("high", 1 + AUX_SHIFT), ("low", 1 - AUX_SHIFT)):
        shifted = chain(scaled_aux(hl_fits, factor), drive, hl_responses, hl_common, sims.F_RF, average=True)
        shifts[label] = shifted["iip3_dbm"] - results["hl"]["iip3_dbm"]

    # NOISE ESTIMATE
    rf_density = sims.noise_densities(corner, 1, "rf", ("xdut.xquad.sp", "xdut.xquad.sn"),
                                      sims.mixer_frequencies(), hold=0, quad_off=True)
    back_density = sims.noise_densities(corner, 1, "if", ("ifp_ac", "ifn_ac"), [sims.F_IF],
                                        hold=1, quad_off=False)[sims.F_IF]
    nf, noise_parts = noise_figure(hl_fits, drive, hl_responses, rf_density, back_density, corner.temp)

    # MODEL FIGURES
    for tag in MODES:
        figures = results[tag]
        show(f"iip3_{tag}_dbm", figures["iip3_dbm"])
        show(f"cg_{tag}_db", figures["gain_db"])
        for part in ("drain", "gm", "quad", "mixed", "ifamp"):
            show(f"iip3_{tag}_{part}_dbm", worse((figures[f"iip3_lower_{part}_dbm"], figures[f"iip3_upper_{part}_dbm"])))
        show(f"c1_{tag}", abs(figures["c1"]))
        show(f"c1_phase_{tag}_deg", math.degrees(math.atan2(figures["c1"].imag, figures["c1"].real)))
        show(f"hold_over_drain_{tag}_db", figures["hold_over_drain_db"])
    show("iip3_gain_db", results["hl"]["iip3_dbm"] - results["hg"]["iip3_dbm"])
    show("iip3_gain_aux_high_shift_db", shifts["high"])
    show("iip3_gain_aux_low_shift_db", shifts["low"])
    show("nf_dsb_db", nf)
    for name, part in noise_parts.items():
        show(f"noise_{name}_pct", 100 * part / sum(noise_parts.values()))

    # TRANSISTOR TWO-TONE
    measured = {tag: printed_figures(transistor[tag].finish(), TWO_TONE) for tag in MODES if tag in transistor}
    for tag, figures in measured.items():
        show(f"tran_iip3_{tag}_dbm", figures["iip3_dbm"])
        show(f"tran_iip3_{tag}_drain_dbm", figures["iip3_drain_dbm"])
        show(f"tran_iip3_{tag}_hold_dbm", figures["iip3_hold_dbm"])
        show(f"tran_tone_gain_{tag}_db", figures["tone_gain_db"])
        show(f"tran_c1_{tag}", figures["c1_mag"])
        show(f"tran_c1_phase_{tag}_deg", figures["c1_phase_deg"])
    show("tran_pin_dbm", measured["hl"]["pin1_dbm"])
    if "hg" in measured:
        show("tran_iip3_gain_db", measured["hl"]["iip3_dbm"] - measured["hg"]["iip3_dbm"])

    # MODEL AGAINST THE TRANSISTORS
    # The gain is held against conv_gain's own run at -30 dBm, the two-tone's tone gain is only printed.
    gain = printed_figures(transistor["cg"].finish(), ("cg_db",))["cg_db"]
    show("tran_cg_db", gain)
    show("cg_error_db", abs(results["hl"]["gain_db"] - gain))
    show("iip3_error_db", abs(results["hl"]["iip3_dbm"] - measured["hl"]["iip3_dbm"]))


if __name__ == "__main__":
    command(main, "model")

import numpy as np

from model import polyfit
from model.spice import deck, mixer_fixture, run, table

F_LO = 2.42e9
F_RF = 2.40e9
F_SPACING = 1e6   # IIP3 tones
F_IF = F_LO - F_RF
HARMONICS = 11    # LO harmonics kept by the quad's conversion matrix

# NODES
# Top-level names of the nets that the model reads and forces. The drawn cells keep their
# labels (g1, ga1, sp ...) through extraction.
GM_SIDES = {
    "p": dict(gate="xdut.xgm.g1", source="rfp", drain="xdut.dp", aux="xdut.xgm.ga1", tail="xdut.xgm.asrc"),
    "n": dict(gate="xdut.xgm.g2", source="rfn", drain="xdut.dn", aux="xdut.xgm.ga2", tail="xdut.xgm.asrc"),
}
QUAD_NODES = dict(sp="xdut.xquad.sp", sn="xdut.xquad.sn", xp="xdut.xp", xn="xdut.xn")
SWITCHES = {   # name: (RF-side node, gate, IF-side node)
    "m1": ("sp", "xdut.xquad.ga1", "xp"),
    "m2": ("sp", "xdut.xquad.gb1", "xn"),
    "m3": ("sn", "xdut.xquad.gb2", "xp"),
    "m4": ("sn", "xdut.xquad.ga2", "xn"),
}
IFAMP_NODES = dict(gatep="xdut.xifamp.gatep", gaten="xdut.xifamp.gaten", ifp="ifp", ifn="ifn")
AC_NODES = dict(
    sp="xdut.xquad.sp", sn="xdut.xquad.sn", xp="xdut.xp", xn="xdut.xn",
    dp="xdut.dp", dn="xdut.dn", rfp="rfp", rfn="rfn",
    g1="xdut.xgm.g1", g2="xdut.xgm.g2", ga1="xdut.xgm.ga1", ga2="xdut.xgm.ga2", asrc="xdut.xgm.asrc",
    gatep="xdut.xifamp.gatep", gaten="xdut.xifamp.gaten",
    ifp="ifp", ifn="ifn", outp="ifp_ac", outn="ifn_ac",
)

# FIT SPANS
# Half spans of each swept net and points across it
GM_SPAN = dict(gate=0.04, source=0.04, drain=0.08, aux=0.06, tail=0.04)
GM_POINTS = 9
SWITCH_SPAN = 0.06
SWITCH_GATE_STEP = 0.025
IFAMP_SPAN = 0.15
IFAMP_POINTS = 9
IFAMP_DRAIN_SPAN = 0.04
IFAMP_DRAIN_POINTS = 7
FIT_DEGREE = 5


def mixer_frequencies(f_rf=F_RF, f_lo=F_LO, harmonics=HARMONICS):
    """|f_rf + n f_lo| for n = -harmonics .. harmonics: every frequency of the quad's
    conversion matrix for a tone at f_rf."""
    return [abs(f_rf + n * f_lo) for n in range(-harmonics, harmonics + 1)]


def _vector(node):
    return f"v({node})"


def _sweep_values(span, points):
    return np.linspace(-span, span, points)


# OPERATING POINT

def operating_point(corner, lin, tag):
    nodes = {}
    for side, names in GM_SIDES.items():
        for role, node in names.items():
            nodes[f"{role}_{side}"] = node
    nodes.update(QUAD_NODES)
    for name, (_, gate, _) in SWITCHES.items():
        nodes[f"gate_{name}"] = gate
    nodes.update(IFAMP_NODES)
    lets = "\n".join(f"let {name} = {_vector(node)}" for name, node in nodes.items())
    control = f"op\n{lets}\nwrdata op_{tag}.txt {' '.join(nodes)}\n"
    run(corner, f"op_{tag}", deck(corner, f"Operating point, {tag}", mixer_fixture(lin, 0), control))
    values = table(corner, f"op_{tag}.txt")
    return {name: float(values[name][0]) for name in nodes}


# DC FITS

def _forcing(op):
    """A source on every net that a fit moves, each at its operating-point voltage."""
    lines = []
    for side, names in GM_SIDES.items():
        for role, node in names.items():
            if role == "tail" and side != "p":
                continue   # one net, the aux pair's common source, forced once
            lines.append(f"VF{role}{side} {node} 0 dc {op[f'{role}_{side}']:.9g}")
    for name in ("sp", "sn", "xp", "xn"):
        lines.append(f"VF{name} {QUAD_NODES[name]} 0 dc {op[name]:.9g}")
    for name, (_, gate, _) in SWITCHES.items():
        lines.append(f"VFgate{name} {gate} 0 dc {op[f'gate_{name}']:.9g}")
    for name, node in IFAMP_NODES.items():
        lines.append(f"VFamp{name} {node} 0 dc {op[name]:.9g}")
    return "\n* FORCED NETS\n" + "\n".join(lines) + "\n"


def _dc(inner, inner_center, inner_span, inner_points, outer, outer_center, outer_span, outer_points):
    inner_step = 2 * inner_span / (inner_points - 1)
    outer_step = 2 * outer_span / (outer_points - 1)
    return (f"dc {inner} {inner_center - inner_span:.9g} {inner_center + inner_span + inner_step / 2:.9g} "
            f"{inner_step:.9g} {outer} {outer_center - outer_span:.9g} "
            f"{outer_center + outer_span + outer_step / 2:.9g} {outer_step:.9g}")


def dc_fits(corner, lin, tag, op, vdd, bypass=False):
    """Taylor fits of every nonlinear device about the operating point, from DC sweeps of
    the whole mixer with its nets forced. Currents are into each forcing source's net from
    the circuit, which is what the circuit draws out of that net with a minus sign. With
    bypass, ngspice skips the devices whose terminals did not move since the last point."""
    lines = ["option bypass=1"] if bypass else []

    # MAIN DEVICES
    # Gate and drain swept, source stepped: every third-order cross term of the three.
    for side, names in GM_SIDES.items():
        source = op[f"source_{side}"]
        for step, offset in enumerate(_sweep_values(GM_SPAN["source"], GM_POINTS)):
            lines.append(f"alter vfsource{side} dc = {source + offset:.9g}")
            lines.append(_dc(f"vfgate{side}", op[f"gate_{side}"], GM_SPAN["gate"], GM_POINTS,
                             f"vfdrain{side}", op[f"drain_{side}"], GM_SPAN["drain"], GM_POINTS))
            lines.append(f"let gate = {_vector(names['gate'])}\nlet source = {_vector(names['source'])}\n"
                         f"let drain = {_vector(names['drain'])}\nlet current = i(vfdrain{side})\n"
                         f"wrdata main_{side}_{tag}_{step}.txt gate source drain current")
        lines.append(f"alter vfsource{side} dc = {source:.9g}")

        # AUX DEVICE
        # Gate and drain swept, the pair's common source stepped
        tail = op[f"tail_{side}"]
        for step, offset in enumerate(_sweep_values(GM_SPAN["tail"], GM_POINTS)):
            lines.append(f"alter vftailp dc = {tail + offset:.9g}")
            lines.append(_dc(f"vfaux{side}", op[f"aux_{side}"], GM_SPAN["aux"], 13,
                             f"vfdrain{side}", op[f"drain_{side}"], GM_SPAN["drain"], GM_POINTS))
            lines.append(f"let aux = {_vector(names['aux'])}\nlet tail = {_vector(names['tail'])}\n"
                         f"let drain = {_vector(names['drain'])}\nlet current = i(vfdrain{side})\n"
                         f"wrdata aux_{side}_{tag}_{step}.txt aux tail drain current")
        lines.append(f"alter vftailp dc = {tail:.9g}")

    # SWITCHES
    # Each gate over the whole LO swing and 0.1 V past both rails, its RF-side terminal swept
    # about the channel level.
    for name, (rf_node, gate, if_node) in SWITCHES.items():
        top = vdd + 0.1
        steps = int(round(top / SWITCH_GATE_STEP))
        lines.append(f"dc vf{rf_node} {op[rf_node] - SWITCH_SPAN:.9g} {op[rf_node] + SWITCH_SPAN + 0.005:.9g} 0.01 "
                     f"vfgate{name} {-0.1:.9g} {steps * SWITCH_GATE_STEP + SWITCH_GATE_STEP / 2:.9g} {SWITCH_GATE_STEP:.9g}")
        lines.append(f"let gate = {_vector(gate)}\nlet channel = {_vector(QUAD_NODES[rf_node])}\n"
                     f"let current = i(vf{if_node})\nwrdata switch_{name}_{tag}.txt gate channel current")
        lines.append(f"alter vfgate{name} dc = {op[f'gate_{name}']:.9g}")

    # IF AMPLIFIER PAIR
    # Both gates swept, both outputs stepped: the outputs sit within about 60 mV of the pair's
    # triode edge at ss_cold, so the drain terms count.
    steps = _sweep_values(IFAMP_DRAIN_SPAN, IFAMP_DRAIN_POINTS)
    for index_p, offset_p in enumerate(steps):
        for index_n, offset_n in enumerate(steps):
            lines.append(f"alter vfampifp dc = {op['ifp'] + offset_p:.9g}")
            lines.append(f"alter vfampifn dc = {op['ifn'] + offset_n:.9g}")
            lines.append(_dc("vfampgatep", op["gatep"], IFAMP_SPAN, IFAMP_POINTS,
                             "vfampgaten", op["gaten"], IFAMP_SPAN, IFAMP_POINTS))
            lines.append(f"let gatep = {_vector(IFAMP_NODES['gatep'])}\nlet gaten = {_vector(IFAMP_NODES['gaten'])}\n"
                         f"let outp = v(ifp)\nlet outn = v(ifn)\n"
                         f"let currentp = i(vfampifp)\nlet currentn = i(vfampifn)\n"
                         f"wrdata ifamp_{tag}_{index_p}_{index_n}.txt gatep gaten outp outn currentp currentn")
    lines.append(f"alter vfampifp dc = {op['ifp']:.9g}")
    lines.append(f"alter vfampifn dc = {op['ifn']:.9g}")

    run(corner, f"fit_{tag}", deck(corner, f"DC fits, {tag}", mixer_fixture(lin, 0) + _forcing(op),
                                   "\n".join(lines) + "\n"))
    return read_fits(corner, tag, op)


def _stepped_fit(corner, name, side, roles, op):
    """Fit of the current drawn out of the drain node by the devices on it, from the sweeps
    written at each step, against the named nets' offsets from the operating point."""
    rows = [table(corner, f"{name}_{step}.txt") for step in range(GM_POINTS)]
    offsets = [np.concatenate([row[role] for row in rows]) - op[f"{role}_{side}"] for role in roles]
    drawn = -np.concatenate([row["current"] for row in rows])
    return polyfit.fit(np.column_stack(offsets), drawn, FIT_DEGREE)


def read_fits(corner, tag, op):
    fits = {}
    for side in GM_SIDES:
        fits[f"main_{side}"] = _stepped_fit(corner, f"main_{side}_{tag}", side, ("gate", "source", "drain"), op)
        fits[f"aux_{side}"] = _stepped_fit(corner, f"aux_{side}_{tag}", side, ("aux", "tail", "drain"), op)

    for name, (rf_node, _, _) in SWITCHES.items():
        rows = table(corner, f"switch_{name}_{tag}.txt")
        gates = np.round(rows["gate"] / SWITCH_GATE_STEP) * SWITCH_GATE_STEP
        levels = np.unique(gates)
        coefficients = []
        for level in levels:
            chosen = gates == level
            swing = rows["channel"][chosen] - op[rf_node]
            # current through the switch from its RF side into the IF net's forcing source
            current = rows["current"][chosen]
            coefficients.append(np.polynomial.polynomial.polyfit(swing, current, FIT_DEGREE))
        fits[f"switch_{name}"] = (levels, np.array(coefficients))

    tables = [table(corner, f"ifamp_{tag}_{index_p}_{index_n}.txt")
              for index_p in range(IFAMP_DRAIN_POINTS) for index_n in range(IFAMP_DRAIN_POINTS)]
    rows = {name: np.concatenate([rows[name] for rows in tables]) for name in tables[0]}
    points = np.column_stack([rows["gatep"] - op["gatep"], rows["gaten"] - op["gaten"],
                              rows["outp"] - op["ifp"], rows["outn"] - op["ifn"]])
    # currents drawn out of IFN and IFP by the pair, its loads and bleed, against
    # (GATEP, GATEN, IFP, IFN); the GATEP device drains into IFN
    fits["ifamp_n"] = polyfit.fit(points, -rows["currentn"], FIT_DEGREE)
    fits["ifamp_p"] = polyfit.fit(points, -rows["currentp"], FIT_DEGREE)
    return fits


# SMALL-SIGNAL RESPONSES

INJECTIONS = {   # name: element lines, current of 1 A into or between nets
    "rf": None,
    "sp": ["IJsp 0 {sp} dc 0 ac 0"],
    "sn": ["IJsn 0 {sn} dc 0 ac 0"],
    "xp": ["IJxp 0 {xp} dc 0 ac 0"],
    "xn": ["IJxn 0 {xn} dc 0 ac 0"],
    "mainp": ["IJmainp {dp} {rfp} dc 0 ac 0"],
    "mainn": ["IJmainn {dn} {rfn} dc 0 ac 0"],
    "drainp": ["IJdrainp 0 {dp} dc 0 ac 0"],
    "drainn": ["IJdrainn 0 {dn} dc 0 ac 0"],
    "ifp": ["IJifp 0 {ifp} dc 0 ac 0"],
    "ifn": ["IJifn 0 {ifn} dc 0 ac 0"],
    "cmmain": ["IJcmmainp {dp} {rfp} dc 0 ac 0", "IJcmmainn {dn} {rfn} dc 0 ac 0"],
    "cmdrain": ["IJcmdrainp 0 {dp} dc 0 ac 0", "IJcmdrainn 0 {dn} dc 0 ac 0"],
    "auxp": ["IJauxp {dp} {asrc} dc 0 ac 0"],
    "auxn": ["IJauxn {dn} {asrc} dc 0 ac 0"],
    "cmaux": ["IJcmauxp {dp} {asrc} dc 0 ac 0", "IJcmauxn {dn} {asrc} dc 0 ac 0"],
}


def responses(corner, lin, hold, tag, plan, quad_off):
    """Node phasors for 1 A of each injection (1 V open-circuit at the port for "rf"),
    at each frequency of plan = {injection: [frequencies]}. With quad_off the quad's gate
    bias nets are forced to VSS, which holds every switch off with nothing else changed."""
    elements = []
    for name in plan:
        for line in INJECTIONS[name] or []:
            elements.append(line.format(**AC_NODES))
    if quad_off:
        elements += ["VQOFFA xdut.vgqa 0 0", "VQOFFB xdut.vgqb 0 0"]
    body = mixer_fixture(lin, hold) + "\n* INJECTIONS\n" + "\n".join(elements) + "\n"

    lets = "\n".join(f"let {name}_re = real(v({node}))\nlet {name}_im = imag(v({node}))"
                     for name, node in AC_NODES.items())
    columns = " ".join(f"{name}_re {name}_im" for name in AC_NODES)
    lines = ["op"]
    sweeps = {name: lo_sweeps(frequencies) for name, frequencies in plan.items()}
    for name in plan:
        sources = ["vrf"] if name == "rf" else [line.split()[0].lower() for line in INJECTIONS[name]]
        lines += [f"alter @{source}[acmag] = 1" for source in sources]
        for index, sweep in enumerate(sweeps[name]):
            lines.append(f"ac lin {len(sweep)} {sweep[0]:.9g} {sweep[-1]:.9g}\n{lets}\n"
                         f"wrdata ac_{tag}_{name}_{index}.txt {columns}")
        lines += [f"alter @{source}[acmag] = 0" for source in sources]
    run(corner, f"ac_{tag}", deck(corner, f"Small-signal responses, {tag}", body, "\n".join(lines) + "\n"))

    result = {}
    for name in plan:
        for index, sweep in enumerate(sweeps[name]):
            values = table(corner, f"ac_{tag}_{name}_{index}.txt")
            if len(values["frequency"]) != len(sweep):
                raise ValueError(f"ac_{tag}_{name}_{index}.txt: {len(values['frequency'])} points, {len(sweep)} asked")
            for row, frequency in enumerate(sweep):
                if abs(values["frequency"][row] - frequency) > 1e-6 * frequency:
                    raise ValueError(f"ac_{tag}_{name}_{index}.txt: {values['frequency'][row]:.9g} Hz "
                                     f"where {frequency:.9g} Hz was asked")
                result[(name, frequency)] = {node: complex(values[f"{node}_re"][row], values[f"{node}_im"][row])
                                             for node in AC_NODES}
    return result


def lo_sweeps(frequencies, f_lo=F_LO):
    """The frequencies as runs f, f + f_lo, f + 2 f_lo ..., so that one linear .ac sweep
    serves each run. Frequencies that share their remainder modulo f_lo fall in one run
    wherever no step is missing."""
    classes = {}
    for frequency in sorted(set(frequencies)):
        remainder = round((frequency % f_lo) / 1e3)   # to 1 kHz
        classes.setdefault(remainder, []).append(frequency)
    sweeps = []
    for members in classes.values():
        run_ = [members[0]]
        for frequency in members[1:]:
            if abs(frequency - run_[-1] - f_lo) < 1e-6 * frequency:
                run_.append(frequency)
            else:
                sweeps.append(run_)
                run_ = [frequency]
        sweeps.append(run_)
    return sweeps


# LO DRIVE AT THE SWITCHES

# The quad gate bias is within 3 mV of settled 300 ns after the LO starts at ss_cold (within
# 1 mV at tt); the LO run is the longest simulation of each iip2 sample (design notes, Fixes).
LO_SETTLE = 300e-9
LO_PERIODS = 121   # 50 ns at 2.42 GHz
LO_SAMPLES = 256
LO_STEP = 4e-12
LO_NODES = list(SWITCHES) + ["sp", "sn", "xp", "xn"]

# COARSE START
# The iip2 bench leaves the step of its LO run to ngspice's truncation-error control, with
# trtol raised from its default of 7, up to COARSE_UNTIL, and runs the rest of the settle and
# the window at LO_STEP. At tt that moved the gates' mean in the window by 0.1 mV.
COARSE_UNTIL = 270e-9
COARSE_TRTOL = 56


def lo_run(corner, tag, coarse_until=None):
    """Gate and channel waveforms of the switches over the last 121 LO periods of a run with
    the LO alone (HL, RF idle), on a uniform time grid. With coarse_until the run pauses
    there and resumes at LO_STEP."""
    stop = LO_SETTLE + LO_PERIODS / F_LO
    nodes = {name: gate for name, (_, gate, _) in SWITCHES.items()}
    nodes.update({name: QUAD_NODES[name] for name in ("sp", "sn", "xp", "xn")})
    saves = " ".join(_vector(node) for node in nodes.values())
    lets = "\n".join(f"let {name} = {_vector(node)}" for name, node in nodes.items())
    if coarse_until is None:
        analysis = f"tran {LO_STEP:.9g} {stop:.9g} {LO_SETTLE:.9g} {LO_STEP:.9g}"
        pauses = 0
    else:
        # With no maximum step on the tran line its step is the limit, which nostepsizelimit
        # lifts until the pause. ngspice tests a stop only at saved points, so saving starts
        # at the pause, and the stop must be deleted before resume or it fires again. An
        # option set in the pause never reaches the resumed run, so trtol stays raised; the
        # 4 ps limit holds every step there, with none rejected.
        analysis = (f"set nostepsizelimit\noption trtol={COARSE_TRTOL}\n"
                    f"stop when time > {coarse_until:.9g}\n"
                    f"tran {LO_STEP:.9g} {stop:.9g} {coarse_until:.9g}\n"
                    f"delete all\nunset nostepsizelimit\nresume")
        pauses = 1
    control = f"{analysis}\nlinearize {saves}\n{lets}\nwrdata lo_{tag}.txt {' '.join(nodes)}\n"
    body = mixer_fixture(1, 0, lo_on=True) + f"\n.save {saves}\n"
    run(corner, f"lo_{tag}", deck(corner, f"LO drive at the quad, {tag}", body, control), pauses)
    rows = table(corner, f"lo_{tag}.txt")
    if "time" not in rows:
        raise ValueError(f"lo_{tag}.txt: no time column")
    if rows["time"][-1] < stop - LO_STEP:
        raise ValueError(f"lo_{tag}.txt: ends at {rows['time'][-1]:.6g} s, short of {stop:.6g} s")
    window = rows["time"] > LO_SETTLE - LO_STEP / 2
    return {name: column[window] for name, column in rows.items()}


def lo_drive(corner, tag, rows=None):
    """The LO run folded into one period of LO_SAMPLES points, each point the mean of its phase."""
    if rows is None:
        rows = lo_run(corner, tag)
    phase = ((rows["time"] - LO_SETTLE) * F_LO) % 1.0
    bins = np.minimum((phase * LO_SAMPLES).astype(int), LO_SAMPLES - 1)
    count = np.bincount(bins, minlength=LO_SAMPLES)
    if np.any(count == 0):
        raise ValueError(f"lo_{tag}.txt: too few time points to fill one LO period")
    drive = {}
    for name in LO_NODES:
        drive[name] = np.bincount(bins, weights=rows[name], minlength=LO_SAMPLES) / count
    return drive


def duty_pct(samples):
    """Share of a uniformly sampled gate waveform above its own mean. A gate that sits still
    reads a duty too, so its swing must be held apart from this."""
    samples = np.asarray(samples, dtype=float)
    return 100 * np.mean(samples > np.mean(samples))


# NOISE DENSITIES

def noise_densities(corner, lin, tag, output, frequencies, hold, quad_off):
    """Output noise density (V^2/Hz) of a differential output (a pair of nets) at each frequency."""
    body = mixer_fixture(lin, hold)
    if quad_off:
        body += "VQOFFA xdut.vgqa 0 0\nVQOFFB xdut.vgqb 0 0\n"
    positive, negative = output
    lines = ["op", "alter @vrf[acmag] = 1"]
    for index, frequency in enumerate(frequencies):
        lines.append(f"noise v({positive}, {negative}) vrf lin 1 {frequency:.9g} {frequency:.9g}\n"
                     f"let density = onoise_spectrum^2\n"
                     f"wrdata noise_{tag}_{index}.txt density")
    run(corner, f"noise_{tag}", deck(corner, f"Noise densities, {tag}", body, "\n".join(lines) + "\n"))
    return {frequency: float(table(corner, f"noise_{tag}_{index}.txt")["density"][0])
            for index, frequency in enumerate(frequencies)}

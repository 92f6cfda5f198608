# ophpdmixer

ophpdmixer is a wideband double-balanced down-conversion mixer for SKY130. It takes 0.8 to 2.5 GHz RF to a 20 MHz IF, from a 1.71 to 1.89 V supply over -40 to 85 C. Its input stage is a capacitive cross-coupled common-gate transconductor with a PMOS post-distortion pair at its drains, which LIN_EN turns on (high-linearity mode, HL) or off (high-gain mode, HG). The specification asks for an IIP3 of at least -2 dBm at every corner in HL, and for at least 4 dB of IIP3 improvement from LIN_EN.

Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, with junction areas on every device and estimated wire loads between blocks. Nothing is drawn yet.

```
 50 ohm port -> bench balun 1:1.41 -> RFP/RFN
                                        |
                       lt (centre-tapped inductor, Q 10)
                                        |
  RFP/RFN -> gm: common-gate NMOS pair, MIM cross-coupled gates,
             res_high_po loads, PMOS aux pair at DP/DN (LIN_EN)
          -> quad: four NMOS switches, AC-coupled, channel near 0.3 V
          -> XP/XN (hold capacitance) -> ifamp: NMOS pair, tail,
             degeneration, res_high_po loads and bleed -> IFP/IFN
  LOP/LON -> lobuf: self-biased inverter chains -> quad gates
  bias:  beta multiplier with start-up; VGM, VGA, VGQA/VGQB, VQCH, IBIF
         LO_HOLD holds the quad in one state for .ac and .noise
```

| Cell | File | Contents |
|---|---|---|
| mixer | `cells/mixer.spice` | top level and the wire loads between blocks |
| gm | `cells/gm.spice` | main pair, cross-coupling, drain loads, aux pair |
| quad | `cells/quad.spice` | switches, RF and LO coupling, gate and channel bias |
| ifamp | `cells/ifamp.spice` | hold capacitance, input coupling, pair, replica, loads |
| lobuf | `cells/lobuf.spice` | two inverter chains and their antiphase hold |
| bias | `cells/bias.spice` | beta multiplier, replicas, LIN_EN and LO_HOLD switching |
| startup | `cells/startup.spice` | start-up injector of the beta multiplier |
| lt | `cells/lt.spice` | lumped centre-tapped input inductor |

## Ports

| Port | Direction | Description |
|---|---|---|
| RFP, RFN | input | RF, differential, DC path to VSS through `lt` |
| LOP, LON | input | LO, 0 dBm differential, AC-coupled inside |
| IFP, IFN | output | IF, differential, into 1 kohm and 2 pF per side |
| LIN_EN | input | 1 for HL, 0 for HG |
| LO_HOLD | input | 0 in operation, 1 holds the LOP switches on and the LON switches off |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Results

All figures below are from the schematic (no layout is extracted yet). Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, low). The CI run is `signoff run signoff/mixer.toml`; the design runs are the `make` targets named in the last column.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Conversion gain, HL | at least 10 dB | 15.38 | 15.24 | 15.47 | CI, `conv_gain` |
| S11, 0.8 to 2.5 GHz, quad held | at most -8 dB | -10.28 | -9.66 | -11.03 | CI, `s11` |
| Supply power, HL / HG | at most 20 mW | 12.30 / 12.25 | | | CI, `power` |
| Start-up, iref_ratio | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | CI, `startup` |
| LO duty at a quad gate | 40 to 60 % | 50.8 | 50.5 | 50.5 | CI, `startup` |
| Beta-multiplier loop gain | at most -2 dB | -4.35 | -4.79 | -3.92 | CI, `stability` |
| LO self-bias phase margin | at least 45 deg | 87.7 | 83.1 | 91.5 | CI, `stability` |
| IIP3, HL, two-tone transient | at least -2 dBm | +2.05 | -1.12 | +4.39 | CI, `two_tone` |
| IIP3 improvement from LIN_EN, two-tone | at least 4 dB | 0.34 | | | CI, `two_tone` |
| Main current over eight times its replica's | 0.9 to 1.1 | 1.21 | 1.27 | 1.17 | CI, `s11` |
| IIP3 (model), IIP3 improvement (model), IIP2, model agreement | | not built | | | |

The linearisation does not work yet: LIN_EN improves IIP3 by 0.34 dB at tt where 4 dB is needed. The main pair also runs about 20% above its gate replica. Both rows stand in `signoff/pending` with their figures, beside the parts not built yet (the model, the layout, the mismatch rows and the records). The causes are in `doc/design_notes.md`. The project's review table is `doc/design_review.rst`.

## Running it

The project needs ngspice, make, patch, Python 3 with numpy and pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool installed with the machine image (`signoff help`). `.ci/run` installs what is missing and then runs the test command. On a fresh machine:

```
bash .ci/run        # installs what is missing, then runs the tests: make check
make conv-gain      # the main job: conversion gain of the whole mixer at tt
```

`make check` runs the pytest cases of `model/`, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. The last line of each `signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Design runs that no row reads are `make two-tone` (all three corners), `make dc-fit` (the DC-fit residual table) and `signoff sim signoff/mixer.toml lobuf --corner tt` (the LO buffer alone).

CPU time of one run of each bench at tt, from `/usr/bin/time` around `signoff sim signoff/mixer.toml BENCH --corner tt` on the 8-core development machine:

| Bench | CPU time |
|---|---|
| two_tone | 11.5 min |
| startup | 63 s |
| conv_gain | 59 s |
| power | 16 s |
| ifamp_op | 4 s |
| dc_fit | 3.5 s |
| s11 | 1.3 s |
| stability | 1.3 s |

`signoff run` runs the corners side by side, so a whole CI run takes about the time of one two_tone run: 744 s for the specification rows and about 14 min in all on the 8-core machine.

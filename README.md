# ophpdmixer

ophpdmixer is a wideband double-balanced down-conversion mixer for SKY130. It takes 0.8 to 2.5 GHz RF to a 20 MHz IF, from a 1.71 to 1.89 V supply over -40 to 85 C. Its input stage is a capacitive cross-coupled common-gate transconductor with a PMOS post-distortion pair at its drains, which LIN_EN turns on (high-linearity mode, HL) or off (high-gain mode, HG). The specification asks for an IIP3 of at least -2 dBm at every corner in HL, and for at least 4 dB of IIP3 improvement from LIN_EN.

Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, with junction areas on every device. The core, `gm` and `quad`, is drawn in Magic by one script each and simulated extracted; the other blocks carry estimated wire loads.

```
 50 ohm port -> bench balun 1:1.41 -> RFP/RFN
                                        |
                       lt (centre-tapped inductor, Q 10)
                                        |
  RFP/RFN -> gm: common-gate NMOS pair, MIM cross-coupled gates biased
             from replicas on the opposite inputs, res_high_po loads,
             PMOS aux pair at DP/DN (LIN_EN)
          -> quad: four NMOS switches, AC-coupled, channel near 0.15 V
          -> XP/XN (hold capacitance) -> ifamp: NMOS pair, tail,
             degeneration, res_high_po loads and bleed -> IFP/IFN
  LOP/LON -> lobuf: self-biased inverter chains -> quad gates
  bias:  beta multiplier with start-up; IGM1/IGM2, VGA, VGQA/VGQB, VQCH, IBIF
         LO_HOLD holds the quad in one state for .ac and .noise
```

| Cell | File | Contents |
|---|---|---|
| mixer | `cells/mixer.spice` | top level and the wire loads between blocks |
| gm | `cells/gm.spice`, `layout/gm.tcl` | main pair and its gate replicas, cross-coupling, drain loads, aux pair |
| quad | `cells/quad.spice`, `layout/quad.tcl` | switches, RF and LO coupling, gate and channel bias |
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

The datasheet, `doc/datasheet.md`, gives every row at every corner in both modes, with the model's stage breakdown, the IIP2 of each mismatch sample, the noise estimate, the plots and the layout. Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, low). Transistor figures come from `signoff run` on the three configurations in `signoff/` (CI); in `mixer.toml` the drawn cells gm and quad are extracted (capacitance only) and the other blocks are schematic. Model figures come from the command benches `model` and `iip2` of `mixer.toml`, which simulate the same netlist.

| Row | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| Conversion gain, HL | at least 10 dB | 13.44 | 13.42 | 13.24 | extracted, `conv_gain` |
| S11, 0.8 to 2.5 GHz, quad held | at most -8 dB | -10.35 | -9.58 | -11.17 | extracted, `s11` |
| IIP3, HL | at least -2 dBm | +5.69 | +3.13 | +7.35 | model, `model` |
| IIP3 improvement from LIN_EN | at least 4 dB | **-0.08** | | | model, `model`, unmet |
| IIP2, HL, worst of 20 samples | at least +35 dBm | +42.0 | | | model, `iip2` |
| Supply power, HL / HG | at most 20 mW | 13.91 / 13.85 | | | extracted, `power` |
| Model gain against the transient | at most 1.0 dB | 0.41 | 0.73 | 0.24 | model, `model` |
| Model IIP3 against the transient | at most 1.5 dB | 0.70 | 0.05 | 0.66 | model, `model` |
| IIP3, HL, two-tone transient at -15 dBm a tone | at least -2 dBm | +4.98 | +3.08 | +6.69 | extracted, `two_tone` |
| IIP3 improvement, two-tone transient | at least 4 dB | **0.11** | | | extracted, `two_tone`, unmet |
| IF amplifier gain at 20 MHz | at least 7 dB | **5.67** | **5.01** | **6.20** | schematic ifamp, `ifamp_op`, unmet |
| IF output offset, worst of 20 samples | at most 56 mV | **79.9** | | | extracted, `mismatch`, unmet |
| DSB noise figure estimate (stretch) | at most 10 dB | **18.6** | | | model, `model`, unmet |
| IIP2, worst of 20 samples (stretch) | at least +45 dBm | **+42.0** | | | model, `iip2`, unmet |

The other rows (start-up, stability, switch overdrive, main current, IF amplifier headroom, LO duty over mismatch, and the rows of `gm.toml` and `quad.toml`) are met at every corner and listed in the datasheet.

HL IIP3 clears -2 dBm by 5 dB or more at every corner in the model and on the transistors, but LIN_EN does not improve it: the aux pair cannot cancel the Gm stage's distortion on this circuit, for the reasons in `doc/design_notes.md` and the three records in `doc/attempts`. The model agrees with the transistors' gain within 0.73 dB and with their HL IIP3 within 0.70 dB at every corner. Each unmet row stands in `signoff/pending` with its figure, so `signoff run` on `mixer.toml` ends SIGNOFF OPEN. Of those rows only `iip3_tran_gain`, and `iip3_gain`, which judges the same circuit through the model, carry three recorded attempts (`doc/attempts`). `ifamp_gain`, `if_offset_mismatch` and `main_current` at one crossing have no recorded redesign attempt yet and stand as open work; `gm.toml` and `quad.toml` end SIGNOFF PASS. The stretch rows are printed and gate nothing. The project's review table is `doc/design_review.rst`.

## Running it

The project needs ngspice, Magic, make, patch, Python 3 with numpy and pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool installed with the machine image (`signoff help`), which also runs KLayout and Netgen for DRC and LVS. The record plots also need matplotlib, which CI does not use. `.ci/run` installs what is missing and then runs the test command. On a fresh machine:

```
bash .ci/run        # installs what is missing, then runs the tests: make check
make conv-gain      # the main job: conversion gain of the whole mixer at tt
```

`make check` runs the pytest cases of `model/`, draws gm and quad (`make layout`, into `build/layout/`), prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. The last line of each `signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

Records and design runs that CI does not make:

| Command | What it gives |
|---|---|
| `make model` | the model bench at the three corners, into `build/model` |
| `make two-tone` | the two-tone bench swept from -35 to -10 dBm a tone at the three corners, into `build/records/two_tone` |
| `make band` | the two-tone bench at RF of 0.8 to 2.4 GHz with the LO 20 MHz above, tt, into `build/records/band` |
| `make s11-record` | the S11 curves at the three corners, into `build/records/s11` |
| `make records` | after the four above, `records/two_tone.csv`, `records/band.csv`, `doc/two_tone.png`, `doc/band.png` and `doc/s11.png` |
| `make dc-fit` | the DC-fit residual table of the landed circuit |
| `make layout-png` | `doc/gm_layout.png` and `doc/quad_layout.png` |
| `signoff sim signoff/mixer.toml aux_sweep --corner tt,ss_cold,ff_hot` | HL IIP3 with the aux bias forced about where `bias` puts it |
| `signoff sim signoff/mixer.toml quad_two_tone --corner tt` | the quad and IF amplifier driven from a stand-in for the Gm stage |
| `signoff sim signoff/mixer.toml lobuf --corner tt` | the LO buffer alone |
| `signoff sim signoff/design/crossings.toml BENCH --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high` | a bench at the crossings of the supply, temperature and passive ranges |

`signoff sim` exits with an error on `make two-tone` and `make band` even when every run finishes, because it judges the unmet `iip3_tran_gain` row.

CPU time of one run of each bench at tt, from `/usr/bin/time` around `signoff sim signoff/mixer.toml BENCH --corner tt` on the 8-core development machine, with the landed schematic unless marked:

| Bench | CPU time |
|---|---|
| model, gm and quad extracted | 12.2 min |
| iip2, 2 samples, gm and quad extracted | 6.0 min in all, 3.0 min a sample |
| two_tone | 11.5 min |
| mismatch, 20 samples, gm and quad extracted, 200 ns transient | 28 min in all, 84 s a sample |
| startup | 63 s |
| conv_gain | 59 s |
| power | 16 s |
| ifamp_op | 4 s |
| dc_fit | 3.5 s |
| s11 | 1.3 s |
| stability | 1.3 s |

`signoff run` runs the corners and samples side by side. With gm and quad extracted and the machine loaded, one two_tone run or one model run can take over 20 minutes of wall time, so both benches are allowed 45 minutes. A whole `.ci/run` on a clean clone of the commit that added the model took 49.3 min of wall time and 252 min of CPU on the 8-core machine: 35 min for the specification of `mixer.toml`, whose longest paths are the three two_tone runs, then 12 min for its planted faults, of which the model fault reruns the model bench at three corners. That is over the 30 minutes that CI aims at.

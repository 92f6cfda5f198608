# ophpdmixer

ophpdmixer is a wideband double-balanced down-conversion mixer for SKY130. It takes 0.8 to 2.5 GHz RF to a 20 MHz IF, from a 1.71 to 1.89 V supply over -40 to 85 C. Its input stage is a capacitive cross-coupled common-gate transconductor with an NMOS post-distortion differential pair at its drains, whose tail LIN_EN turns on (high-linearity mode, HL) or off (high-gain mode, HG). The specification asks for an IIP3 of at least -2 dBm at every corner in HL, and for at least 4 dB of IIP3 improvement from LIN_EN.

The IP has two tops built from the same cells:

- `mixer`, the single mixer with its LO buffer, on which every row of the specification is judged;
- `mixer_iq`, a quadrature pair sharing one LO divider: one transconductor drives an I quad and a Q quad, each with its own IF amplifier, and `lodiv` makes four 25 % phases from an LO at twice the LO frequency.
Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po, with junction areas on every device. The core, `gm` and `quad`, is drawn in Magic by one script each and simulated extracted; the other blocks carry estimated wire loads.

```
 50 ohm port -> bench balun 1:1.41 -> RFP/RFN
                                        |
                       lt (centre-tapped inductor, Q 10)
                                        |
  RFP/RFN -> gm: common-gate NMOS pair, MIM cross-coupled gates biased
             from replicas on the opposite inputs, res_high_po loads,
             NMOS aux differential pair on DP/DN, gates from their own
             drains through a capacitive divider, tail off in HG
          -> quad: four NMOS switches, AC-coupled, channel near 0.15 V
          -> XP/XN (hold capacitance) -> ifamp: NMOS pair, tail,
             degeneration, res_high_po loads and bleed -> IFP/IFN
  LOP/LON -> lobuf: self-biased inverter chains -> quad gates
  bias:  beta multiplier with start-up; IGM1/IGM2, VGA, VAT, VGQA/VGQB, VQCH, IBIF
         LO_HOLD holds the quad in one state for .ac and .noise, with
         the LO buffer's lines held at the levels of their gate nets
```

| Cell | File | Contents |
|---|---|---|
| mixer | `cells/mixer.spice` | top level and the wire loads between blocks |
| gm | `cells/gm.spice`, `layout/gm.tcl` | main pair and its gate replicas, cross-coupling, drain loads, aux pair and its tail |
| quad | `cells/quad.spice`, `layout/quad.tcl` | switches, RF and LO coupling, gate and channel bias |
| ifamp | `cells/ifamp.spice` | hold capacitance, input coupling, pair with a tail on each side and bridged degeneration, replica, loads |
| lobuf | `cells/lobuf.spice` | two inverter chains, their antiphase hold and the hold input |
| bias | `cells/bias.spice` | beta multiplier, replicas, aux gate level and tail mirror, LIN_EN and LO_HOLD switching |
| startup | `cells/startup.spice` | start-up injector of the beta multiplier |
| lt | `cells/lt.spice` | lumped centre-tapped input inductor |

## Ports

| Port | Direction | Description |
|---|---|---|
| RFP, RFN | input | RF, differential, DC path to VSS through `lt` |
| LOP, LON | input | LO, 0 dBm differential, AC-coupled inside |
| IFP, IFN | output | IF, differential, into 1 kohm and 2 pF per side |
| LIN_EN | input | 1 for HL, 0 for HG |
| LO_HOLD | input | 0 in operation; 1 holds the LOP switches on and the LON switches off, with LOA held high and LOB low, so the LO may keep running; the buffer restarts 14 to 33 ns after release |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Quadrature pair

```
 RFP/RFN -> lt, gm (as in mixer) -> DP/DN -+-> quad I (PH0, PH180)  -> XIP/XIN -> ifamp -> IFIP/IFIN
                                            +-> quad Q (PH90, PH270) -> XQP/XQN -> ifamp -> IFQP/IFQN
 LO2P/LO2N (2 x f_LO) -> lodiv: AC-coupled clock pairs, two current-mode latches,
                         level converters, 25 % NAND gates and drivers -> PH0 ... PH270
 bias (as in mixer) and iqbias: the second IF amplifier's current, and the four quad
                         gate levels a quarter of the coupled swing below the switch threshold
```

| Cell | File | Contents |
|---|---|---|
| mixer_iq | `cells/mixer_iq.spice` | top level of the pair and the wire loads between blocks |
| lodiv | `cells/lodiv.spice` | clock coupling, divide-by-2 from two current-mode latches, level converters, 25 % gates, drivers and the hold input |
| iqbias | `cells/iqbias.spice` | second IBIF mirror, supply-tracking shift current, one replica level for each of the four phases, LO_HOLD drive of the four nets |

`mixer_iq` uses `lt`, `gm`, `quad`, `ifamp`, `bias` and `startup` as `mixer` does. Its ports:

| Port | Direction | Description |
|---|---|---|
| RFP, RFN | input | RF, differential, DC path to VSS through `lt` |
| LO2P, LO2N | input | LO at twice f_LO (1.64 to 5.04 GHz), 0 dBm differential, AC-coupled inside |
| IFIP, IFIN | output | I at IF, into 1 kohm and 2 pF per side |
| IFQP, IFQN | output | Q at IF, same load; Q lags I by 90 degrees for RF below the LO |
| LIN_EN | input | 1 for HL, 0 for HG |
| LO_HOLD | input | 0 in operation; 1 holds the I quad's phase-0 switches on and the other six off, with PH0 held high and the other lines low; the drivers restart 32 to 67 ns after release |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Results

The datasheet, `doc/datasheet.md`, gives every row of the single mixer at every corner in both modes, with the model's stage breakdown, the IIP2 of each mismatch sample, the noise estimate, the plots and the layout. Corners are tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, low). Transistor figures of the single mixer come from `signoff run` on `mixer.toml`, `gm.toml` and `quad.toml` (CI); in `mixer.toml` the drawn cells gm and quad are extracted (capacitance only) and the other blocks are schematic. The command bench `model` runs the model and, beside it, the transistor two-tone (HL at every corner, HG at tt where its improvement row is judged) and `conv_gain`'s deck on the same netlist; `iip2` runs the model on each mismatch sample and reads the sample's own IF offset and LO duty.

| Row | Limit | tt | ss_cold | ff_hot | Source, bench |
|---|---|---|---|---|---|
| Conversion gain, HL | at least 10 dB | 14.84 | 14.90 | 14.56 | extracted, `conv_gain` |
| S11, 0.8 to 2.5 GHz, quad held | at most -8 dB | -10.34 | -9.57 | -11.16 | extracted, `s11` |
| IIP3, HL | at least -2 dBm | +14.65 | +7.20 | +15.63 | model, `model` |
| IIP3 improvement from LIN_EN | at least 4 dB | 7.82 | | | model, `model` |
| IIP2, HL, worst of 20 samples | at least +35 dBm | +50.2 | | | model, `iip2` |
| Supply power, HL / HG | at most 20 mW | 15.68 / 15.60 | | | extracted, `power` |
| Model gain against `conv_gain`'s run | at most 1.0 dB | 0.08 | 0.10 | 0.07 | model against extracted, `model` |
| Model IIP3 against the two-tone | at most 1.5 dB | **3.80** | 1.19 | 0.41 | model against extracted, `model`, unmet |
| IIP3, HL, two-tone at -20 dBm a tone | at least -2 dBm | +10.85 | +6.01 | +15.23 | extracted, `model` |
| IIP3 improvement, two-tone | at least 4 dB | 4.65 | | | extracted, `model` |
| IF amplifier gain at 20 MHz | at least 7 dB | 7.44 | 7.28 | 7.53 | schematic ifamp, `ifamp_op` |
| IF output offset, worst of 20 samples | at most 56 mV | 33.4 | | | extracted, `iip2` |
| DSB noise figure estimate (stretch) | at most 10 dB | **19.6** | | | model, `model`, unmet |
| IIP2, worst of 20 samples (stretch) | at least +45 dBm | +50.2 | | | model, `iip2` |

The other rows (start-up with its swing and master-current floor, stability, switch overdrive, main current, IF amplifier headroom, the quad gates in hold and over an assertion and a release of LO_HOLD with the LO running, LO duty over mismatch, and the rows of `gm.toml` and `quad.toml`) are met at every corner and listed in the datasheet.

LIN_EN now biases an NMOS differential pair on the Gm stage's drains, each gate driven from its own drain, whose IM3 is set against the Gm stage's and the back end's. The model gives 7.82 dB of improvement at tt, and the transistor two-tone 4.65 dB at -20 dBm a tone, so both improvement rows are met. The transistor figure depends on the level: the aux is not small-signal at -20 dBm, its null moves with the tone level, and at -25 dBm the improvement reads 3.40 dB. Near the aux's null the model keeps less residual IM3 than the transistors, so at tt the model's HL IIP3 reads 3.80 dB above the two-tone and misses the 1.5 dB agreement row. Both stand in `signoff/pending` (`iip3_error` and `two_tone_level`), with the model's null, which is not within 10 % of the transistors' (`aux_null`), and `main_current` at one crossing (`crossings`); `doc/attempts/iip3_tran_gain_4.md` records the fourth design. The IF amplifier meets its own gain and offset rows. `signoff run` on `mixer.toml` therefore ends SIGNOFF OPEN, and `gm.toml` and `quad.toml` end SIGNOFF PASS. The stretch rows are printed and gate nothing; the IIP2 stretch row is now met and the noise figure's is not. The project's review table is `doc/design_review.rst`.

### Quadrature pair

`signoff/mixer_iq.toml` judges `mixer_iq` with gm and quad extracted and `lodiv`, `iqbias` and the other blocks schematic. Its two locked rows are the I path's conversion gain at tt and the worse path's at every corner; the rest are the pair's own rows. The figures below come from the CI run timed below (`signoff run signoff/mixer_iq.toml`); `doc/design_notes.md` (Quadrature pair) gives the budget, the settling, the crossings and the divider's own figures, and the datasheet does not cover the pair yet.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Conversion gain, I path, HL | at least 10 dB | 16.44 | | | `iq_gain` |
| Conversion gain, worse path, HL | at least 10 dB | 16.44 | 16.49 | 16.25 | `iq_gain` |
| Gain error, Q over I | at most 0.2 dB | 0.0003 | 0.0002 | 0.001 | `iq_gain` |
| Phase error, Q lagging I by 90 degrees | within 1 degree | -0.007 | +0.008 | -0.001 | `iq_gain` |
| S11, 0.8 to 2.5 GHz, I quad held | at most -8 dB | -10.34 | -9.58 | -11.16 | `iq_s11` |
| Divider after a supply ramp, 1.64 / 5.04 GHz in | 2 | 2 / 2 | 2 / 2 | 2 / 2 | `lodiv` |
| Quad gate peak over VDD | at most 0.1 V | -0.26 | -0.26 | -0.32 | `iq_gain` |
| Overlap of adjacent phases above threshold | at most 3 % of the period | 2.11 | 0 | 2.52 | `iq_gain` |
| IF pair current over the single mixer's, I / Q | 0.9 to 1.1 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 | `iq_s11` |
| Supply power, HL / HG | at most 30 mW | 27.9 / 27.8 | | | `iq_gain`, `iq_power` |
| Quad gate peak in hold, LO running | at most 1.99 V | | | 1.85 | `iq_s11` |
| Quad gate peak over an assertion and a release of LO_HOLD, LO running | at most 1.99 V | 1.77 | 1.74 | 1.85 | `iq_hold` |
| Gate swing 80 to 100 ns after release, each phase | at least 1.2 V | 1.63 | 1.33 | 1.70 | `iq_hold` |

Every row is met. The nominal gain and phase errors are small because the two paths are identical in the schematic; the phase error over mismatch, the pair's two-tone rows and its own aux setting are not built yet and stand in `signoff/pending` (`iq_phase_mismatch`, `iq_two_tone`). With both quads running, c1 is 3.23 at tt against the single mixer's 2.61, so the single mixer's aux bias is not the pair's. The divider's pulses are 31.5 % wide at VDD/2 at 5.04 GHz at tt and its lines stop short of VDD at the slow corners; the gate levels of `iqbias` keep the overlap under its row, with 0.48 % to spare at ff_hot. At two crossings two own rows miss (`iq_crossings` in `signoff/pending`).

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
| `make two-tone` | the two-tone bench in both modes swept from -45 to -10 dBm a tone at the three corners, into `build/records/two_tone` |
| `make band` | the two-tone bench in both modes at RF of 0.8 to 2.4 GHz with the LO 20 MHz above, -20 dBm a tone, three corners, into `build/records/band` |
| `make s11-record` | the S11 curves at the three corners, into `build/records/s11` |
| `make records` | after `make phasors`, `make two-tone`, `make band` and `make s11-record`, `records/two_tone.csv`, `records/band.csv`, `doc/two_tone.png`, `doc/band.png` and `doc/s11.png` |
| `make layout-png` | `doc/gm_layout.png` and `doc/quad_layout.png` |
| `make phasors` | the Gm stage's, the aux's and the back end's IM3 as phasors from the model at the three corners, into `build/records/phasors` |
| `make aux-sweep` | the transistor two-tone in HL with the aux tail at 0.5 to 1.5 times its bias, at -25 and -20 dBm a tone, beside the model's null, at the three corners |
| `make iip3-samples` | the model's LIN_EN improvement over the 20 mismatch samples at tt, worst and spread |
| `make crossings-two-tone` | the two-tone in both modes at the four crossings |
| `signoff sim signoff/mixer.toml quad_two_tone --corner tt` | the quad and IF amplifier driven from a stand-in for the Gm stage |
| `signoff sim signoff/mixer.toml lobuf --corner tt` | the LO buffer alone |
| `make iq-gain` | `iq_gain` at the three corners, into `build/records/iq_gain` |
| `make iq-settle` | each path's gain and phase, the gate means and the IF inputs over successive IF periods from 0 to 700 ns, three corners |
| `make iq-if-corner` | `iq_gain` at a 2 MHz IF, one 500 ns period as the window, three corners |
| `make iq-crossings`, `make lodiv-crossings` | `iq_gain` and `lodiv` at the five crossings of `signoff/design/crossings_iq.toml` |
| `make lodiv-samples` | `lodiv` over the 20 mismatch samples at tt |
| `signoff sim signoff/mixer_iq.toml iq_budget --corner tt` | the pair with each block on its own supply, for the current budget |
| `signoff sim signoff/mixer_iq.toml iqbias_op --corner tt` | the four gate levels of `iqbias` against the switch threshold |
| `signoff sim signoff/design/crossings.toml BENCH --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high` | a bench at the crossings of the supply, temperature and passive ranges |

Every simulation target draws the layout first, so each works on a fresh clone. `make model` exits with an error even when every run finishes, because `signoff sim` judges the unmet `iip3_error` row at tt and reports `iip3_tran_gain` as not measured at ss_cold and ff_hot, where the bench runs no HG two-tone (`make two-tone` records both modes there).

## CI time

`.ci/run` on a clean clone with an empty HOME, on the 8-core development machine with nothing else running, passed on the commit that holds the LO lines at their gate nets' levels in hold (`7dd0ff1`): SIGNOFF PASS on `gm.toml`, `mixer_iq.toml` and `quad.toml`, SIGNOFF OPEN on `mixer.toml` (its one failing row, `iip3_error`, stands in `signoff/pending`), and the four planted faults of `mixer.toml`, the one of `mixer_iq.toml` and the one of `quad.toml` caught. It took 28.3 minutes of wall time and 162 CPU-minutes (9672 s user, 73 s system). `mixer.toml` took 771 s for its rows and 352 s for its faults, `mixer_iq.toml` 331 s and 39 s, and `quad.toml` 94 s and 96 s. On 2 cores that CPU time would take about 81 minutes, inside CI's 120 (an estimate; no 2-core run was made).

Wall time of each run inside that CI run, from the times of the files each run left in `build/signoff`. The configurations run one after another; within `mixer.toml` up to 15 ngspice runs shared the 8 cores while the model and iip2 jobs overlapped.

| Bench | Wall time a run in CI | Runs in CI |
|---|---|---|
| model (its fits, .ac, .noise and LO runs, and the two-tone and conv_gain transients it starts beside them: four ngspice runs at tt, three elsewhere) | 9.0 to 9.5 min | 3, and 1 more at tt for the fault `aux_gates_crossed` (5.8 min) |
| iip2 (one mismatch sample) | 1.4 to 3.2 min | 20 |
| conv_gain | 4.4 to 4.9 min in `mixer.toml`, 1.5 min in `quad.toml` | 3 in `mixer.toml`, 3 in `quad.toml` and 3 more for its fault |
| power | 3.3 min | 1 |
| hold (an assertion from the operating point and an assertion with a release) | 1.9 to 2.1 min | 3 |
| startup | 0.9 to 1.1 min | 3, and 3 more for each of two faults |
| ifamp_op | 0.2 to 0.3 min | 3 |
| s11, stability | under 0.1 min | 3 each, and s11 3 more for a fault |
| iq_gain | 4.8 to 5.0 min | 3 |
| iq_hold | 3.7 to 3.9 min | 3 |
| iq_power | 3.8 min | 1 |
| iq_s11 | 1.8 to 2.1 min | 3 |
| lodiv | 0.6 min | 3, and 3 more for its fault |

Each ngspice run takes one thread, so each bench's CPU time a run is close to its wall time above. Every bench's time limit is at least three times its wall time in that run: the model's 30 minutes against 9.5, the others' 30 minutes against at most 5.0. The run of the commit before the hold benches (`07c870f`, 21.3 minutes, 112 CPU-minutes) was made in an earlier session; in this one `iq_gain` at tt alone took 4.8 CPU-minutes against 4.3 then, so the machine ran about 10 % slower, and under CI's load every unchanged bench took 20 to 50 % longer than in that run. `hold`, now run at three corners with a release, and `iq_hold` add about 17 CPU-minutes. The pair's two-tone in both modes at tt (about 16 CPU-minutes then) and a 20-sample divider run (about 10) would bring this run to about 190 CPU-minutes, over the 170 aimed at, so they need a cheaper bench or a share of the existing ones before they are added.

# ophpdmixer datasheet

ophpdmixer is a double-balanced down-conversion mixer for SKY130, for RF from 0.8 to 2.5 GHz and a 20 MHz IF. A capacitive cross-coupled common-gate transconductor (gm) drives a passive switching quad, whose IF is buffered by a degenerated NMOS IF amplifier into the load. The LO is AC-coupled from 50 ohm into self-biased inverter chains, and a beta multiplier with start-up biases every block. LIN_EN selects high-linearity mode (HL, the NMOS post-distortion differential pair at the gm drains biased from its tail) or high-gain mode (HG, the tail off). The aux pair's IM3 is set against the transconductor's and the back end's, which point the same way, and its tail follows the master current. HL costs about 0.4 dB of gain.

Every figure below names the run that made it and its source:

- **extracted**: a transistor simulation with gm and quad drawn and extracted (capacitance only) and the other blocks schematic, as CI runs `signoff/mixer.toml`;
- **model**: the Python model in `model/`, whose fits, .ac and .noise runs use that same netlist at the corner;
- **schematic**: a block that is not drawn, named where a row judges it alone.

Corners are tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low).

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFP, RFN | input | RF, differential; DC path to VSS through the centre-tapped inductor |
| LOP, LON | input | LO, 0 dBm available, differential, AC-coupled inside |
| IFP, IFN | output | IF, differential |
| LIN_EN | input | 1 for HL, 0 for HG |
| LO_HOLD | input | 0 in operation; 1 holds the LOP switches on and the LON switches off, with the LO buffer's lines held at the levels of their gate nets, for test; the LO may keep running, and the buffer restarts 14 to 33 ns after release |
| VDD, VSS | supply | 1.71 to 1.89 V |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| RF source | 50 ohm, through a 1:1.41 balun (k 0.95, Q 20) in every testbench |
| LO | two antiphase sines of 0.447 V peak behind 50 ohm (0 dBm available) |
| RF and LO for the tables | RF 2.40 GHz, LO 2.42 GHz, IF 20 MHz |
| Load | each of IFP and IFN: 2 pF to VSS, and 1 kohm to VSS through 10 nF |
| Gain definition | differential IF amplitude over the available RF amplitude (half the 50 ohm source's open-circuit amplitude) |
| IIP3 | tones 1 MHz apart (2.400 and 2.401 GHz), worse of the two IM3 products, referred to the available power of one tone |
| IIP2 | tones at 2.395 and 2.415 GHz, so IM2 falls at 20 MHz, referred through the gain at 20 MHz |

## Performance

Runs:

- **CI**: `.ci/run` on a clean clone, which runs `signoff run` on `signoff/mixer.toml`, `signoff/gm.toml` and `signoff/quad.toml`. The worst and the least figure that it printed for every row of `mixer.toml` agree with the design runs below on the same netlists.
- **model**: the `model` bench (`make model`) runs the model and, beside it, the transistor two-tone at -20 dBm a tone (window 400 ns to 1.4 us), in HL at every corner and in HG at tt, where its improvement row is judged, and `conv_gain`'s deck at -30 dBm (window 400 to 500 ns), all on the extracted netlist. The model's figures below come from `make phasors`, which runs the same fits and `chain` in both modes at every corner, and the transistor two-tone figures from the same deck in both modes at -25, -20 and -15 dBm a tone at every corner (`signoff sim signoff/mixer.toml two_tone --corner tt,ss_cold,ff_hot --at ptone=-25,-20,-15 --at lin=1,0`); the noise estimate from `signoff sim signoff/mixer.toml model --corner tt`.
- **records**: the swept records (`make two-tone`, `make band`, `make aux-sweep`, `make iip3-samples`) and the curves made from them were run before the LO buffer's hold change and have not been rerun. Against them, the rerun two-tone at 2.4 GHz and -20 dBm moved HL IIP3 by at most 0.07 dB, HG IIP3 by at most 0.04 dB and each tone's gain by at most 0.10 dB.
- **iip2**: `signoff sim signoff/mixer.toml iip2 --corner tt --samples 20 --out build/records/iip2`, 20 fixed mismatch seeds, each sample with its own fits, .ac runs, operating point and LO run.
- **benches**: `signoff sim signoff/mixer.toml conv_gain s11 power startup stability ifamp_op hold --corner tt,ss_cold,ff_hot`.

### Specification rows

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Conversion gain, HL | at least 10 dB | 14.84 | 14.90 | 14.56 | extracted, `conv_gain` |
| S11, 0.8 to 2.5 GHz, quad held | at most -8 dB | -10.34 | -9.57 | -11.16 | extracted, `s11` |
| IIP3, HL | at least -2 dBm | +14.65 | +7.20 | +15.63 | model |
| IIP3 improvement from LIN_EN | at least 4 dB (tt) | 7.82 | 1.44 | 7.58 | model |
| IIP2, HL, worst of 20 samples | at least +35 dBm | +50.2 | | | model, iip2 |
| Supply power, HL / HG | at most 20 mW | 15.68 / 15.60 | | | extracted, `power` |
| Model gain against `conv_gain`'s run | at most 1.0 dB | 0.08 | 0.10 | 0.07 | model against extracted |
| DSB noise figure estimate (stretch) | at most 10 dB (tt) | **19.6** | | | model, unmet |
| IIP2, worst of 20 samples (stretch) | at least +45 dBm | +50.2 | | | model, iip2 |

Supply power at ss_cold and ff_hot, which the specification does not bound, is 10.55 / 10.50 and 23.66 / 23.54 mW (HL / HG, extracted, `signoff sim signoff/mixer.toml power --corner ss_cold,ff_hot`).

### Both modes

| Figure | Mode | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Conversion gain (dB) | HL | 14.93 | 15.00 | 14.63 | model |
| Conversion gain (dB) | HG | 15.30 | 15.31 | 15.07 | model |
| Conversion gain at -30 dBm (dB) | HL | 14.84 | 14.90 | 14.56 | extracted, `conv_gain` |
| Gain of one tone in the two-tone at -20 dBm a tone (dB) | HL | 14.86 | 14.91 | 14.58 | extracted, two-tone |
| Gain of one tone in the two-tone at -20 dBm a tone (dB) | HG | 15.16 | 15.15 | 14.96 | extracted, two-tone |
| IIP3 (dBm) | HL | +14.65 | +7.20 | +15.63 | model |
| IIP3 (dBm) | HG | +6.83 | +5.75 | +8.05 | model |
| IIP3, two-tone at -20 dBm a tone (dBm) | HL | +10.85 | +6.01 | +15.23 | extracted, two-tone |
| IIP3, two-tone at -20 dBm a tone (dBm) | HG | +6.20 | +4.03 | +7.83 | extracted, two-tone |
| Model IIP3 against the two-tone, magnitude (dB) | HL | **3.80** | 1.19 | 0.41 | model against extracted, unmet at tt |
| IIP3 improvement, two-tone at -20 dBm (dB) | | 4.65 | 1.98 | 7.39 | extracted, two-tone |
| IIP3 improvement, two-tone at -25 dBm (dB) | | 3.40 | 1.38 | 2.79 | extracted, two-tone |
| Shift of the model's improvement for aux terms 10 % stronger / weaker (dB) | | +0.44 / -3.23 | | | model, `model` at tt |
| Running c1, magnitude and phase (deg) | HL | 2.61, -16.8 | 2.34, -18.1 | 2.85, -15.0 | model |
| Supply power (mW) | HL / HG | 15.68 / 15.60 | 10.55 / 10.50 | 23.66 / 23.54 | extracted, `power` |

The model agrees with the transistors' conversion gain within 0.10 dB at every corner, and with their HL IIP3 within 1.19 dB at ss_cold and ff_hot but not at tt, where both sit near the aux's null and the transistors keep more residual IM3 (3.80 dB apart). The two-tone reads IIP3 at -20 dBm a tone. With the aux on, that level is no longer one at which every case grows 3:1 within 0.3 (HL at tt grows 3.40:1), and LIN_EN's improvement on the transistors falls from 4.65 dB at -20 dBm to 3.40 dB at -25 dBm (design notes, Two-tone level on the fourth design).

### Post-distortion

Run: `make phasors` (model) and, for the nulls, `make aux-sweep` (model and extracted, run before the LO buffer's hold change). The phasors are the IM3 of each share over its tone per available volt squared, with 180 degrees compressive; the magnitude is given as the IIP3 it alone would set.

| Lower product, HL | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm stage (dBm / deg) | +7.70 / 156 | +5.12 / 143 | +10.33 / 165 |
| Aux pair (dBm / deg) | +7.59 / -29 | +6.85 / -27 | +8.30 / -30 |
| Quad and IF amplifier (dBm / deg) | +13.22 / 104 | +7.52 / 23 | +12.48 / 152 |
| Aux tail current (uA) | 39.5 | 25.1 | 60.7 |
| Null of the tail current over the bias, model | 0.85 | 0.73 | 0.80 |
| Null of the tail current over the bias, transistors at -20 / -25 dBm a tone | 1.18 / 0.69 | 1.63 / 0.81 | 0.84 / 0.52 |

The tail follows the master current, so the model's null stays within 0.73 to 0.85 of the bias over the three corners and no trim is applied. Over the 20 mismatch samples at tt the model's improvement is 4.60 dB at worst, 7.52 dB on average, with a spread of 7.41 dB (`make iip3-samples`, a record; no row). The transistors' null moves with the tone level, because the aux gate swings about 1.2 n kT/q a tone at -20 dBm.

### Other rows

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Conversion gain with quad extracted alone | at least 10 dB | 15.25 | 15.42 | 14.88 | extracted quad, `signoff sim signoff/quad.toml conv_gain` |
| S11 with gm extracted alone | at most -8 dB | -10.33 | -9.57 | -11.15 | extracted gm, `signoff sim signoff/gm.toml s11` |
| Spread of the LO over the four quad gates | at most 2 % | 0.34 | 0.30 | 0.38 | extracted, `conv_gain` |
| Start-up, iref_ratio | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | schematic bias, `startup` |
| Master current after the ramp (uA) | at least 10 | 24.7 | 15.8 | 37.8 | schematic bias, `startup` |
| LO duty at a quad gate, sliced at its mean | 40 to 60 % | 50.6 | 51.3 | 49.2 | schematic lobuf, `startup` |
| LO swing at a quad gate, peak to peak (V) | at least 1.2 | 1.68 | 1.64 | 1.74 | schematic lobuf, `startup` |
| Largest quad gate voltage, LO_HOLD asserted, LO running (V) | at most 1.99 (ff_hot) | | | 1.89 | extracted, `hold` |
| Largest quad gate voltage over an assertion and a release of LO_HOLD, LO running (V) | at most 1.99 | 1.80 | 1.71 | 1.89 | extracted, `hold` |
| Smaller quad gate swing 80 to 100 ns after LO_HOLD is released (V) | at least 1.2 | 1.66 | 1.65 | 1.68 | extracted, `hold` |
| Beta-multiplier loop gain | at most -2 dB | -4.35 | -4.79 | -3.92 | schematic bias, `stability` |
| LO self-bias phase margin | at least 45 deg | 87.3 | 82.8 | 91.2 | schematic lobuf, `stability` |
| Switch held on / off, Vgs - Vth (V) | at least 0.5 / at most -0.3 | 0.93 / -0.86 | 0.78 / -0.93 | 1.08 / -0.81 | extracted, `s11` |
| Main current over eleven replicas | 0.9 to 1.1 | 1.02 | 1.01 | 1.08 | extracted, `s11` |
| IF amplifier headroom (mV) | at least 50 | 106.1 | 66.0 | 156.4 | schematic ifamp, `ifamp_op` |
| IF amplifier gain at 20 MHz (dB) | at least 7 | 7.44 | 7.28 | 7.53 | schematic ifamp, `ifamp_op` |
| IIP3, HL, two-tone | at least -2 dBm | +10.85 | +6.01 | +15.23 | extracted, `model` |
| IIP3 improvement, two-tone | at least 4 dB (tt) | 4.65 | | | extracted, `model` |
| Model IIP3 against the two-tone | at most 1.5 dB | **3.80** | 1.19 | 0.41 | model, unmet |
| IF output offset, worst of 20 samples | at most 56 mV | 33.4 | | | extracted, iip2 |
| LO duty error at the four quad gates, worst of 20 samples | at most 10 % | 1.80 | | | extracted, iip2 |

The quad gate peaks at 1.70, 1.73 and 1.68 V in operation (`conv_gain`), under VDD + 0.1 V at every corner. With LO_HOLD asserted LOA is held high and LOB low, the levels of the gate nets behind them, and after release the buffer restarts 14 to 33 ns later, once VGQA has fallen back toward its running level, so no quad gate rises above the peak it reaches in hold (`hold`: 1.80, 1.71 and 1.89 V at tt, ss_cold and ff_hot over an assertion and a release).

## IIP2 over mismatch

Run: iip2 (model, 20 samples), the iip2 bench of `signoff run signoff/mixer.toml` on the commit of this datasheet. Each term is the IIP2 that the mixer would have with that mechanism alone; the terms add as phasors. The offset is the IF output's differential DC offset at the operating point, and the duty error the worst of the four quad gates over the sample's LO run (transistors, extracted).

| Sample | IIP2 (dBm) | Gm stage | Switches | IF amplifier | Offset (mV) | Common mode to differential at 20 MHz (dB) | LO duty error (%) |
|---|---|---|---|---|---|---|---|
| 1 | +65.1 | +64.1 | +62.5 | +62.3 | -2.0 | -51.9 | 1.34 |
| 2 | +69.7 | +68.0 | +81.6 | +75.5 | -0.2 | -56.3 | 1.37 |
| 3 | +54.5 | +65.8 | +72.8 | +58.6 | -12.7 | -53.6 | 1.50 |
| 4 | **+50.2** | +64.0 | +64.1 | +53.0 | -29.8 | -51.5 | 1.16 |
| 5 | +66.6 | +82.8 | +87.0 | +66.0 | +8.2 | -70.0 | 1.54 |
| 6 | +53.5 | +69.9 | +61.8 | +58.6 | +21.1 | -58.4 | 1.14 |
| 7 | +53.4 | +62.6 | +66.7 | +60.5 | +6.3 | -51.6 | 1.20 |
| 8 | +61.9 | +70.1 | +84.2 | +66.7 | -2.0 | -58.7 | 1.75 |
| 9 | +71.8 | +63.6 | +62.0 | +59.9 | -10.4 | -51.4 | 1.20 |
| 10 | +55.7 | +67.7 | +61.7 | +65.1 | +9.3 | -54.9 | 1.08 |
| 11 | +55.9 | +67.6 | +82.3 | +58.8 | +16.5 | -56.3 | 1.33 |
| 12 | +56.3 | +63.1 | +81.2 | +58.9 | +8.8 | -49.7 | 1.40 |
| 13 | +66.3 | +71.0 | +90.0 | +73.4 | -5.4 | -58.3 | 0.83 |
| 14 | +70.8 | +68.8 | +69.3 | +71.1 | -4.2 | -56.9 | 1.80 |
| 15 | +57.8 | +69.4 | +80.2 | +61.0 | -8.4 | -57.4 | 1.36 |
| 16 | +53.7 | +60.3 | +64.1 | +52.6 | -33.4 | -48.8 | 1.55 |
| 17 | +64.0 | +74.9 | +69.5 | +73.0 | -2.3 | -62.7 | 1.11 |
| 18 | +51.9 | +66.5 | +66.2 | +54.2 | -23.9 | -55.8 | 1.37 |
| 19 | +62.7 | +71.0 | +62.2 | +81.4 | +1.0 | -59.6 | 1.48 |
| 20 | +55.7 | +78.1 | +69.3 | +58.4 | -13.1 | -65.4 | 1.50 |

The worst sample (4) has IIP2 of +50.2 dBm, set mostly by the IF amplifier's term (+53.0 dBm), and meets both +35 dBm and the +45 dBm stretch row. The largest IF output offset is -33.4 mV (sample 16), against the 56 mV row. The draws follow the netlist's devices, so sample numbers do not carry over from earlier designs.

## Noise estimate

Run: `signoff sim signoff/mixer.toml model --corner tt`. ngspice has no periodic noise analysis, so the DSB noise figure is an estimate: the Gm stage's Thevenin noise at the quad input (.noise with the switches off) at the RF, image and LO-harmonic sidebands, converted by the model's quad, plus the back end's output noise from .noise at 20 MHz with LO_HOLD asserted. The source is the port's 50 ohm in both sidebands of f_LO.

| Share of the output noise (%) | tt |
|---|---|
| Source, both sidebands | 1.1 |
| Gm stage and bench balun | 3.0 |
| LO harmonic sidebands, both sidebands of 3 and 5 f_LO | 0.3 |
| Quad and IF amplifier (back end) | 95.6 |
| DSB noise figure (dB) | 19.6 |

The back end dominates, and the estimate misses the 10 dB stretch row. The run for this datasheet was made at tt alone; CI runs the same bench at every corner.

## Curves

![Two-tone sweep](two_tone.png)

Output tone and worse IM3 product against input power per tone, both modes, three corners (`make two-tone`, extracted; table in `records/two_tone.csv`). The lines are the model's small-signal gain and IIP3 at each corner (`make phasors`). Below -30 dBm the transistors' products stop falling and sit near -92 dBm at the output, a component that the LO buffer's drive sets and whose stage was not found (design notes, Two-tone level), so the low-level points are not the mixer's small-signal IM3. In HL that floor is reached by -30 dBm at tt and ff_hot, and above -20 dBm the aux's fifth order bends the products, so HL's IIP3 varies with the level (design notes, Two-tone level on the fourth design). The rows read IIP3 at -20 dBm a tone.

![Band](band.png)

Conversion gain and IIP3 against RF with the LO 20 MHz above, at -20 dBm a tone, three corners (`make band`, extracted; table in `records/band.csv`). Each cell gives gain HL / HG (dB), then IIP3 HL / HG (dBm).

| RF (GHz) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.8 | 14.80 / 15.16, +10.42 / +6.95 | 14.59 / 14.88, +13.84 / +5.72 | 14.57 / 15.01, +9.85 / +8.13 |
| 1.2 | 15.13 / 15.48, +12.55 / +6.40 | 15.10 / 15.37, +11.71 / +4.53 | 14.87 / 15.29, +10.53 / +7.89 |
| 1.6 | 15.11 / 15.44, +14.80 / +5.88 | 15.16 / 15.42, +7.09 / +3.47 | 14.84 / 15.25, +11.92 / +7.74 |
| 2.0 | 14.97 / 15.29, +11.52 / +5.79 | 15.08 / 15.33, +5.57 / +3.28 | 14.68 / 15.08, +13.62 / +7.72 |
| 2.4 | 14.78 / 15.09, +10.92 / +6.23 | 14.93 / 15.16, +6.03 / +4.06 | 14.48 / 14.87, +15.23 / +7.87 |

LIN_EN improves IIP3 at every frequency and corner of the band, by 1.7 to 8.9 dB. HL is at its lowest at ss_cold from 1.6 to 2.4 GHz.

![S11](s11.png)

S11 at the 50 ohm port with LO_HOLD asserted (`make s11-record`, extracted).

## Layout

gm (91.8 by 50.6 um) and quad (117.7 by 52.0 um) are drawn by `layout/gm.tcl` and `layout/quad.tcl`, pass DRC and LVS in `signoff/gm.toml` and `signoff/quad.toml`, and are simulated extracted. The inductor, the IF amplifier, the LO buffer and the bias stay schematic with estimated wire loads.

![gm](gm_layout.png)

![quad](quad_layout.png)

## Open rows

These stand in `signoff/pending` with their figures:

- `iip3_error`: the model's HL IIP3 against the two-tone, 3.80 dB at tt against 1.5 dB. Both sit near the aux's null, where the transistors keep about 0.8 per V^2 of IM3 in quadrature that the model does not have.
- `aux_null`: the model's null of the aux current (0.85 of the bias at tt) is not within 10 % of the transistors' (1.18 at -20 dBm, 0.69 at -25 dBm a tone).
- `two_tone_level`: at -20 dBm a tone HL at tt grows 3.40:1, and the transistors' improvement reads 3.40 dB at -25 dBm against 4.65 dB at -20 dBm.
- `main_current` at the crossing ff, 1.89 V, 85 C, passives high (1.21 against 1.1), with one recorded attempt.

The fourth design of the aux is recorded in `doc/attempts/iip3_tran_gain_4.md`. The stretch rows (noise figure, IIP2 at +45 dBm) are printed and gate nothing.

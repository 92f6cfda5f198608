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
| LO_HOLD | input | 0 in operation; 1 holds the LOP switches on and the LON switches off and stops the LO buffer's drive to the quad, for test; the LO may keep running |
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
- **model**: the `model` bench (`make model`) runs the model and, beside it, the transistor two-tone at -20 dBm a tone (window 400 ns to 1.4 us), in HL at every corner and in HG at tt, where its improvement row is judged, and `conv_gain`'s deck at -30 dBm (window 400 to 500 ns), all on the extracted netlist. The model's figures below come from `make phasors`, which runs the same fits and `chain` in both modes at every corner, and the transistor two-tone figures from `make two-tone` (`records/two_tone.csv`), the same deck at the same level; the noise estimate from `signoff sim signoff/mixer.toml model --corner tt`.
- **iip2**: `signoff sim signoff/mixer.toml iip2 --corner tt --samples 20 --out build/records/iip2`, 20 fixed mismatch seeds, each sample with its own fits, .ac runs, operating point and LO run.
- **benches**: `signoff sim signoff/mixer.toml conv_gain s11 power startup stability ifamp_op hold --corner tt,ss_cold,ff_hot`.

### Specification rows

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Conversion gain, HL | at least 10 dB | 14.77 | 14.92 | 14.47 | extracted, `conv_gain` |
| S11, 0.8 to 2.5 GHz, quad held | at most -8 dB | -10.34 | -9.57 | -11.16 | extracted, `s11` |
| IIP3, HL | at least -2 dBm | +14.56 | +7.19 | +15.16 | model |
| IIP3 improvement from LIN_EN | at least 4 dB (tt) | 7.71 | 1.40 | 7.11 | model |
| IIP2, HL, worst of 20 samples | at least +35 dBm | +50.3 | | | model, iip2 |
| Supply power, HL / HG | at most 20 mW | 15.55 / 15.47 | | | extracted, `power` |
| Model gain against `conv_gain`'s run | at most 1.0 dB | 0.09 | 0.10 | 0.08 | model against extracted |
| DSB noise figure estimate (stretch) | at most 10 dB (tt) | **19.6** | | | model, unmet |
| IIP2, worst of 20 samples (stretch) | at least +45 dBm | +50.3 | | | model, iip2 |

Supply power at ss_cold and ff_hot, which the specification does not bound, is 10.48 / 10.43 and 23.48 / 23.36 mW (HL / HG, extracted, `power`).

### Both modes

| Figure | Mode | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Conversion gain (dB) | HL | 14.85 | 15.02 | 14.55 | model |
| Conversion gain (dB) | HG | 15.22 | 15.32 | 14.99 | model |
| Conversion gain at -30 dBm (dB) | HL | 14.77 | 14.92 | 14.47 | extracted, `conv_gain` |
| Gain of one tone in the two-tone at -20 dBm a tone (dB) | HL | 14.78 | 14.92 | 14.48 | extracted, `make two-tone` |
| Gain of one tone in the two-tone at -20 dBm a tone (dB) | HG | 15.09 | 15.16 | 14.87 | extracted, `make two-tone` |
| IIP3 (dBm) | HL | +14.56 | +7.19 | +15.16 | model |
| IIP3 (dBm) | HG | +6.85 | +5.78 | +8.05 | model |
| IIP3, two-tone at -20 dBm a tone (dBm) | HL | +10.92 | +6.03 | +15.23 | extracted, `make two-tone` |
| IIP3, two-tone at -20 dBm a tone (dBm) | HG | +6.23 | +4.06 | +7.87 | extracted, `make two-tone` |
| Model IIP3 against the two-tone, magnitude (dB) | HL | **3.64** | 1.16 | 0.07 | model against extracted, unmet at tt |
| IIP3 improvement, two-tone at -20 dBm (dB) | | 4.69 | 1.97 | 7.36 | extracted, `make two-tone` |
| IIP3 improvement, two-tone at -25 dBm (dB) | | 3.43 | 1.38 | 2.84 | extracted, `make two-tone` |
| Shift of the model's improvement for aux terms 10 % stronger / weaker (dB) | | +1.38 / -3.22 | | | model, `model` at tt |
| Running c1, magnitude and phase (deg) | HL | 2.59, -16.6 | 2.34, -18.2 | 2.83, -14.8 | model |
| Supply power (mW) | HL / HG | 15.55 / 15.47 | 10.48 / 10.43 | 23.48 / 23.36 | extracted, `power` |

The model agrees with the transistors' conversion gain within 0.10 dB at every corner, and with their HL IIP3 within 1.16 dB at ss_cold and ff_hot but not at tt, where both sit near the aux's null and the transistors keep more residual IM3 (3.64 dB apart). The two-tone reads IIP3 at -20 dBm a tone. With the aux on, that level is no longer one at which every case grows 3:1 within 0.3 (HL at tt grows 3.40:1), and LIN_EN's improvement on the transistors falls from 4.69 dB at -20 dBm to 3.43 dB at -25 dBm (design notes, Two-tone level on the fourth design).

### Post-distortion

Run: `make phasors` and `make aux-sweep` (model and extracted). The phasors are the IM3 of each share over its tone per available volt squared, with 180 degrees compressive; the magnitude is given as the IIP3 it alone would set.

| Lower product, HL | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm stage (dBm / deg) | +7.71 / 156 | +5.12 / 143 | +10.33 / 165 |
| Aux pair (dBm / deg) | +7.69 / -29 | +6.84 / -27 | +8.41 / -30 |
| Quad and IF amplifier (dBm / deg) | +13.55 / 107 | +7.47 / 22 | +12.52 / 156 |
| Aux tail current (uA) | 39.5 | 25.1 | 60.7 |
| Null of the tail current over the bias, model | 0.85 | 0.73 | 0.80 |
| Null of the tail current over the bias, transistors at -20 / -25 dBm a tone | 1.18 / 0.69 | 1.63 / 0.81 | 0.84 / 0.52 |

The tail follows the master current, so the model's null stays within 0.73 to 0.85 of the bias over the three corners and no trim is applied. Over the 20 mismatch samples at tt the model's improvement is 4.60 dB at worst, 7.52 dB on average, with a spread of 7.41 dB (`make iip3-samples`; no row). The transistors' null moves with the tone level, because the aux gate swings about 1.2 n kT/q a tone at -20 dBm.

### Other rows

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Conversion gain with quad extracted alone | at least 10 dB | 15.17 | 15.43 | 14.79 | extracted quad, `signoff sim signoff/quad.toml conv_gain` |
| S11 with gm extracted alone | at most -8 dB | -10.33 | -9.57 | -11.15 | extracted gm, `signoff sim signoff/gm.toml s11` |
| Spread of the LO over the four quad gates | at most 2 % | 0.34 | 0.30 | 0.38 | extracted, `conv_gain` |
| Start-up, iref_ratio | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | schematic bias, `startup` |
| Master current after the ramp (uA) | at least 10 | 24.7 | 15.8 | 37.8 | schematic bias, `startup` |
| LO duty at a quad gate, sliced at its mean | 40 to 60 % | 49.4 | 50.5 | 49.3 | schematic lobuf, `startup` |
| LO swing at a quad gate, peak to peak (V) | at least 1.2 | 1.68 | 1.65 | 1.74 | schematic lobuf, `startup` |
| Largest quad gate voltage, LO_HOLD asserted, LO running (V) | at most 1.99 (ff_hot) | | | 1.89 | extracted, `hold` |
| Beta-multiplier loop gain | at most -2 dB | -4.35 | -4.79 | -3.92 | schematic bias, `stability` |
| LO self-bias phase margin | at least 45 deg | 87.4 | 82.9 | 91.3 | schematic lobuf, `stability` |
| Switch held on / off, Vgs - Vth (V) | at least 0.5 / at most -0.3 | 0.93 / -0.86 | 0.78 / -0.93 | 1.08 / -0.81 | extracted, `s11` |
| Main current over eleven replicas | 0.9 to 1.1 | 1.02 | 1.01 | 1.08 | extracted, `s11` |
| IF amplifier headroom (mV) | at least 50 | 106.1 | 66.0 | 156.4 | schematic ifamp, `ifamp_op` |
| IF amplifier gain at 20 MHz (dB) | at least 7 | 7.44 | 7.28 | 7.53 | schematic ifamp, `ifamp_op` |
| IIP3, HL, two-tone | at least -2 dBm | +10.92 | +6.03 | +15.23 | extracted, `make two-tone` |
| IIP3 improvement, two-tone | at least 4 dB (tt) | 4.69 | | | extracted, `make two-tone` |
| Model IIP3 against the two-tone | at most 1.5 dB | **3.64** | 1.16 | 0.07 | model, unmet |
| IF output offset, worst of 20 samples | at most 56 mV | 33.0 | | | extracted, iip2 |
| LO duty error at the four quad gates, worst of 20 samples | at most 10 % | 2.10 | | | extracted, iip2 |

The quad gate peaks at 1.70, 1.74 and 1.68 V in operation (`conv_gain`), under VDD + 0.1 V at every corner.

## IIP2 over mismatch

Run: iip2 (model, 20 samples), `signoff sim signoff/mixer.toml iip2 --corner tt --samples 20`, on the commit of this datasheet. Each term is the IIP2 that the mixer would have with that mechanism alone; the terms add as phasors. The offset is the IF output's differential DC offset at the operating point, and the duty error the worst of the four quad gates over the sample's LO run (transistors, extracted).

| Sample | IIP2 (dBm) | Gm stage | Switches | IF amplifier | Offset (mV) | Common mode to differential at 20 MHz (dB) | LO duty error (%) |
|---|---|---|---|---|---|---|---|
| 1 | +64.2 | +63.1 | +61.3 | +61.2 | -1.7 | -51.6 | 1.56 |
| 2 | +70.5 | +68.2 | +83.1 | +76.3 | -0.4 | -56.3 | 1.86 |
| 3 | +53.6 | +64.1 | +69.8 | +58.6 | -11.9 | -53.3 | 1.72 |
| 4 | **+50.3** | +64.0 | +64.3 | +53.1 | -29.4 | -51.4 | 1.56 |
| 5 | +67.5 | +81.3 | +81.3 | +66.1 | +8.0 | -69.9 | 1.41 |
| 6 | +53.3 | +71.5 | +61.7 | +58.0 | +22.3 | -59.5 | 1.68 |
| 7 | +52.4 | +61.7 | +66.0 | +59.4 | +6.7 | -51.4 | 1.55 |
| 8 | +61.0 | +69.9 | +75.9 | +67.2 | -2.1 | -58.8 | 1.99 |
| 9 | +73.6 | +63.5 | +61.4 | +60.0 | -10.5 | -51.4 | 1.32 |
| 10 | +55.5 | +66.7 | +61.0 | +66.0 | +8.9 | -54.8 | 1.98 |
| 11 | +56.1 | +69.5 | +81.8 | +58.6 | +17.4 | -57.1 | 1.76 |
| 12 | +54.9 | +60.4 | +81.6 | +58.8 | +5.9 | -49.2 | 1.54 |
| 13 | +65.0 | +69.8 | +93.7 | +71.9 | -5.6 | -58.1 | 1.38 |
| 14 | +70.4 | +68.7 | +69.1 | +71.0 | -4.2 | -56.8 | 2.10 |
| 15 | +58.4 | +70.9 | +82.3 | +61.1 | -8.6 | -57.6 | 1.74 |
| 16 | +54.1 | +60.1 | +62.9 | +52.7 | -33.0 | -48.7 | 1.75 |
| 17 | +64.0 | +77.5 | +69.0 | +73.0 | -2.6 | -63.3 | 1.51 |
| 18 | +52.4 | +69.8 | +65.9 | +54.6 | -24.9 | -57.1 | 1.52 |
| 19 | +64.0 | +72.5 | +63.8 | +84.8 | +1.2 | -60.0 | 1.55 |
| 20 | +55.2 | +76.9 | +69.4 | +57.8 | -12.9 | -65.1 | 1.62 |

The worst sample (4) has IIP2 of +50.3 dBm, set mostly by the IF amplifier's term (+53.1 dBm), and meets both +35 dBm and the +45 dBm stretch row. The largest IF output offset is -33.0 mV (sample 16), against the 56 mV row. The draws follow the netlist's devices, so sample numbers do not carry over from earlier designs.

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

- `iip3_error`: the model's HL IIP3 against the two-tone, 3.64 dB at tt against 1.5 dB. Both sit near the aux's null, where the transistors keep about 0.8 per V^2 of IM3 in quadrature that the model does not have.
- `aux_null`: the model's null of the aux current (0.85 of the bias at tt) is not within 10 % of the transistors' (1.18 at -20 dBm, 0.69 at -25 dBm a tone).
- `two_tone_level`: at -20 dBm a tone HL at tt grows 3.40:1, and the transistors' improvement reads 3.43 dB at -25 dBm against 4.69 dB at -20 dBm.
- `main_current` at the crossing ff, 1.89 V, 85 C, passives high (1.21 against 1.1), with one recorded attempt.

The fourth design of the aux is recorded in `doc/attempts/iip3_tran_gain_4.md`. The stretch rows (noise figure, IIP2 at +45 dBm) are printed and gate nothing.

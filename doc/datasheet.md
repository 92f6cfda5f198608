# ophpdmixer datasheet

ophpdmixer is a double-balanced down-conversion mixer for SKY130, for RF from 0.8 to 2.5 GHz and a 20 MHz IF. A capacitive cross-coupled common-gate transconductor (gm) drives a passive switching quad, whose IF is buffered by a degenerated NMOS IF amplifier into the load. The LO is AC-coupled from 50 ohm into self-biased inverter chains, and a beta multiplier with start-up biases every block. LIN_EN selects high-linearity mode (HL, the PMOS post-distortion pair at the gm drains biased) or high-gain mode (HG, that pair off). On this circuit the two modes differ by under 0.6 dB in IIP3 and by about 0.5 dB in gain, because the post-distortion pair cannot cancel the transconductor's distortion (see the design notes).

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
- **model**: `make model`, which is `signoff sim signoff/mixer.toml model --corner tt,ss_cold,ff_hot --out build/model`. The bench runs the model and, beside it, the transistor two-tone at -20 dBm a tone (window 400 ns to 1.4 us), in HL at every corner and in HG at tt, where its improvement row is judged, and `conv_gain`'s deck at -30 dBm (window 400 to 500 ns), all on the extracted netlist. The HG two-tone figures at ss_cold and ff_hot below were read from this bench before it stopped running HG there; the same deck at the same level in `make two-tone` (`records/two_tone.csv`, -20 dBm) gives them to every printed digit.
- **iip2**: `signoff sim signoff/mixer.toml iip2 --corner tt --samples 20 --out build/records/iip2`, 20 fixed mismatch seeds, each sample with its own fits, .ac runs, operating point and LO run.
- **benches**: `signoff sim signoff/mixer.toml conv_gain s11 power startup stability ifamp_op hold --corner tt,ss_cold,ff_hot`.

### Specification rows

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Conversion gain, HL | at least 10 dB | 12.96 | 12.76 | 12.94 | extracted, `conv_gain` |
| S11, 0.8 to 2.5 GHz, quad held | at most -8 dB | -10.35 | -9.58 | -11.18 | extracted, `s11` |
| IIP3, HL | at least -2 dBm | +5.72 | +3.34 | +7.34 | model |
| IIP3 improvement from LIN_EN | at least 4 dB (tt) | **-0.07** | -0.39 | +0.38 | model, unmet |
| IIP2, HL, worst of 20 samples | at least +35 dBm | +40.6 | | | model, iip2 |
| Supply power, HL / HG | at most 20 mW | 14.02 / 13.96 | | | extracted, `power` |
| Model gain against `conv_gain`'s run | at most 1.0 dB | 0.08 | 0.08 | 0.07 | model against extracted, model |
| DSB noise figure estimate (stretch) | at most 10 dB (tt) | **19.1** | 18.4 | 19.9 | model, unmet |
| IIP2, worst of 20 samples (stretch) | at least +45 dBm | **+40.6** | | | model, iip2, unmet |

Supply power at ss_cold and ff_hot, which the specification does not bound, is 9.59 / 9.56 and 20.95 / 20.83 mW (HL / HG, extracted, `power`).

### Both modes

| Figure | Mode | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Conversion gain (dB) | HL | 13.03 | 12.84 | 13.01 | model |
| Conversion gain (dB) | HG | 13.55 | 13.22 | 13.69 | model |
| Conversion gain at -30 dBm (dB) | HL | 12.96 | 12.76 | 12.94 | extracted, model (`conv_gain`'s deck) |
| Gain of one tone in the two-tone at -20 dBm a tone (dB) | HL | 12.89 | 12.66 | 12.90 | extracted, model |
| Gain of one tone in the two-tone at -20 dBm a tone (dB) | HG | 13.41 | 13.04 | 13.56 | extracted, model (tt), `make two-tone` |
| IIP3 (dBm) | HL | +5.72 | +3.34 | +7.34 | model |
| IIP3 (dBm) | HG | +5.79 | +3.72 | +6.95 | model |
| IIP3, two-tone at -20 dBm a tone (dBm) | HL | +5.61 | +3.01 | +7.42 | extracted, model |
| IIP3, two-tone at -20 dBm a tone (dBm) | HG | +5.55 | +3.37 | +6.88 | extracted, model (tt), `make two-tone` |
| Model IIP3 against the two-tone, magnitude (dB) | HL | 0.11 | 0.33 | 0.08 | model against extracted, model |
| IIP3 improvement, two-tone (dB) | | +0.06 | -0.36 | +0.54 | extracted, model (tt), `make two-tone` |
| Shift of the improvement for aux current +10 % / -10 % (dB) | | -0.02 / +0.02 | -0.04 / +0.04 | +0.00 / -0.00 | model |
| Running c1, magnitude and phase (deg) | HL | 2.58, -15.3 | 2.36, -16.6 | 2.80, -13.8 | model |
| Running c1, magnitude and phase (deg) | HL | 2.54, -15.5 | 2.29, -16.2 | 2.77, -14.1 | extracted, model (two-tone) |
| Supply power (mW) | HL / HG | 14.02 / 13.96 | 9.59 / 9.56 | 20.95 / 20.83 | extracted, `power` |

The model agrees with the transistors' conversion gain within 0.08 dB and with their HL IIP3 within 0.33 dB at every corner. The two-tone reads IIP3 at -20 dBm a tone, the only level of the swept record at which the products grow 3:1 within 0.3 over 10 dB at every corner (design notes, Two-tone level); its tone gain there is about 0.1 dB below the small-signal gain.

### Stage breakdown from the model, HL

Each share is the IIP3 that the mixer would have with that mechanism alone, referred to the port. The shares add as phasors.

| Share (dBm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm stage, at the IF output | +7.37 | +4.51 | +10.40 |
| Switches' cubic terms | +14.19 | +13.68 | +14.97 |
| Switches' g2 on the Gm stage's common-mode second order | +18.54 | +15.50 | +23.47 |
| IF amplifier | +11.80 | +9.86 | +11.33 |
| Whole mixer | +5.72 | +3.34 | +7.34 |
| IM3 at the drains, against the drain fundamental | +8.34 | +5.02 | +11.93 |

### Other rows

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Conversion gain with quad extracted alone | at least 10 dB | 13.40 | 13.32 | 13.29 | extracted quad, CI `quad.toml` |
| S11 with gm extracted alone | at most -8 dB | -10.35 | -9.58 | -11.18 | extracted gm, CI `gm.toml` |
| Spread of the LO over the four quad gates | at most 2 % | 0.34 | 0.30 | 0.38 | extracted quad, CI `quad.toml` |
| Start-up, iref_ratio | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | schematic bias, `startup` |
| Master current after the ramp (uA) | at least 10 | 24.7 | 15.8 | 37.8 | schematic bias, `startup` |
| LO duty at a quad gate, sliced at its mean | 40 to 60 % | 49.4 | 50.2 | 49.3 | schematic lobuf, `startup` |
| LO swing at a quad gate, peak to peak (V) | at least 1.2 | 1.68 | 1.65 | 1.74 | schematic lobuf, `startup` |
| Largest quad gate voltage, LO_HOLD asserted, LO running (V) | at most 1.99 (ff_hot) | 1.80 | 1.71 | 1.89 | extracted, `hold` |
| Beta-multiplier loop gain | at most -2 dB | -4.35 | -4.79 | -3.92 | schematic bias, `stability` |
| LO self-bias phase margin | at least 45 deg | 87.4 | 82.9 | 91.3 | schematic lobuf, `stability` |
| Switch held on / off, Vgs - Vth (V) | at least 0.5 / at most -0.3 | 0.93 / -0.86 | 0.78 / -0.93 | 1.08 / -0.81 | extracted, `s11` |
| Main current over eleven replicas | 0.9 to 1.1 | 1.03 | 1.01 | 1.09 | extracted, `s11` |
| IF amplifier headroom (mV) | at least 50 | 96.7 | 60.2 | 138.9 | schematic ifamp, `ifamp_op` |
| IF amplifier gain at 20 MHz (dB) | at least 7 | **5.64** | **4.98** | **6.15** | schematic ifamp, `ifamp_op`, unmet |
| IIP3, HL, two-tone | at least -2 dBm | +5.61 | +3.01 | +7.42 | extracted, model |
| IIP3 improvement, two-tone | at least 4 dB (tt) | **+0.06** | | | extracted, model, unmet |
| Model IIP3 against the two-tone | at most 1.5 dB | 0.11 | 0.33 | 0.08 | model |
| IF output offset, worst of 20 samples | at most 56 mV | **70.5** | | | extracted, iip2, unmet |
| LO duty error at the four quad gates, worst of 20 samples | at most 10 % | 2.08 | | | extracted, iip2 |

The quad gate peaks at 1.70, 1.74 and 1.68 V in operation (`conv_gain`), under VDD + 0.1 V at every corner.

## IIP2 over mismatch

Run: iip2 (model, 20 samples). Each term is the IIP2 that the mixer would have with that mechanism alone; the terms add as phasors. The offset is the IF output's differential DC offset at the operating point, and the duty error the worst of the four quad gates over the sample's LO run (transistors, extracted).

| Sample | IIP2 (dBm) | Gm stage | Switches | IF amplifier | Offset (mV) | Common mode to differential at 20 MHz (dB) | LO duty error (%) |
|---|---|---|---|---|---|---|---|
| 1 | +51.2 | +72.3 | +64.9 | +53.2 | -22.2 | -62.9 | 1.82 |
| 2 | +46.2 | +58.2 | +86.8 | +47.5 | -32.4 | -48.2 | 1.33 |
| 3 | +59.5 | +62.5 | +61.2 | +56.4 | -5.9 | -52.0 | 1.72 |
| 4 | +62.8 | +67.5 | +83.1 | +69.3 | -2.5 | -55.9 | 1.65 |
| 5 | +52.7 | +62.2 | +79.3 | +54.3 | -19.9 | -51.0 | 1.84 |
| 6 | +53.4 | +67.4 | +70.8 | +55.8 | +18.6 | -56.0 | 1.67 |
| 7 | +44.0 | +62.0 | +56.2 | +47.4 | +42.6 | -49.8 | 1.68 |
| 8 | +52.3 | +62.0 | +68.6 | +52.5 | -15.6 | -50.9 | 1.42 |
| 9 | +73.6 | +67.4 | +57.6 | +56.8 | -20.8 | -56.5 | 1.56 |
| 10 | +63.0 | +64.2 | +76.3 | +68.7 | +1.6 | -52.7 | 1.73 |
| 11 | +51.5 | +68.4 | +64.7 | +54.7 | +15.4 | -56.9 | 2.08 |
| 12 | +48.2 | +63.2 | +75.6 | +48.0 | +26.5 | -52.4 | 1.56 |
| 13 | +47.9 | +83.8 | +73.9 | +48.4 | +13.5 | -74.0 | 1.35 |
| 14 | +56.9 | +69.7 | +64.9 | +55.1 | -8.7 | -57.0 | 1.68 |
| 15 | +54.6 | +68.0 | +87.7 | +55.4 | -12.5 | -55.5 | 1.22 |
| 16 | +61.2 | +70.0 | +62.9 | +74.7 | +2.4 | -58.9 | 1.59 |
| 17 | **+40.6** | +53.3 | +76.5 | +41.7 | -70.5 | -42.4 | 1.57 |
| 18 | +58.9 | +65.4 | +64.9 | +56.5 | -15.0 | -52.9 | 1.80 |
| 19 | +53.3 | +64.0 | +63.5 | +59.3 | +12.6 | -52.4 | 1.99 |
| 20 | +57.1 | +66.6 | +91.8 | +59.0 | -11.4 | -55.1 | 2.01 |

The IF amplifier's term sets the worst samples, and it follows the IF output offset: sample 17 has the largest offset (-70.5 mV, which misses the offset row) and the lowest IIP2. The worst sample meets +35 dBm by 5.6 dB and misses the +45 dBm stretch row.

## Noise estimate

Run: model at tt. ngspice has no periodic noise analysis, so the DSB noise figure is an estimate: the Gm stage's Thevenin noise at the quad input (.noise with the switches off) at the RF, image and LO-harmonic sidebands, converted by the model's quad, plus the back end's output noise from .noise at 20 MHz with LO_HOLD asserted. The source is the port's 50 ohm in both sidebands of f_LO.

| Share of the output noise (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Source, both sidebands | 1.2 | 1.4 | 1.0 |
| Gm stage and bench balun | 3.4 | 4.0 | 2.8 |
| LO harmonic sidebands, both sidebands of 3 and 5 f_LO | 0.4 | 0.4 | 0.3 |
| Quad and IF amplifier (back end) | 95.0 | 94.2 | 95.8 |
| DSB noise figure (dB) | 19.1 | 18.4 | 19.9 |

The back end dominates. The IF amplifier was redesigned for linearity, with a 35-unit PMOS bleed that carries most of its current into the outputs, and the run did not separate its devices further. The estimate misses the 10 dB stretch row.

## Curves

![Two-tone sweep](two_tone.png)

Output tone and worse IM3 product against input power per tone, both modes, three corners (`make two-tone`, extracted; table in `records/two_tone.csv`). The lines are the model's small-signal gain and IIP3 at each corner (`make model`). From -25 dBm up the transistors' products follow the model's lines; below -30 dBm they stop falling and sit near -92 dBm at the output, a component that the LO buffer's drive sets and whose stage was not found (design notes, Two-tone level), so the low-level points are not the mixer's small-signal IM3. The rows read IIP3 at -20 dBm a tone.

![Band](band.png)

Conversion gain and IIP3 against RF with the LO 20 MHz above, at -20 dBm a tone and at tt only (`make band`, extracted; table in `records/band.csv`). The other corners were not run.

| RF (GHz) | Gain HL / HG (dB) | IIP3 HL / HG (dBm) |
|---|---|---|
| 0.8 | 12.74 / 13.36 | +6.11 / +6.11 |
| 1.2 | 13.11 / 13.71 | +5.61 / +5.57 |
| 1.6 | 13.13 / 13.70 | +5.21 / +5.15 |
| 2.0 | 13.04 / 13.58 | +5.21 / +5.12 |
| 2.4 | 12.89 / 13.41 | +5.61 / +5.55 |

![S11](s11.png)

S11 at the 50 ohm port with LO_HOLD asserted (`make s11-record`, extracted).

## Layout

gm (91.8 by 50.6 um) and quad (117.7 by 52.0 um) are drawn by `layout/gm.tcl` and `layout/quad.tcl`, pass DRC and LVS in `signoff/gm.toml` and `signoff/quad.toml`, and are simulated extracted. The inductor, the IF amplifier, the LO buffer and the bias stay schematic with estimated wire loads.

![gm](gm_layout.png)

![quad](quad_layout.png)

## Open rows

These stand in `signoff/pending` with their figures:

- IIP3 improvement from LIN_EN, model (-0.07 dB) and transistor two-tone (0.06 dB), against 4 dB. Three designs of the aux were tried and recorded (`doc/attempts`).
- IF amplifier gain (4.98 to 6.15 dB against its own 7 dB row) and IF output offset over mismatch (70.5 against 56 mV).
- `main_current` at the crossing ff, 1.89 V, 85 C, passives high (1.22 against 1.1), with one recorded attempt.

Only the IIP3 improvement carries three recorded attempts. The IF amplifier's gain and offset rows have no recorded redesign attempt yet. The stretch rows (noise figure, IIP2 at +45 dBm) are printed and missed.

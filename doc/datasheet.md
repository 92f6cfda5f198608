# ophpdmixer datasheet

ophpdmixer is a double-balanced down-conversion mixer for SKY130, for RF from 0.8 to 2.5 GHz and a 20 MHz IF. A capacitive cross-coupled common-gate transconductor (gm) drives a passive switching quad, whose IF is buffered by a degenerated NMOS IF amplifier into the load. The LO is AC-coupled from 50 ohm into self-biased inverter chains, and a beta multiplier with start-up biases every block. LIN_EN selects high-linearity mode (HL, the PMOS post-distortion pair at the gm drains biased) or high-gain mode (HG, that pair off). On this circuit the two modes differ by under 0.5 dB in IIP3 and by about 0.5 dB in gain, because the post-distortion pair cannot cancel the transconductor's distortion (see the design notes).

Every figure below names the run that made it and its source:

- **extracted**: a transistor simulation with gm and quad drawn and extracted (capacitance only) and the other blocks schematic, as CI runs `signoff/mixer.toml`;
- **model**: the Python model in `model/`, whose fits, .ac and .noise runs use that same netlist at the corner.

Corners are tt (tt, 1.80 V, 27 C), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.89 V, 85 C, resistors and capacitors low).

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFP, RFN | input | RF, differential; DC path to VSS through the centre-tapped inductor |
| LOP, LON | input | LO, 0 dBm available, differential, AC-coupled inside |
| IFP, IFN | output | IF, differential |
| LIN_EN | input | 1 for HL, 0 for HG |
| LO_HOLD | input | 0 in operation; 1 holds the LOP switches on and the LON switches off, for test |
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

- **CI**: `.ci/run`, which runs `signoff run` on `signoff/mixer.toml`, `signoff/gm.toml` and `signoff/quad.toml`. The transistor figures in these tables are the ones that CI printed on the commit that carries this datasheet.
- **model**: `make model`, which is `signoff sim signoff/mixer.toml model --corner tt,ss_cold,ff_hot --out build/model`.
- **iip2**: `signoff sim signoff/mixer.toml iip2 --corner tt --samples 20`, 20 fixed mismatch seeds.

### Specification rows

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Conversion gain, HL | at least 10 dB | 13.44 | 13.42 | 13.24 | extracted, CI `conv_gain` |
| S11, 0.8 to 2.5 GHz, quad held | at most -8 dB | -10.35 | -9.58 | -11.17 | extracted, CI `s11` |
| IIP3, HL | at least -2 dBm | +5.69 | +3.13 | +7.35 | model |
| IIP3 improvement from LIN_EN | at least 4 dB (tt) | **-0.08** | -0.42 | +0.39 | model, unmet |
| IIP2, HL, worst of 20 samples | at least +35 dBm | +42.0 | | | model, iip2 |
| Supply power, HL / HG | at most 20 mW | 13.91 / 13.85 | | | extracted, CI `power` |
| Model gain against the transistor transient | at most 1.0 dB | 0.41 | 0.73 | 0.24 | model against extracted, model |
| DSB noise figure estimate (stretch) | at most 10 dB (tt) | **18.6** | 17.8 | 19.4 | model, unmet |
| IIP2, worst of 20 samples (stretch) | at least +45 dBm | **+42.0** | | | model, iip2, unmet |

### Both modes

| Figure | Mode | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Conversion gain (dB) | HL | 13.35 | 13.32 | 13.27 | model |
| Conversion gain (dB) | HG | 13.88 | 13.71 | 13.96 | model |
| Gain of one tone in the two-tone run at -15 dBm a tone (dB) | HL | 12.93 | 12.59 | 13.02 | extracted, CI `two_tone` |
| Gain of one tone in the two-tone run at -15 dBm a tone (dB) | HG | 13.45 | 12.99 | 13.68 | extracted, CI `two_tone` |
| IIP3 (dBm) | HL | +5.69 | +3.13 | +7.35 | model |
| IIP3 (dBm) | HG | +5.77 | +3.56 | +6.96 | model |
| IIP3, two-tone transient at -15 dBm a tone (dBm) | HL | +4.98 | +3.08 | +6.69 | extracted, CI `two_tone` |
| IIP3, two-tone transient at -15 dBm a tone (dBm) | HG | +4.88 | +3.35 | +6.10 | extracted, CI `two_tone` |
| Model IIP3 against the transient, magnitude (dB) | HL | 0.70 | 0.05 | 0.66 | model against extracted, model |
| IIP3 improvement, transient (dB) | | 0.11 | -0.27 | +0.59 | extracted, CI `two_tone` |
| Shift of the improvement for aux current +10 % / -10 % (dB) | | -0.02 / +0.02 | -0.04 / +0.05 | +0.00 / -0.00 | model |
| Running c1, magnitude and phase (deg) | HL | 2.67, -15.6 | 2.55, -17.9 | 2.85, -13.8 | model |
| Running c1, magnitude and phase (deg) | HL | 2.49, -14.9 | 2.23, -14.7 | 2.76, -14.0 | extracted, CI `two_tone` at -15 dBm a tone |
| Supply power (mW) | HL / HG | 13.91 / 13.85 | | | extracted, CI `power` |

The model's HL IIP3 agrees with the transistor two-tone within 0.70 dB at every corner. The model is small-signal, while the transient at -15 dBm a tone already compresses a little (see the swept record below), so the model reads high by up to that much. The transient reads IIP3 at -15 dBm because at -25 dBm the ss_cold products sat near a component that grows with the tones and read 6 dB high (design notes, Two-tone level).

### Stage breakdown from the model, HL

Each share is the IIP3 that the mixer would have with that mechanism alone, referred to the port. The shares add as phasors.

| Share (dBm) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm stage, at the IF output | +7.36 | +4.44 | +10.41 |
| Switches' cubic terms | +13.73 | +12.88 | +14.85 |
| Switches' g2 on the Gm stage's common-mode second order | +18.29 | +14.60 | +23.45 |
| IF amplifier | +11.49 | +9.38 | +11.08 |
| Whole mixer | +5.69 | +3.13 | +7.35 |
| IM3 at the drains, against the drain fundamental | +8.43 | +4.80 | +12.37 |

### Other rows

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Conversion gain with quad extracted alone | at least 10 dB | 13.91 | 14.00 | 13.61 | extracted quad, CI `quad.toml` |
| S11 with gm extracted alone | at most -8 dB | -10.35 | -9.58 | -11.17 | extracted gm, CI `gm.toml` |
| Spread of the LO over the four quad gates | at most 2 % | 0.31 | 0.30 | 0.36 | extracted quad, CI `quad.toml` |
| Start-up, iref_ratio | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | extracted, CI `startup` |
| LO duty at a quad gate | 40 to 60 % | 50.8 | 50.6 | 50.6 | extracted, CI `startup` |
| Beta-multiplier loop gain | at most -2 dB | -4.35 | -4.79 | -3.92 | schematic (bias), CI `stability` |
| LO self-bias phase margin | at least 45 deg | 87.7 | 83.1 | 91.5 | schematic (lobuf), CI `stability` |
| Switch held on / off, Vgs - Vth (V) | at least 0.5 / at most -0.3 | 0.88 / -0.92 | 0.72 / -0.99 | 1.04 / -0.86 | extracted, CI `s11` |
| Main current over eleven replicas | 0.9 to 1.1 | 1.03 | 1.01 | 1.09 | extracted, CI `s11` |
| IF amplifier headroom (mV) | at least 50 | 96.7 | 60.2 | 138.9 | schematic (ifamp), CI `ifamp_op` |
| IF amplifier gain at 20 MHz (dB) | at least 7 | **5.67** | **5.01** | **6.20** | schematic (ifamp), CI `ifamp_op`, unmet |
| IIP3, HL, two-tone transient | at least -2 dBm | +4.98 | +3.08 | +6.69 | extracted, CI `two_tone` |
| IIP3 improvement, two-tone transient | at least 4 dB (tt) | **0.11** | | | extracted, CI `two_tone`, unmet |
| Model IIP3 against the transient | at most 1.5 dB | 0.70 | 0.05 | 0.66 | model |
| IF output offset, worst of 20 samples | at most 56 mV | **79.9** | | | extracted, CI `mismatch`, unmet |
| LO duty error, worst of 20 samples | at most 10 % | 2.14 | | | extracted, CI `mismatch` |

## IIP2 over mismatch

Run: iip2 (model, 20 samples, each with its own fits, .ac runs and LO transient of the sample's extracted netlist). Each term is the IIP2 that the mixer would have with that mechanism alone; the terms add as phasors. The offset is the IF output's differential DC offset at the operating point.

| Sample | IIP2 (dBm) | Gm stage | Switches | IF amplifier | Offset (mV) | Common mode to differential at 20 MHz (dB) |
|---|---|---|---|---|---|---|
| 1 | +55.2 | +74.8 | +68.4 | +53.5 | -22.8 | -62.8 |
| 2 | +45.5 | +59.3 | +71.0 | +47.4 | -34.4 | -48.9 |
| 3 | +57.9 | +61.7 | +62.0 | +56.4 | -3.6 | -52.8 |
| 4 | +69.3 | +66.0 | +64.0 | +68.4 | -2.5 | -54.8 |
| 5 | +53.0 | +62.9 | +68.5 | +53.5 | -21.9 | -51.5 |
| 6 | +52.6 | +69.1 | +69.4 | +54.9 | +19.4 | -56.8 |
| 7 | +43.9 | +59.6 | +54.4 | +48.9 | +38.6 | -49.0 |
| 8 | +51.2 | +63.9 | +78.7 | +52.3 | -18.0 | -51.7 |
| 9 | +54.6 | +77.7 | +95.3 | +54.9 | -21.0 | -65.8 |
| 10 | +61.7 | +64.0 | +79.8 | +69.2 | +1.3 | -53.5 |
| 11 | +50.7 | +69.8 | +61.6 | +54.7 | +15.8 | -58.1 |
| 12 | +48.3 | +62.9 | +66.2 | +47.8 | +26.7 | -52.9 |
| 13 | +51.2 | +77.7 | +61.3 | +54.3 | +13.4 | -65.2 |
| 14 | +55.5 | +69.8 | +69.9 | +55.0 | -9.1 | -57.9 |
| 15 | +55.0 | +65.7 | +63.8 | +53.6 | -10.7 | -54.7 |
| 16 | +62.9 | +69.9 | +64.9 | +74.4 | +2.3 | -59.2 |
| 17 | **+42.0** | +54.6 | +58.5 | +41.9 | -79.9 | -42.8 |
| 18 | +56.4 | +62.4 | +67.2 | +56.9 | -9.6 | -53.1 |
| 19 | +53.4 | +65.3 | +66.5 | +58.0 | +13.8 | -52.8 |
| 20 | +54.0 | +66.1 | +67.9 | +58.4 | -10.5 | -55.9 |

The IF amplifier's term sets the worst samples, and it follows the IF output offset: sample 17 has the largest offset (-79.9 mV, the same draw that misses the offset row of the `mismatch` bench) and the lowest IIP2. The worst sample meets +35 dBm by 7 dB and misses the +45 dBm stretch row.

## Noise estimate

Run: model at tt. ngspice has no periodic noise analysis, so the DSB noise figure is an estimate: the Gm stage's Thevenin noise at the quad input (.noise with the switches off) at the RF, image and LO-harmonic sidebands, converted by the model's quad, plus the back end's output noise from .noise at 20 MHz with LO_HOLD asserted. The source is the port's 50 ohm in both sidebands of f_LO.

| Share of the output noise (%) | tt | ss_cold | ff_hot |
|---|---|---|---|
| Source, both sidebands | 1.4 | 1.6 | 1.1 |
| Gm stage and bench balun | 3.7 | 4.5 | 3.1 |
| LO harmonic sidebands | 0.4 | 0.4 | 0.3 |
| Quad and IF amplifier (back end) | 94.5 | 93.5 | 95.4 |
| DSB noise figure (dB) | 18.6 | 17.8 | 19.4 |

The back end dominates. The IF amplifier was redesigned for linearity, with a 35-unit PMOS bleed that carries most of its current into the outputs, and the run did not separate its devices further. The estimate misses the 10 dB stretch row.

## Curves

![Two-tone sweep](two_tone.png)

Output tone and worse IM3 product against input power per tone, both modes, three corners (`make two-tone`, extracted; table in `records/two_tone.csv`). The lines are the model's small-signal gain and IIP3 at each corner (`make model`). Below -25 dBm the products sit on a component that grows 1:1 with the tones (about 70 dB below them at tt and 55 dB at ss_cold), so the low-level points there are not IM3.

![Band](band.png)

Conversion gain and IIP3 against RF with the LO 20 MHz above, at -25 dBm a tone and at tt only (`make band`, extracted; table in `records/band.csv`). The other corners were not run. At tt the -25 dBm products clear the component that grows with the tones by about 9 dB, so these IIP3 figures may be off by up to about 1 dB.

| RF (GHz) | Gain HL / HG (dB) | IIP3 HL / HG (dBm) |
|---|---|---|
| 0.8 | 13.07 / 13.71 | +6.25 / +6.22 |
| 1.2 | 13.43 / 14.04 | +5.76 / +5.69 |
| 1.6 | 13.43 / 14.01 | +5.36 / +5.26 |
| 2.0 | 13.32 / 13.87 | +5.31 / +5.20 |
| 2.4 | 13.14 / 13.66 | +5.63 / +5.53 |

![S11](s11.png)

S11 at the 50 ohm port with LO_HOLD asserted (`make s11-record`, extracted).

## Layout

gm (91.8 by 50.6 um) and quad (117.7 by 52.0 um) are drawn by `layout/gm.tcl` and `layout/quad.tcl`, pass DRC and LVS in `signoff/gm.toml` and `signoff/quad.toml`, and are simulated extracted. The inductor, the IF amplifier, the LO buffer and the bias stay schematic with estimated wire loads.

![gm](gm_layout.png)

![quad](quad_layout.png)

## Open rows

These stand in `signoff/pending` with their figures:

- IIP3 improvement from LIN_EN, model (-0.08 dB) and transient (0.11 dB), against 4 dB. Three designs of the aux were tried and recorded (`doc/attempts`).
- IF amplifier gain (5.0 to 6.2 dB against its own 7 dB row) and IF output offset over mismatch (79.9 against 56 mV).
- `main_current` at the crossing ff, 1.89 V, 85 C, passives high (1.22 against 1.1).

Only the IIP3 improvement carries three recorded attempts. The IF amplifier's gain and offset rows and the crossing have no recorded redesign attempt yet. The stretch rows (noise figure, IIP2 at +45 dBm) are printed and missed.

# Design notes

These notes keep what we measured while designing, each design failure with its cause and fix, and the runs that made every figure. All figures are from the schematic. Nothing is drawn yet.

## Linearisation on the landed circuit

The first whole-mixer schematic converts at every corner, but its post-distortion does nothing. We measured it in two ways: a DC fit of the main and aux devices at their operating points, and a two-tone transient of the whole mixer with the quad running.

### Two-tone transient of the whole mixer

Run: `make two-tone`, which is `signoff sim signoff/mixer.toml two_tone --corner tt,ss_cold,ff_hot`. Tones are at 2.400 and 2.401 GHz, -25 dBm available each, LO at 2.42 GHz, and the 1 us window opens 800 ns after the start. IIP3 is referred to the available power and is the worse of the two IM3 products. The drains are read at RF (IM3 at 2.399 and 2.402 GHz), the hold nodes XP/XN and the output at IF. c1 is the differential drain phasor over the differential source phasor at 2.400 GHz.

| Figure | tt HL | tt HG | ss_cold HL | ss_cold HG | ff_hot HL | ff_hot HG |
|---|---|---|---|---|---|---|
| IIP3 at the output (dBm) | +2.05 | +1.71 | -1.12 | -1.28 | +4.39 | +3.85 |
| IIP3 at XP/XN (dBm) | +5.07 | +5.00 | +1.71 | +1.83 | +7.85 | +7.57 |
| IIP3 at the drains (dBm) | +6.06 | +6.06 | +2.07 | +2.19 | +10.60 | +10.35 |
| c1, magnitude | 2.30 | 2.42 | 2.13 | 2.21 | 2.56 | 2.71 |
| c1, phase (deg) | -11.9 | -12.0 | -12.1 | -12.1 | -11.4 | -11.6 |
| XP/XN over drains (dB) | +0.58 | +0.69 | +0.94 | +1.01 | +0.08 | +0.22 |
| Gain of one tone (dB) | 15.28 | 15.83 | 14.91 | 15.33 | 15.44 | 16.15 |

LIN_EN improves the output IIP3 by 0.34 dB at tt (0.16 dB at ss_cold, 0.54 dB at ff_hot), where 4 dB is needed. At the drains it moves IIP3 by 0.00, -0.12 and +0.25 dB, so the aux pair has no effect on the Gm stage under its real load. The stage breakdown is the same at every corner:

- The IF amplifier limits. The output sits 2.8 to 3.5 dB below XP/XN.
- The quad and hold nodes take 0.4 to 2.8 dB off the drains' IIP3, most at ff_hot. This run does not separate the switches' own distortion from the Gm stage's.
- With the quad running, c1 is 2.1 to 2.6 with 11 to 12 degrees of lag. The drains see about 43% of the quad-off gain in the DC fit below (5.4 at tt), because the on switches tie each drain to a hold capacitor that shorts RF.

HL IIP3 meets the -2 dBm of `iip3_tran_hl` at every corner on the schematic, with 0.9 dB of margin at ss_cold. That margin comes from a Gm stage that is hardly linearised, so it says nothing yet about the post-distortion.

The window had to be moved. Our first runs opened it at 300 ns and read +1.91, -1.86 and +4.00 dBm (HL at tt, ss_cold and ff_hot). After the LO starts, the quad gate bias nets VGQA and VGQB rise by about 80 mV and settle with a time constant near 130 ns at ss_cold (20 mV short at 300 ns, under 1 mV short at 800 ns), and the channel level moves with them. One HL run of 3.3 us at tt and at ss_cold, read in 1 us windows, gives:

| Window opens at (ns) | 200 | 300 | 500 | 800 | 1300 | 1800 | 2300 |
|---|---|---|---|---|---|---|---|
| tt, output IIP3 (dBm) | +1.71 | +1.91 | +2.11 | +2.05 | +2.10 | +2.09 | +2.09 |
| tt, drains IIP3, lower product (dBm) | +5.58 | +6.34 | +6.27 | +6.06 | +6.24 | +6.20 | +6.21 |
| ss_cold, output IIP3 (dBm) | -3.44 | -1.86 | -1.31 | -1.12 | -1.14 | -1.15 | -1.14 |
| ss_cold, drains IIP3, lower product (dBm) | -2.88 | -0.31 | +1.79 | +2.09 | +2.16 | +2.12 | +2.14 |

From 800 ns on the output agrees within 0.05 dB and the drains within 0.2 dB, so the bench opens its window there. The 200 ns window reproduces the figures of the review of the first landed circuit (+1.7/+2.1 dBm at tt, -2.8/-3.4 dBm at ss_cold), so the HL miss at ss_cold reported there came from an unsettled window, and the settled figure is -1.1 dBm. Its main finding, that LIN_EN improves nothing, holds in settled windows.

These runs are copies of the `two_tone` run deck, HL only, with the window loop changed, run with ngspice directly under signoff's start-up file (`SPICE_USERINIT_DIR` pointing at the folder in which signoff writes it). Without that file ngspice runs the kit without `ngbehavior=hsa`, and the settled HL IIP3 read 1.1 dB high at tt and ss_cold, so design runs outside signoff must always use it.

### DC-fit residual table

Run: `make dc-fit`, which is `signoff sim signoff/mixer.toml dc_fit --corner tt,ss_cold,ff_hot`, and `python3 -m model.dc_fit` after each corner's deck. The deck takes the whole mixer's operating point (LIN_EN high, LO and RF idle), then sweeps fixture copies of XM1 and XM3 about it over +-20 mV. The main copy has its source and gate moved in opposite directions by the sweep v, as the cross-coupling does, so its coefficients include the doubled gate drive and the body effect. The aux copy has its gate swept with source and drain held. The fits are of order 5. Over +-60 mV an order-5 fit pulled the main g3 by 4.5% against an order-7 one, so the span was cut to +-20 mV, where the g3 of a +-10 mV fit differs by at most 0.5%.

Main current k is drawn out of the drain against the source swing v. Aux current h is sourced into the drain against its source-gate swing, which is -v_d because its gate follows the drain. With G = 1/R_L + h1, the drain swing v_d = a1 v + a2 v^2 + a3 v^3 has G a1 = -k1, G a2 = h2 a1^2 - k2 and G a3 = 2 h2 a1 a2 - h3 a1^3 - k3. In the notation of the plan, k1 = -2g1, k3 = -8g3, and the cubic residual 8g3 - c1^3 g3c is -k3 - a1^3 h3.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Master current (uA) | 24.6 | 16.1 | 37.1 |
| Main current (uA) | 1210 | 812 | 1801 |
| Aux current (uA) | 42.6 | 20.1 | 87.5 |
| Aux over master | 1.73 | 1.25 | 2.36 |
| Drain load (ohm) | 214 | 238 | 189 |
| Main k1 (mS) | -27.1 | -23.5 | -32.7 |
| Main k2 (mA/V^2) | 172 | 212 | 146 |
| Main k3 (mA/V^3) | 299 | 120 | 460 |
| Aux h1 (mS) | 0.389 | 0.281 | 0.512 |
| Aux h2 (mA/V^2) | 1.03 | 1.30 | 0.72 |
| Aux h3 (mA/V^3) | -0.71 | +0.10 | -0.83 |
| c1, quad off, drain held | 5.36 | 5.24 | 5.63 |
| Cubic residual 8g3 - c1^3 g3c (mA/V^3) | -189 | -135 | -311 |
| Same, as a fraction of 8g3 | 0.63 | 1.12 | 0.68 |
| a3 from the main pair (1/V^2) | -59.1 | -26.8 | -79.1 |
| a3 from the aux cubic (1/V^2) | +21.6 | -3.3 | +25.5 |
| a3 from the aux g2 cross term (1/V^2) | -61.3 | -119.1 | -29.5 |
| a3 without the aux (1/V^2) | -64.0 | -28.6 | -86.8 |
| Gm stage IIP3 with / without aux (dBm) | +1.6 / +3.8 | -0.3 / +7.2 | +2.6 / +2.8 |
| Same, drain conductances kept (dBm) | -0.2 / +1.1 | -2.1 / +1.5 | +0.9 / +0.8 |
| Aux bias giving a3 = 0, drain free | none | none | none |

IIP3 in this table assumes a matched lossless balun. The "drain conductances kept" line comes from fixture copies of the main device, its load and the aux on a free drain node. These keep both devices' output conductance, which the held-drain fits leave out.

What the table says:

- The main pair is compressive at every corner (k3 above zero means g3 below zero). At 1.2 mA and 48 um it sits in strong inversion, not toward moderate inversion where its g3 would be expansive.
- The aux is out of weak inversion at tt and ff_hot (h3 below zero), so its cubic term cancels 32 to 37% of the main pair's there and adds to it at ss_cold.
- The aux's g2 acting on the drain's second-order swing is as large as the main pair's whole cubic term at tt and four times it at ss_cold. With the quad off, the aux makes the Gm stage worse at every corner.
- Swept from 14 to 181 uA (tt), 4 to 142 uA (ss_cold) and 44 to 245 uA (ff_hot), the aux gives no null with the drain free. With the drain held, a null appears only at ss_cold, at 61 and 109 uA (3.8 and 6.8 times the master current), and it vanishes once drain conductance is kept.
- The quad-off c1 is 5.4 at tt, against 2.3 running. The aux's cubic term scales as c1^3, so an aux sized with the quad off would act with about (2.3/5.4)^3, or 8%, of its planned strength on the running circuit.

No aux bias scheme can be chosen for the landed sizes, because no bias of this aux nulls the Gm stage at any corner. The scheme is therefore left to the redesign: the main pair toward moderate inversion with expansive g3, a weak-inversion aux sized from a sweep of its bias on the running two-tone, and a bias law fitted to where that null lies at each corner. Until then `iip3_tran_gain` stands in `signoff/pending`.

## IF input coupling and second-order products

Run: `signoff sim signoff/mixer.toml ifamp_op --corner tt`. The IF amplifier's gain into the bench load is 7.83 dB at 20 MHz and 5.33 dB at 1 MHz, and its high-pass corner is 0.76 to 1.1 MHz over the three corners (CI run). A second-order product read at 1 MHz is therefore 2.5 dB weaker than the same product at 20 MHz, and a smaller coupling capacitor would raise an IIP2 read there without improving the mixer. The IIP2 record must use tones at 2.395 and 2.415 GHz so that IM2 falls at 20 MHz.

## Failures

- **Bench balun at 5 nH.** S11 reached -4.0 dB at tt, -3.8 dB at ss_cold and -4.4 dB at ff_hot, and the balun alone into 100 ohm gave -3.7 dB. The primary's 25 ohm of reactance at 0.8 GHz shunts the 50 ohm port. The fix was 16 nH (80 ohm at 0.8 GHz), which gives -10.3, -9.7 and -11.0 dB at the three corners with the balun alone at -9.4 dB. The 5 nH figures come from copies of the `s11` run decks with the balun parameter changed, run with ngspice directly under signoff's start-up file.
- **Post-distortion with no effect.** See the section above. Cause: main pair compressive in strong inversion, aux out of weak inversion and an order of magnitude too weak at the running drain swing, and the g2 cross term. The redesign is open.
- **The IF amplifier limits at ff_hot.** `ifamp_op` gives an HD3-based IIP3 input amplitude of 1.39 V at tt, 1.69 V at ss_cold and 0.79 V at ff_hot (CI run), and the two-tone output sits 3.5 dB below XP/XN at ff_hot. The cause is not separated yet. The smallest Vds - Vdsat in the amplifier is lowest there (138 mV against 181 mV at tt), and the bench biases it from a fixed current (next item). The fix, moving gain out of the IF amplifier with more degeneration, is open.
- **`ifamp_op` biased from an ideal 20 uA.** The bench feeds IBIF from a fixed current source at every corner, while `bias` gives 13.2, 20.6 and 31.6 uA at ss_cold, tt and ff_hot (`startup`, copy A). Its headroom and gain rows therefore judge a bias the circuit never has. The fix, feeding the bench from `bias`, is open.
- **Two-tone window opened too early.** The first `two_tone` deck opened its window at 300 ns and read HL IIP3 0.1 to 0.7 dB low, because the quad gate bias was still settling. The window now opens at 800 ns (see the table above).
- **Design runs without the kit's compatibility mode.** Copies of run decks started with plain `ngspice -b` read the two-tone 1.1 dB high, since signoff's start-up file with `ngbehavior=hsa` was missing. Every direct run in these notes now sets `SPICE_USERINIT_DIR`.
- **Two-tone phases in degrees.** The first two-tone deck set `units=degrees` to print the phase of c1, which also turned the arguments of sin and cos into degrees, and every tone read near -70 dBm. The deck now keeps radians and converts the phase alone.

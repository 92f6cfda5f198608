# IIP3 improvement from LIN_EN, attempt 3

A PMOS aux of 80 um (L 0.15 um) whose gates are coupled from the opposite drains through 150 fF, with 1 kohm to VGA, so the gate leads the drain. Main pair 96 um with the landed gate bias and 5 kohm gate resistors.

## Run

Copies of the `two_tone` run deck of the whole mixer (the landed quad and IF amplifier), with VGA forced through 1 ohm, run with ngspice under signoff's start-up file, schematic. HG runs leave VGA to the bias.

## Figures

| Corner | HG (dBm) | HL at forced VGA (V): output IIP3 (dBm) |
|---|---|---|
| tt | +1.84 | 0.90: -2.56, 0.87: -2.23, 0.84: +2.68, 0.82: +7.23, 0.79: +2.89, 0.76: +3.49, 0.73: +5.21 |
| ss_cold | -0.94 | 0.62: -2.12, 0.58: +0.51, 0.54: +0.65, 0.50: +3.93 with the tone gain down from 14.1 to 10.2 dB |
| ff_hot | +3.93 | 1.18: +1.00, 1.14: -0.84, 1.10: -0.64, 1.06: +3.83 |

The best improvement is 5.4 dB at tt (VGA 0.82 V).

## Why it is not taken

- At the tt optimum the aux carries 0.57 mA at 0.12 V of Vds, in triode, not in weak inversion.
- The drains do not improve (+4.86 dBm against +5.16 in HG). The output improves because the stage's IM3 then cancels the IF amplifier's, which no later change of the back end would keep.
- The optimum is under 30 mV wide in VGA, and beside it the aux's negative conductance peaks the drain gain (c1 up to 3.4 at ff_hot) and IIP3 falls by 5 dB.
- No bias reaches an improvement at ss_cold without 4 dB of gain, and none was found at ff_hot, so no bias law can follow it over corners.

# IIP3 improvement from LIN_EN, attempt 1

Design as planned: the main pair toward moderate inversion, and a weak-inversion PMOS aux whose gate is AC-coupled from its own drain.

## Run

A design deck of the Gm stage alone, not kept in the project: the bench balun, `lt` and the gm devices, the gate and aux biases forced, and the running quad replaced by 150 ohm through 3.2 pF, which gives the running c1 (2.2 at tt against 2.3 in the whole mixer). Two tones at 2.400 and 2.401 GHz of -25 dBm, a 1 us window after 150 ns, IIP3 at the drains referred to the port, tt, schematic, run with ngspice under signoff's start-up file.

## Figures

| Main pair | Aux | Drain IIP3, worse product (dBm) |
|---|---|---|
| 96 um, 0.91 mA a side | none | +3.3 |
| 96 um, 0.91 mA | 200 um, Vsg 0.62, 0.68, 0.74, 0.80, 0.86, 0.92 V | +2.4, +1.8, +1.2, +1.3, +1.8, +1.9 |
| 96 um, 0.91 mA | 400 um, Vsg 0.62 to 0.92 V | +2.8 at best (0.92 V) |
| 288 um, 0.61 mA | none | +3.9 |
| 288 um, 0.61 mA | 200 um, Vsg 0.66 and 0.74 V | +1.8, +0.8 |
| 192 um, 0.49 mA | none | +1.8 |
| 192 um, 0.49 mA | 200 um, Vsg 0.66 and 0.74 V | +0.5, -0.4 |

## Why it fails

The aux makes IIP3 worse at every bias. The stage's IM3 phasor sits at 164 degrees from the drain fundamental (180 is compressive), and an own-drain aux can cancel only an expansive stage. The compression comes from the second-order product at the tone spacing: the common-mode IM2 current flows through the 60 ohm of `lt` to VSS while the gates are held by 21 kohm, so it appears on vgs. With `lt` at 10 ohm the stage reads +7.2 dBm, with the bodies tied to the sources +5.3 dBm.

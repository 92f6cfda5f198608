# IIP3 improvement from LIN_EN, attempt 2

The gates biased from one-finger replicas whose sources sit on the opposite inputs, so each gate follows the sources' common mode at the tone spacing, the main pair toward moderate inversion, and the weak-inversion PMOS aux from its own drain.

## Run

The Gm-stage design deck of attempt 1 (not kept in the project), with the replica bias in place of the forced gate bias, tt, schematic.

## Figures

| Main pair | Aux | Drain IIP3, lower / upper product (dBm) | IM3 phasor |
|---|---|---|---|
| 96 um, 0.87 mA a side | none | +6.7 / +7.9 | 125 deg |
| 192 um, 0.67 mA | none | +1.9 / +3.3 | 55 deg |
| 192 um, 0.67 mA | 100 um, Vsg 0.66, 0.72, 0.78, 0.84 V | +2.5/+5.0, +2.0/+5.6, +1.4/+5.3, +1.2/+5.9 | 77 to 95 deg |
| 96 um, 0.87 mA | 100 um cross-coupled with a lead network, Vsg 0.86 to 0.98 V | +5.5/+6.7 at best | |

## Why it fails

The replica bias removes the tone-spacing term: at the same current the stage gains 3.4 dB, and with the main pair toward moderate inversion it turns expansive. Its IM3 phasor then lies 55 degrees from the drain fundamental, while the aux's lies on the fundamental's axis, as it is driven by the drain alone. The aux cancels the in-phase part (the real part falls from 3.6 to 0.3 in the units of the table's phasor) and leaves the quadrature part, so the worse product never improves. The replica bias is kept in the design for its own sake.

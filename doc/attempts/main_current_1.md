# Main current at the crossings, attempt 1

The main device's current is set by a one-finger gate replica whose drain is its gate, so the replica runs at about 0.8 V of Vds while the main device runs at about 1.46 V. Eleven replicas (eight for the width, the rest for the lower Vds) match the main device at the three corners, but the Vds term depends on the current density, and at ff, 1.89 V, 85 C with the passives high the main current reads 1.22 times eleven replicas against the 0.9 to 1.1 of `main_current`.

## Change tried

Each replica's gate was moved off its drain onto a node of its own, with a res_high_po_0p35 of 40 um (about 41 kohm) from the drain to that node and a 10 uA sink from the node to VSS. The replica's drain then sits about 0.4 V above its gate, and the gate resistor to the main device and the 0.5 pF hold capacitor move to the new node. The sink was an ideal current source named from the testbench, since this was a sizing run, and the row's replica current was taken as the mirror's current less the 10 uA.

## Run

Copies of the `s11` run deck with the changed gm schematic, `signoff sim signoff/mixer.toml s11 --schematic` at the three corners and `signoff sim signoff/design/crossings.toml s11 --schematic` at the four crossings.

## Figures

| Corner | Main over eleven replicas | Replica Vds (V) | Main Vds (V) |
|---|---|---|---|
| tt | 0.867 | 1.18 | 1.55 |
| ss_cold | 0.859 | 1.24 | 1.55 |
| ff_hot | 0.904 | 1.11 | 1.52 |
| ss, 1.89 V, -40 C, passives high | 0.918 | 1.25 | 1.70 |
| ff, 1.71 V, 85 C, passives low | 0.845 | 1.11 | 1.38 |
| ss, 1.71 V, -40 C, passives low | 0.854 | 1.17 | 1.50 |
| ff, 1.89 V, 85 C, passives high | 0.917 | 1.18 | 1.61 |

The spread over the seven corners falls from 0.28 (0.94 to 1.22 on the landed circuit) to 0.07. The whole ratio falls by about 13 %, because eleven replicas no longer describe a replica at the main device's Vds, so the mirror would need about 31 units in place of 27 (or the row's count of replicas would change) to keep the main current and S11; with the mirror unchanged, S11 at ss_cold read -8.48 dB on the schematic.

## Why it is not taken yet

The sink needs a line from `bias` into gm for each side, and the level shift two 40 um resistors inside the drawn gm, which is redrawn with the next linearisation design. The change is kept for that redraw, and `main_current` at the crossing stays in `signoff/pending` with this attempt.

# IIP3 improvement from LIN_EN, attempt 4

An NMOS differential pair on the drains (16 um a side, L 0.15 um), each gate driven from its own drain through 100 fF with 20 fF to VSS, its common source on a tail of six NMOS units that LIN_EN turns off. The tail is mirrored from the master current at 39.5 uA at tt. The main pair, its gate bias, the drain loads and the quad are those of the landed circuit. The IF amplifier was redesigned at the same time for its own gain and offset rows.

## Phasors first

The model's phasors of the landed circuit (`make phasors`, gm and quad extracted, HG) put the Gm stage at +7.71 dBm and 156 degrees and the back end at +10.25 dBm and 159 degrees at tt. A perfect aux would have given 4.92 dB at tt, and, since the two shares point the same way, an aux opposite them can cancel both. The landed PMOS aux pointed along the stage (152 degrees), and its two products lay 52 degrees apart. With the main pair at 96 um a device the perfect aux gives 3.67 dB, so the landed width was kept. The design notes (Fourth linearisation design) give the tables at three corners.

## Why this aux

An aux on a supply rail sees the drains' common mode at the tone spacing and at 2f through its g2, a term whose sign does not follow its gate drive. Cross-coupled and own-drain PMOS auxes both added compression on a copy of the two-tone deck. A differential pair's tail removes that path, and its tanh expands the drains it loads.

## Figures

Runs: `make phasors` and `make aux-sweep` on the design kept, gm and quad extracted; the transistor figures at -20 dBm a tone are those of `make two-tone` on the same commit.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Model, HL / HG IIP3 (dBm) | +14.56 / +6.85 | +7.19 / +5.78 | +15.16 / +8.05 |
| Model, improvement (dB) | 7.71 | 1.40 | 7.11 |
| Transistors at -20 dBm, HL / HG IIP3 (dBm) | +10.92 / +6.23 | +6.03 / +4.06 | +15.23 / +7.87 |
| Transistors at -20 dBm, improvement (dB) | 4.69 | 1.97 | 7.36 |
| Transistors at -25 / -30 dBm, improvement (dB) | 3.43 / 3.05 | 1.38 / -0.64 | 2.84 / 1.27 |
| Null as a share of the bias's tail current, model / transistors at -20 / -25 dBm | 0.85 / 1.18 / 0.69 | 0.73 / 1.63 / 0.81 | 0.80 / 0.84 / 0.52 |

## Outcome

`iip3_tran_gain` reads 4.69 dB at tt at the bench's -20 dBm a tone and `iip3_gain` 7.71 dB in the model, so both rows are met, and HL is +6.03 dBm or better at every corner on the transistors (+7.19 dBm in the model). The transistor figure depends on the level: 3.43 dB at -25 dBm, and 3.05 dB at -30 dBm, where HL's products sit within a few dB of the low-level component (-92 dBm at the output). The aux's IM3 is not small-signal at these levels, and the row's level is no longer one at which the products grow 3:1.

## What still limits

- The transistors' null moves by 70 % between -25 and -20 dBm, because the aux gate swings about 1.2 n kT/q a tone at -20 dBm, where a tanh's fifth order is as large as its third. Keeping the aux small-signal at that level would take about eight times its linear conductance, most of the drain's.
- At the bias the transistors keep about 0.7 per V^2 in quadrature at tt, which the model does not have, so the model reads HL 3.6 dB above the transistors and `iip3_error` misses its 1.5 dB at tt. The aux's IM3 lacks some 15 to 18 degrees of lag against the stage's on the transistors, about 5 to 6 degrees at its gate. A series resistance in the aux coupling would give it. It was not built.
- The model's null is not within 10 % of the transistors' at either level.

# Design notes

These notes keep what we measured while designing, each design failure with its cause and fix, and the runs that made every figure. Each figure says whether it comes from the schematic, from the extracted layout of gm and quad, or from the model. The sections on the landed circuit describe the first schematic and are kept as they were measured.

## Quadrature pair

`mixer_iq` puts a second quad and a second IF amplifier on the drains of the same `gm`, and drives the two quads from `lodiv` with four 25 % phases. The cells it shares with `mixer` are the fourth design's, and `lodiv` holds its lines in hold as `lobuf` does (LO_HOLD with the LO running, below). Unless a run says otherwise, the figures below come from `signoff sim signoff/mixer_iq.toml BENCH` with gm and quad extracted and the other blocks schematic.

### Budget as measured

Run: `signoff sim signoff/mixer_iq.toml iq_budget --corner tt,ss_cold,ff_hot`. The deck wires the cells as `mixer_iq` does with each block on its own supply source, HL, RF at -30 dBm, and averages each current over 400 to 450 ns.

| Block, mA | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm (main pair, replicas and aux) | 2.50 | 1.58 | 4.01 |
| ifamp, I path | 2.96 | 1.80 | 4.71 |
| ifamp, Q path | 2.96 | 1.80 | 4.71 |
| lodiv at 4.84 GHz | 6.53 | 5.41 | 7.66 |
| bias, iqbias and startup | 0.53 | 0.37 | 0.76 |
| Total | 15.49 | 10.95 | 21.84 |

- At tt that is 27.9 mW in HL (`iq_gain`) and 27.8 mW in HG (`iq_power`), under the pair's 30 mW. At ff_hot the pair draws 41.3 mW, and no row is set there.
- `lodiv` takes 6.5 mA against the 5 to 6 mA that the plan gave it, most of it in its drivers and the class-A first stages of its level converters.
- Each IF amplifier has its own seven-unit IBIF mirror (the second one in `iqbias`, from the same PB), so each pair runs at the single mixer's current. `iq_s11` reads the ratio of each tail current to that of a `mixer` in the same deck as 1.000 at every corner.

### Gain, phase and c1 with both quads running

Run: `signoff sim signoff/mixer_iq.toml iq_gain --corner tt,ss_cold,ff_hot`, HL, RF 2.4 GHz at -30 dBm, LO 2.42 GHz from a 4.84 GHz input, window 400 to 450 ns.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain, I / Q (dB) | 16.44 / 16.44 | 16.49 / 16.49 | 16.25 / 16.25 |
| Gain error (dB) | 0.0003 | 0.0002 | 0.001 |
| Phase of Q against I (deg) | -90.007 | -89.992 | -90.001 |
| c1 | 3.23 at -25.2 deg | 3.03 at -28.9 deg | 3.46 at -21.5 deg |
| Switch threshold, VQCH + Vth (V) | 0.946 | 0.993 | 0.911 |
| Gate above threshold, each phase (% of the period) | 27.0 | 23.8 | 27.4 |
| Overlap of adjacent phases above threshold (% of the period) | 2.11 | 0 | 2.52 |
| Gate peak (V) | 1.54 | 1.45 | 1.57 |
| Supply power, HL (mW) | 27.9 | 18.7 | 41.3 |

- Each path's gain is about 1.6 dB above `mixer`'s conversion gain (14.84 dB at tt). A 25 % quad with hold gives 2 sqrt 2 / pi of the drain swing where the 50 % quad gives 2/pi, and c1 rises from the single mixer's 2.61 (model, `phasors`) to 3.23 at tt, as the review of the plan expected (Q1). The aux, whose gate follows its own drain, then sees about 25 % more swing than in `mixer`. Its setting for the pair belongs to the pair's linearity work and is not made here.
- The nominal gain and phase errors are far inside the 0.2 dB and 1 degree rows, because the two paths and the four lines are identical in the schematic. Mismatch is not part of these runs.
- With the quad Q wired to PH270 and PH90 the other way round (a copy of `mixer_iq`, tt), the phase of Q against I read +89.99 degrees and `phase_err_deg` 179.99, so the phase row fails on a reversed quadrature.
- With the shift current of `iqbias` dead (its 105 kohm resistor opened on a copy, tt), the four gate levels sit at the replica's level, each phase conducts for 37 % of the period, and `iq_gain` read an overlap of 12.2 % and a gate peak 0.15 V over VDD, so both gate rows fail. The gain was still 13.9 dB.
- With the LO sources of the bench off (a copy of `iq_gain`, tt), both paths read under -150 dB and the gain, gain error and phase rows fail, while the gate rows pass, so the gate rows alone would not see a dead LO.
- The overlap above threshold reads 2.52 % at ff_hot against its 3 % row. Its cause is the width of the divider's pulses, 31.0 % of the period at VDD/2 at 5.04 GHz (below), and not the gate level, which sits 40 to 60 mV below the no-overlap bound.

### Gate level of the 25 % phases

A 25 % pulse of swing Vs, AC-coupled onto a gate, sits between VGQ - Vs/4 and VGQ + 3 Vs/4, and two adjacent phases cross at VGQ + Vs/4. So the phases conduct apart only if VGQ is at most VQCH + Vth - Vs/4, a quarter of the swing below the level that the single mixer's replicas give. `iqbias` builds one level a phase: a replica switch finger on VQCH carries 4 uA from PB, and a shift current sunk through 20 kohm below it moves the net down. The shift current comes from a 105 kohm res_high_po on VDD, mirrored in and out, so the shift follows the driver's supply as Vs does, and the replica keeps its own 4 uA because the shift current is brought in by a PMOS mirror as well.

Run: `signoff sim signoff/mixer_iq.toml iqbias_op --corner tt,ss_cold,ff_hot` (bias, startup and iqbias alone, operating point), taking Vs as 0.94 VDD, the coupled swing of the single mixer's gates.

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| VQCH + Vth (V) | 0.945 | 0.992 | 0.911 |
| No-overlap bound, VQCH + Vth - 0.235 VDD (V) | 0.522 | 0.590 | 0.466 |
| Level from iqbias (V) | 0.466 | 0.528 | 0.424 |

The first level had one replica with the shift current drawn out of it, so the replica's share fell to 1.8 uA at ss_cold and its Vgs moved with the shift. The shift current is now fed in by its own PMOS mirror. A single level shared by the four nets through pass switches would have settled through 40 kohm and 5 pF, so each phase has its own replica and shift resistor, as each phase of the single mixer has its own replica.

In hold, the enable switch of each replica opens, VGQIA is pulled to VDD and the other three nets to VSS, so the I quad's phase-0 switches are on and the other six off (`iq_s11`: 0.90 V of overdrive on and at most -0.76 V off at tt), and the divider holds PH0 high and the other three lines low.

### Settling after the LO starts

Run: `signoff sim signoff/mixer_iq.toml iq_settle --corner tt,ss_cold` (`make iq-settle` adds ff_hot), gain and phase over successive 50 ns IF periods from 0 to 700 ns.

| Window (ns) | tt: gain I (dB), phase (deg) | ss_cold: gain I (dB), phase (deg) |
|---|---|---|
| 50 to 100 | 16.228, -90.191 | 16.353, -89.808 |
| 150 to 200 | 16.404, -90.085 | 16.447, -89.915 |
| 250 to 300 | 16.432, -90.032 | 16.477, -89.966 |
| 350 to 400 | 16.435, -90.012 | 16.486, -89.987 |
| 400 to 450, the bench's window | 16.435, -90.007 | 16.487, -89.992 |
| 650 to 700 | 16.433, -90.001 | 16.484, -90.001 |

- From 400 ns both paths' gains are within 0.003 dB of their value at 650 ns and the phase within 0.01 degrees, at both corners, so `iq_gain` opens its window there, as `conv_gain` does.
- The slowest nets are the quad gates' means and the gate level nets behind them. Over the first 50 ns a phase-0 gate's mean sits 0.16 V (ss_cold) and 0.19 V (tt) above where it ends, and it reads 0.531 V at 400 to 450 ns against 0.529 V at 650 to 700 ns at ss_cold, 0.468 against 0.467 V at tt. The channel and the IF amplifiers' inputs move by under 1 mV over the same time.

### Gain at 2 MHz

Run: `make iq-if-corner` at tt (`iq_gain` with RF at 2.418 GHz, one 500 ns IF period from 400 ns).

At tt the I path reads 14.21 dB at a 2 MHz IF against 16.44 dB at 20 MHz, and the phase error 0.14 degrees. The 2 MHz point lies on the IF amplifier's input coupling, whose corner was moved up to about 2 MHz to settle the single mixer's benches (design review, D2), so it reads 2.2 dB low. The hold capacitance does not cut 20 MHz. The plan asks the 20 MHz gain within 1 dB of the 2 MHz gain, and the pair misses that by 1.2 dB for a cause in `ifamp`, which both tops share and which was not changed here.

### LO divider

`lodiv` drives the clock pairs of two current-mode latches straight from the LO pins, through 200 fF each, with the clock level set at 0.65 VDD by a res_high_po divider. Each latch has 1.35 kohm loads and a tail of (VDD - Vgs) over a res_high_po of the same type, so its swing tracks its loads and stays near 0.65 V at every corner. The Q latch is clocked on the other phase, so Q follows I half a 2 x LO period later. Each latch output goes through an AC-coupled self-biased converter to CMOS, with weak cross-coupled keepers between complementary converters. Each phase is a NAND2 of one I and one Q signal and an inverter, so each pulse starts on an edge of one latch and ends on an edge of the other, then a taper with its RUN and HOLD devices and a 6/20 um driver. Every latch output drives one input of the other latch and one converter, and every converter drives one upper and one lower gate input, so the four lines are loaded alike and the quadrature comes from symmetry.

Run: `signoff sim signoff/mixer_iq.toml lodiv --corner tt,ss_cold,ff_hot` and `make lodiv-crossings`, schematic lodiv, each copy loaded by two extracted quads, from a supply ramp, window from 21 ns. Each pair is 1.64 / 5.04 GHz. Duty and overlap are read at VDD/2 on the lines.

| Corner | div | Phase error (deg) | Duty (%) | Overlap (%) | Line short of the rail (V) | Current at 4.84 GHz (mA) |
|---|---|---|---|---|---|---|
| tt | 2 / 2 | -0.03 / -0.11 | 28.1 / 31.5 | 3.1 / 6.5 | 0 / 0 | 6.05 |
| ss_cold | 2 / 2 | -0.07 / -0.46 | 28.8 / 24.4 | 3.8 / 0.3 | 0 / 0.20 | 4.92 |
| ff_hot | 2 / 2 | -0.01 / -0.13 | 27.6 / 31.0 | 2.6 / 6.0 | 0 / 0 | 7.13 |
| ss_cold_hv | 2 / 2 | -0.05 / -0.12 | 28.7 / 32.7 | 3.7 / 7.7 | 0 / 0 | 6.26 |
| ff_hot_lv | 2 / 2 | -0.02 / -0.11 | 27.7 / 29.9 | 2.7 / 4.9 | 0 / 0 | 6.01 |
| ss_rc_low | 2 / 2 | -0.05 / -1.11 | 28.8 / 12.5 | 3.8 / 0 | 0 / 0.66 | 4.60 |
| ff_rc_high | 2 / 2 | -0.02 / -0.14 | 27.5 / 30.9 | 2.4 / 5.9 | 0 / 0 | 6.91 |
| ss_hot_lv | 2 / 2 | -0.06 / -0.65 | 28.0 / 14.0 | 3.1 / 0 | 0 / 0.59 | 4.64 |
| ff_cold_hv | 2 / 2 | -0.02 / -0.11 | 28.3 / 33.3 | 3.2 / 8.3 | 0 / 0 | 6.74 |

- It divides at both ends of the range at every corner and crossing.
- The pulses are too wide at tt and the fast corners (30 to 33 % at 5.04 GHz), mostly in the NAND2, whose single PMOS ends each pulse about 15 ps later than its stack starts it, and in the driver (13 ps). At the slow corners the same chain narrows them, and at 5.04 GHz the lines stop 0.20 to 0.66 V short of VDD. One NAND size cannot serve both, so the pulse needs a gate that starts and ends it through the same kind of edge. The taper's two stacks set the balance between the two ends: they were sized so that the overlap at ff_hot stays at 2.5 % and the pair's gain at ss_hot_lv at 15.1 dB, and a weaker pull-down narrows the slow corners' pulses further. At the quad gates the level of `iqbias` cuts the conducting window down to 24 to 27.5 % at the three corners, and the pair still converts at every crossing (below).
- The current at 4.84 GHz is 6.0 mA in this bench and 6.5 mA inside the pair, where each line carries 30 fF more of route.
- The 1 ps delay-mismatch split (0.5 ps each for the clock coupling, the latches, the converters with the gates, and the drivers) is written down, but the sizes have not been checked against it and no mismatch run has been made.

`iq_gain` and `iq_hold` at the six crossings (`make iq-crossings`, and `iq_hold` at the same corners):

| Crossing | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | ss_hot_lv | ff_cold_hv |
|---|---|---|---|---|---|---|
| Worse path's gain (dB) | 16.40 | 16.20 | 16.91 | 16.34 | 15.09 | 17.06 |
| Phase error (deg) | -0.006 | -0.006 | 0.000 | -0.004 | 0.017 | 0.003 |
| Overlap above threshold (%) | 2.49 | 1.81 | 0 | 2.17 | 0 | **3.71** |
| Gate peak (V) | 1.64 | 1.47 | 1.43 | 1.56 | 1.31 | 1.60 |
| Gate peak over an assertion and a release of LO_HOLD (V) | 1.85 | 1.68 | 1.75 | 1.86 | 1.75 | 1.85 |
| Gate swing 80 to 100 ns after release (V) | 1.77 | 1.50 | 1.26 | 1.75 | **1.05** | 1.75 |

At ss_hot_lv the lines reach only 1.12 V at 5.04 GHz in the divider's own bench, and at 4.84 GHz inside the pair each phase conducts for 20.7 to 21.1 % of the period. The gain there is 1.1 to 2.0 dB under the other corners and still 5.1 dB above its row, but the gate swing after release misses its 1.2 V row. At ff_cold_hv the divider's pulses are widest (33.3 % at 5.04 GHz), and the overlap misses its 3 % row; the divider before its hold change read 3.73 % there. Both stand in `signoff/pending` (`iq_crossings`).

### Design failures

- Static CMOS latches were tried first. Pseudo-differential clocked-inverter latches with clocked keepers settled with I = IB high and Q = QB low, because the two halves are written independently and a common-mode state passes through both latches as a non-inverting loop. An NMOS-write latch with cross-coupled inverters rejected the common mode but took about 120 ps for its rising edge at tt, more than the 99 ps half period at 5.04 GHz. The current-mode latch replaced both.
- The first current-mode cut clocked the latches from self-biased input inverters, whose trip (0.8 V) left the tails at 0.04 to 0.12 V at ss_cold. The latch swing fell to 0.4 V and the converters lost the pulse at 5.04 GHz at the three slow corners. The clock pairs are now driven from the pins at 0.65 VDD and the tail tracks the load resistor.
- The first drivers (14/45 um after a 9/21 um taper, copied from `lobuf`) drew 4.9 mA of the divider's 7.5 mA, and the pair read 30.4 mW at tt against its 30 mW row, with 5.7 % overlap at the gates. Drivers of 6/20 um after a 4/8 um taper still reach the rail at tt and the fast corners.
- At ss_rc_low the second cut's converters (3/7.5 um) left the lines low at 5.04 GHz, because both complementary outputs were short at VDD/2 at once. First stages of 4/10 um with a second keeper on their outputs brought it back.
- The latch loads were first 1 um wide, a width in which res_high_po is not drawn. They are now 1.41 um by 4.67 um, the same 1.35 kohm, and the divider's figures above moved by at most 0.3 % of duty and 0.02 degrees.
- A NOR2 phase gate left its output at 1.36 V peak at tt through its series pull-up. A 5 um NAND2 PMOS gave 24 % at tt but stopped every line at ss_cold.
- The first `iq_settle` and `iq_gain` decks read a vector of the operating point after the transient and a .param that `.control` cannot see, and lost 11 minutes of simulation each. The threshold is now read as `op1.vth_ref`, and parameters reach the control block through `.csparam`.

### Time step and cost

`iq_gain` at tt read the same gains within 0.002 dB, the same phase within 0.0001 degrees and the same overlap within 0.02 % at a 4 ps and a 2 ps maximum step, in 4.3 against 7.0 CPU-minutes, so it runs at 4 ps as the single mixer's benches do.

## Fourth linearisation design

### Phasors of the landed circuit

We first measured where the IM3 of each stage points. The `phasors` bench runs the model's own fits and responses at one corner in both modes and prints each share of the output's and the drains' IM3 as a phasor: the Gm stage with the aux's terms removed, the aux's own terms, the back end (quad cubic, the switches' g2 on the stage's second order, and the IF amplifier), and the totals. Each phasor is divided by its tone and by the available amplitude squared, so its magnitude gives an IIP3 and its angle is that of c3 over c1, with 180 degrees compressive. The output lies at IF below the LO and is conjugated back to the RF sense. The two-tone deck now prints the same phasors from the transistors.

Run: `make phasors` (`signoff sim signoff/mixer.toml phasors --corner tt,ss_cold,ff_hot`) on the landed circuit, gm and quad extracted, HG. IIP3 in dBm and angle in degrees of the lower product (the upper one is within 0.3 dB and 6 degrees).

| Share, HG | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm stage at the output | +7.71 / 156 | +5.12 / 143 | +10.34 / 165 |
| Back end at the output | +10.25 / 159 | +9.30 / 151 | +9.60 / 173 |
| Whole mixer | +5.79 / 157 | +3.72 / 145 | +6.95 / 170 |
| Back end seen at the drains | +14.10 / -16 | +13.43 / -13 | +15.43 / -6 |
| Drains | +8.82 / 153 | +5.74 / 139 | +11.91 / 161 |
| Landed aux (HL), lower / upper product | +18.92 / 152, +17.94 / -156 | +13.34 / 149, +12.80 / -164 | +27.32 / -10, +24.94 / -69 |
| Perfect aux, improvement over HG (dB) | 4.92 | 5.87 | 3.33 |

- The Gm stage and the back end point the same way, within 3 to 8 degrees at tt and ss_cold. The back end is not a floor that an aux must stay under. An aux whose IM3 lies opposite both can cancel both.
- A perfect aux (one that removes the Gm stage's share and nothing else) gives 4.92 dB at tt, the 4 dB asked for with 0.9 dB to spare.
- The landed aux points along the stage, so it adds compression, and its two products lie 52 degrees apart. Scaled along its own angle it gives at most 0.74 dB at tt.

The same run with the main pair at 96 um a device (replicas at two fingers, so the current density halves at the same 1.2 mA, gm schematic) gives a perfect-aux improvement of 3.67, 4.34 and 2.64 dB. The wider pair raises c1 from 2.58 to 3.38, so the back end sees more swing and its share falls to +9.06 dBm at tt. S11 at ss_cold was -10.86 dB on that schematic (`s11`), against -9.58 dB for the landed circuit extracted. We kept the landed width.

### Why the earlier aux added compression

An aux whose source sits on a supply sees the drains' common mode at the tone spacing and at 2f, and its g2 mixes that common mode with the differential tones. That product does not change sign with the aux's gate drive, so it adds compression whether the gate follows its own drain or the opposite one. Design runs with a copy of the two-tone deck (gm schematic, the aux bias forced, -20 dBm a tone, tt) showed it:

- A 16 um PMOS aux with its gate from the opposite drain through a 100 fF and 208 fF divider: HL IIP3 fell from +5.17 dBm at VGA 1.1 V to +4.21 dBm at 0.8 V, with the output phasor's real part going from -2.86 to -3.62.
- An NMOS differential pair with the same divider on its own drains and an ideal tail: +5.14 dBm at 1 uA, +5.57 at 100 uA, +5.43 at 400 uA. The 4 um devices left moderate inversion well before the aux was strong enough.
- The same pair with the shunt cap at 20 fF (divider near 0.8): +11.51 dBm at 50 uA for 16 um devices, the output phasor's real part from -2.99 to +0.18, and +9.8 to +11.2 dBm from 30 to 60 uA. 32 um devices gave the same within 0.35 dB.

A differential pair's current is an odd function of its input, its tail keeps the common mode off the drains, and the tanh of a pair in weak to moderate inversion is compressive in its own current, which is expansive at the drains it loads. That is the sign the stage needs.

### The aux that was kept

Each side has an NMOS aux device (16 um, L 0.15 um) from its drain to a common source ASRC, with its gate driven from its own drain through 100 fF and shunted by 20 fF to VSS, so the gate sees about 0.7 of the drain swing once the gate wiring of the drawn cell is counted. A tail of six NMOS units sinks ASRC, mirrored in `bias` from a diode of 5 um fed by two PMOS units, which gives 39.5 uA at tt, 25.1 uA at ss_cold and 60.7 uA at ff_hot. LIN_EN low opens the feed and pulls VAT to VSS, so HG has no aux current. VGA holds the aux gates one aux-finger Vgs above a tail-like diode, which leaves the tail about 0.5 V.

The tail was first set at 49 uA (six units to a 4 um diode), where the two-tone at -20 dBm peaked on the schematic. The model put its null at 0.77 of that current at tt, 0.90 at ss_cold and 0.73 at ff_hot (first `aux_sweep` run, gm schematic), and the swept levels below showed the transistors over-cancelled at small signal, so the diode went to 5 um (1:4.8), near the model's null at every corner.

Run: `make phasors` on the design kept, gm and quad extracted. IIP3 in dBm and angle in degrees, lower product, HL unless marked.

| Share | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gm stage at the output | +7.71 / 156 | +5.12 / 143 | +10.33 / 165 |
| Aux at the output | +7.69 / -29 | +6.84 / -27 | +8.41 / -30 |
| Back end at the output | +13.55 / 107 | +7.47 / 22 | +12.52 / 156 |
| Whole mixer, HG | +6.85 / 147 | +5.78 / 106 | +8.05 / 163 |
| Whole mixer, HL | +14.56 / 122 | +7.19 / 56 | +15.29 / -122 |
| Drains, HG / HL | +9.05 / 154, +13.59 / -35 | +5.92 / 139, +11.12 / 98 | +12.19 / 162, +10.74 / -38 |
| Model's improvement, worse product (dB) | 7.71 | 1.40 | 7.11 |
| c1, HL | 2.59 at -16.6 degrees | 2.34 at -18.2 | 2.83 at -14.8 |

- The aux's IM3 lies 5 to 15 degrees from the exact opposite of the stage's, and its two products agree within 1 degree, where the landed aux's differed by 52.
- The new IF amplifier changed the back end's angle. At ss_cold it is expansive (22 degrees) and cancels part of the stage in HG, so HG reads +5.78 dBm and the aux has less to take away (1.40 dB). No row asks for the improvement there.
- At tt the model gives 7.71 dB, and 10.8 dB if the aux's strength were scaled to 1.18 of its own.

### Aux sweep and the two-tone level

`make aux-sweep` reads the aux tail's current at the corner, runs the two-tone in HL with a current source beside the tail at 0.5 to 1.5 times it, at -25 and -20 dBm a tone, and fits the output phasor against the factor to find its null. Beside it the model scales the aux's fitted terms by the same factors (which assumes its terms scale with the current) and finds its own null. Run on the design kept, gm and quad extracted.

| Corner (tail at the bias) | tt (39.5 uA) | ss_cold (25.1 uA) | ff_hot (60.7 uA) |
|---|---|---|---|
| Transistor HL IIP3 at 0.5, 0.75, 1, 1.25, 1.5, -20 dBm | +8.92, +10.18, +10.92, +10.96, +10.46 | +5.26, +5.69, +6.03, +6.27, +6.44 | +12.87, +17.78, +15.23, +12.37, +10.78 |
| Same at -25 dBm | +11.05, +11.22, +10.17, +9.10, +8.24 | +6.32, +6.40, +6.28, +6.06, +5.80 | +19.45, +14.04, +11.10, +9.60, +8.63 |
| Model HL IIP3 at the same factors | +7.35, +9.05, +14.56, +9.96, +5.83 | +6.06, +6.82, +7.19, +5.81, +3.74 | +8.73, +10.66, +15.16, +9.67, +6.21 |
| Null, transistors at -20 / -25 dBm | 1.18 / 0.69 | 1.63 / 0.81 | 0.84 / 0.52 |
| Null, model | 0.85 | 0.73 | 0.80 |

- The bias keeps HL within 0.1 dB of the best of the five points at tt (-20 dBm) and within 0.5 dB at ss_cold. At ff_hot the peak at 0.75 is narrow and the bias reads 2.6 dB under it.
- The model's nulls at the three corners lie within 0.73 to 0.85 of the bias, so the master current's law follows the null over process and temperature within about 8 % either side of 0.79, and no trim code is needed for the model's null. The crossings were not swept.
- The transistors' null moves by 70 % between -25 and -20 dBm. At tt the output phasor at the bias reads -0.07+0.81j per V^2 at -20 dBm and +0.72+0.64j at -25 dBm: its in-phase part changes sign over 5 dB while its quadrature part stays. Both show that the aux is not small-signal at these levels.
- The model's null is not within 10 % of the transistors' at either level. Near a null the two IIP3 figures part by as much as the residual allows: the transistors keep about 0.7 per V^2 in quadrature, which the model does not have, so at tt the model reads +14.56 dBm and the transistors +10.92 dBm.

The aux's own drive sets how far it stays small-signal. At -20 dBm a tone the drain swings about 58 mV a tone at tt, so the aux gate swings about 40 mV against an n kT/q of about 34 mV, and the fifth-order term of a tanh is then as large as its third or larger. A smaller divider keeps the aux small-signal, but the aux then needs its current raised by the cube of the divider's ratio to keep its IM3, and its linear conductance loads the drains by the square. The load it puts on the drain for a given cancellation depends only on that normalised swing: at about 0.7 of the drain swing the aux takes about 0.4 mS, under a tenth of the drain's conductance (the model's gain is 0.37 dB lower in HL than in HG at tt), and a swing small enough for the fifth order to stay under a third of the third would take about eight times that, most of the drain's conductance. The quadrature residual is the other limit: the aux's IM3 at tt lacks about 13 degrees of lag against the stage's (about 4 degrees at its gate, since the gate's phase is tripled), which a series resistance in its coupling would give. Neither was built.

### Two-tone level on the fourth design

Run: `make two-tone` on the design kept, gm and quad extracted (`records/two_tone.csv`). Each cell gives the worse IM3 product at the output (dBm in 50 ohm), the IIP3 (dBm) and the IM3's slope over the 10 dB centred on the level.

| Level (dBm a tone) | tt HL | tt HG | ss_cold HL | ss_cold HG | ff_hot HL | ff_hot HG |
|---|---|---|---|---|---|---|
| -30 | -94.4, +9.60, 1.30 | -88.0, +6.55, 1.81 | -86.9, +5.93, 2.35 | -87.9, +6.57, 2.43 | -90.8, +7.62, 0.88 | -87.8, +6.35, 1.35 |
| -25 | -80.6, +10.17, 2.74 | -73.3, +6.74, 3.06 | -72.6, +6.28, 2.98 | -69.5, +4.90, 3.50 | -82.7, +11.10, 1.48 | -76.6, +8.26, 2.69 |
| -20 | -67.1, +10.92, **3.40** | -57.4, +6.23, 3.15 | -57.1, +6.03, 3.30 | -52.9, +4.06, 3.20 | -76.0, +15.23, 2.80 | -60.9, +7.87, 3.15 |
| -15 | -46.6, +8.18, 3.89 | -41.8, +5.91, 3.08 | -39.7, +4.75, 3.30 | -37.6, +3.80, 2.97 | -54.7, +12.10, 4.50 | -45.1, +7.43, 3.24 |

- With the aux on, HL's products fall to the low-level component (near -92 dBm) by -30 dBm at tt and ff_hot, so the window between that floor and the aux's fifth order is narrow. At -20 dBm HL at tt grows 3.40:1, outside the 3 +- 0.3 by which the level was chosen; the other five cases read 2.80 to 3.30.
- LIN_EN gives 4.69 dB at tt at -20 dBm and 3.43 dB at -25 dBm. The -25 dBm reading has HL's products only 11 to 13 dB above the floor, which can move it by about 1 dB either way. This stands in `signoff/pending` as `two_tone_level`.
- The bench keeps -20 dBm. A lower level would read the floor in HL, and a higher one the aux's fifth order.

### Improvement over mismatch

Run: `make iip3-samples` (`signoff sim signoff/mixer.toml phasors --corner tt --samples 20`, then `records/samples.py`), the model on each of the 20 mismatch samples of the `iip2` row, gm and quad extracted. The quad's switches take the mean waveform of each LO phase, as in the `model` bench; every fit is the sample's own.

| Model, tt, 20 samples | worst | mean | spread | sigma |
|---|---|---|---|---|
| Improvement from LIN_EN (dB) | 4.60 | 7.52 | 7.41 | 2.11 |
| HL IIP3 (dBm) | +10.90 | +14.36 | 8.29 | 2.50 |
| HG IIP3 (dBm) | +5.97 | +6.84 | 1.64 | 0.46 |

The improvement stays above 4 dB in every sample, but its spread is wide because HL sits near a null whose depth mismatch moves. No row judges it.

### Checks of the aux on broken copies

- Aux gates driven from the opposite drains (a copy of `gm` with XC3 and XC4 swapped, gm schematic, tt): the two-tone at -20 dBm read HL +3.38 dBm, against HG +6 dBm, and the model's improvement read -2.35 dB (`phasors`). Both improvement rows fail on it.
- The same slip, drawn in gm as well as written in its schematic, is the planted fault `aux_gates_crossed` of `mixer.toml`. In the drawn cell the aux gate riser of each half lands on the other half's gate track, and DRC and LVS of `gm.toml` pass it. On a patched copy with gm extracted, the model bench at tt read an improvement of -1.82 dB (HL +5.09 dBm, HG +6.92 dBm) and the two-tone -1.83 dB (HL +4.41 dBm, HG +6.25 dBm), so `iip3_gain` fails. A copy with only the layout patched fails LVS on the two aux gate nets, so the schematic carries the slip too.
- Aux tail dead: HG is that circuit, since LIN_EN low holds VAT at VSS, and both rows then read 0 dB by definition.

### Crossings

Run: `make crossings-two-tone` (`signoff sim signoff/design/crossings.toml two_tone --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high --at lin=1,0`), gm and quad extracted, -20 dBm a tone.

| Crossing | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| HL IIP3 (dBm) | +7.35 | +14.29 | +10.30 | +9.91 |
| HG IIP3 (dBm) | +4.63 | +6.71 | +6.21 | +5.51 |
| Improvement (dB) | 2.72 | 7.59 | 4.08 | 4.40 |

`s11` at the same crossings reads S11 of -9.95 to -10.83 dB and `main_current` of 0.94 to 1.21, the last at ff_rc_high, over its 1.1 limit as before (see Crossings of the repaired circuit).

### IF amplifier for its gain and offset rows

The IF amplifier now meets its 7 dB gain row and the 56 mV offset row. Its pair and tail carry 1.4 times the current (pair 170.6/0.4 um in 32 fingers, 2.9 mA at tt), the degeneration is four 657 ohm segments a side, and the two degeneration resistors bridge the sources with a tail of 56 units on each side, so no DC flows in them. The loads are 5 kohm and the bleed is 48 units at L 0.35 um.

- Gain by current and width at a constant degeneration ratio, as planned, held the input IIP3 at tt but not at ff_hot, where the pair's drain had no Vds left: the 0.33 V that the shared tail's current dropped across the degeneration was taken from it. The split tail gives that back.
- The old worst-of-20 offset (70.5 mV) came mostly from the single short 230 ohm degeneration resistors, whose head resistance mismatches by about 2 ohm between sides (a regression over the 20 samples), with the pair's threshold and the bleed next. Long segments in parallel remove most of it, and the lower loads cut the DC gain. With split tails the tails' own mismatch goes straight to the output, which brings the worst sample back up to 49.1 mV.
- Design runs that did not reach the IIP3: a bleed at L 1 um, 46.5 to 52 bleed units, a pair at L 0.5 um (ss_cold gain under 7 dB), a common-mode loop on the bleed gates, bleed source degeneration (it lost Vsd), a pair cascode (no headroom at ff_hot), and 1.2 times the pair current. Each was a copy of `ifamp_op` at the three corners.

Run: `signoff sim signoff/mixer.toml ifamp_op --corner tt,ss_cold,ff_hot` (schematic ifamp, as in CI); the offset from the operating point of each mismatch sample at tt, as `iip2` reads it, for all 20 samples, with the three worst confirmed by `iip2` itself.

| `ifamp_op` | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain at 20 MHz (dB), before / after | 5.64 / 7.44 | 4.98 / 7.28 | 6.15 / 7.53 |
| Two-tone IIP3 at the input, 19 and 20 MHz (V), before / after | 2.62 / 4.39 | 2.23 / 4.44 | 2.33 / 3.33 |
| Two-tone IIP3 at the input, 15 and 20 MHz (V), after | 4.13 | 2.92 | 3.30 |
| Headroom (mV), after | 106.1 | 66.0 | 156.4 |
| Output common mode (V), after | 1.17 | 1.12 | 1.21 |
| Pair current (mA), after | 2.88 | 1.74 | 4.57 |

At ss_cold the 1 MHz figure (4.44 V) sits well above the 5 MHz one (2.92 V) and the HD3-based one (2.67 V), so it likely rests on a cancellation. The input's high-pass corner moved from about 1 MHz to 1.5 to 2.1 MHz with the lower gate common mode. The supply power at tt rose by 1.5 mW.

### Quad

The quad was not changed. Its IIP3 share at tt (+13.7 dBm, with +18.3 dBm from the switches' g2 on the stage's second order) was already above the IF amplifier's (+11.5 dBm) in the model's breakdown of the landed circuit, the back end points the same way as the Gm stage, and the aux cancels the back end's in-phase part along with the stage's. More switch overdrive would need a new quad layout and a gate peak that `hold_gate_peak` already bounds at ff_hot. The lower drain gain c1 that R34 weighs was not needed either.

## Settling after the LO starts

Every transient starts from the operating point with the LO idle, and the LO starts at t = 0. The bias nets that the LO disturbs must settle before a window opens, or the gain drifts inside the window and the drift shows as sidebands of the tones, which land on the IM3 frequencies and grow 1:1 with the tones.

### What moved on the landed circuit

Run: a design deck not kept in the project, a copy of the `two_tone` deck that runs 4 us at 4 ps and saves the bias nets, on a scratch configuration that includes `signoff/mixer.toml`, `signoff sim ... --schematic --corner ss_cold,tt --at ptone=-35,-25`. The table gives the mean of each net over successive 250 ns blocks against its mean over the last block, HL, ss_cold, -35 dBm a tone.

| Block (us) | 0 to 0.25 | 0.25 to 0.5 | 0.5 to 0.75 | 0.75 to 1.0 | 1.0 to 1.25 | 1.5 to 1.75 | 2.0 to 2.25 | 2.5 to 2.75 |
|---|---|---|---|---|---|---|---|---|
| VGQA (mV) | -174 | -69 | -38 | -24 | -16 | -7.2 | -3.3 | -1.5 |
| VQCH (mV) | -4.5 | -1.7 | -0.7 | -0.4 | -0.2 | -0.1 | 0.0 | 0.0 |
| SP, SN (mV) | -2.0 | -2.1 | -1.2 | -0.8 | -0.4 | -0.1 | 0.0 | 0.0 |

- The quad gate bias nets VGQA and VGQB are the slow ones. When the LO starts, the gates' nonlinear capacitance pulls their mean about 250 mV down, and the nets climb back through the transmission gates that joined them to the one gate replica. At ss_cold both devices of each gate sit near threshold at 0.9 V from a 1.71 V supply, so the nets settle with a time constant near 0.65 us and are still 3 mV short after 2 us. At tt they settle within 0.5 us.
- The component at the IM3 frequencies that grows 1:1 with the tones (55 dB below them at ss_cold in the records of the third landing) is this drift. In the same run the lower product read -51.5, -60.8, -61.7, -69.9, -65.2 and -67.3 dBc for windows opening at 0.3, 0.8, 1.3, 1.8, 2.3 and 2.8 us at -35 dBm, and at -25 dBm the window from 0.8 us read it 6 dB below its settled value, which is the 6 dB that `two_tone` once read high at ss_cold.
- The channel's common mode (SP, SN, XP and XN, about 16 pF behind 21 kohm) moved by 2 mV and settled with a time constant near 200 ns.
- Once these were fixed, the slowest node was the IF amplifier's input coupling: 3 pF into 50 kohm to VCM, which the replica's source resistors make an 8 kohm node, so the gates' common mode settled with a time constant near 0.3 us at ss_cold and the IM3 products moved by up to 0.45 dB between windows opening at 0.4 and 1.0 us (schematic, ss_cold, -25 dBm). The LO leaves a common-mode step of about 2 mV on XP and XN, which the coupling passes to the gates.

### Fixes

- `bias`: each LO phase has its own replica switch straight on its bias net, with a 4 um enable switch between the replica's source and VQCH in place of the transmission gates. In hold the enable switches open and the hold devices drive the nets as before. A later check (copies of the model's LO deck from a CI run's folders, run from 0 to 450 ns with ngspice under signoff's start-up file, gm and quad extracted) read the mean of a quad gate over 50 ns blocks against its mean from 400 to 450 ns: at ss_cold 8.5, 3.0 and 0.9 mV short in the blocks from 250, 300 and 350 ns, at tt 1.3, 0.5 and 0.2 mV, a time constant near 45 ns at the end. So the gate bias is within 1 mV from about 350 ns at ss_cold and 250 ns at tt; the channel nodes SP and XP are within 1.4 mV from 300 ns at both corners.
- `quad`: the channel resistors are 4.9 kohm (res_high_po_0p35, 4 um) in place of 21 kohm, redrawn in `layout/quad.tcl`. DRC and LVS pass.
- `ifamp`: the input bias resistors are 26 kohm in place of 50 kohm, which moves the input corner from about 1 to about 2 MHz (1.83 MHz at tt in `ifamp_op`). A 2 pF decoupling capacitor on VCM, tried beside it, changed nothing and was not kept. With 26 kohm the IM3 products at ss_cold, -25 dBm a tone, stay within 0.1 dB for every window opening from 0.4 to 2.0 us.

The cost is about 0.5 dB of conversion gain (13.44 to 12.96 dB at tt with gm and quad extracted, `conv_gain`), most of it the channel resistors' load on the 150 ohm channel nodes. Every transient bench now opens its window after 400 ns (`conv_gain` from 400 to 500 ns, the two-tone from 400 ns to 1.4 us), `power` reads from 300 ns, and the model's LO run settles for 300 ns. That last window, 300 to 350 ns, has the gate bias 3 mV short at ss_cold by the check above; against the switch's 0.78 V of overdrive there that is about 0.4 % of its conductance, an estimate that was not run through the model. The window was kept at 300 ns because the LO run is most of each iip2 sample's time.

### Time step

The benches run at a 4 ps maximum step in place of 2 ps. On the landed circuit at tt, schematic, -35 dBm a tone, a 1.8 us two-tone read every output component from 16 to 23 MHz within 1 dB at 1, 2 and 4 ps and with reltol at 1e-5, and `conv_gain` read 13.4428 dB at 2 ps against 13.4437 dB at 4 ps. The step halves the run time because ngspice holds the maximum step almost everywhere.

## Two-tone level

Run: `make two-tone`, the `two_tone` deck at 8 levels from -45 to -10 dBm a tone, both modes, three corners, gm and quad extracted (`records/two_tone.csv`, `doc/two_tone.png`). The table gives the worse IM3 product at the output in dBm in 50 ohm, HL, and the slope of the IM3 over 10 dB centred on each level (`im3_slope` in the record).

| Level (dBm a tone) | tt: IM3 (dBm), IIP3 (dBm), slope | ss_cold | ff_hot |
|---|---|---|---|
| -45 | -103.4, -9.32 | -111.2, -5.49 | -102.6, -9.73 |
| -40 | -95.6, -5.73, 1.09 | -97.9, -4.62, 1.85 | -94.7, -6.14, 1.10 |
| -35 | -92.5, +0.25, 0.79 | -92.7, +0.25, 1.36 | -91.6, -0.22, 0.62 |
| -30 | -87.7, +5.34, 1.86 | -84.4, +3.58, 2.39 | -88.6, +5.76, 1.42 |
| -25 | -73.9, +5.95, 2.94 | -68.8, +3.27, 3.10 | -77.4, +7.70, 2.67 |
| -20 | -58.3, +5.61, **3.11** | -53.4, +3.01, **2.98** | -61.9, +7.42, **3.15** |
| -15 | -42.9, +5.30, 3.07 | -39.0, +3.20, 2.71 | -46.0, +6.90, 3.32 |
| -10 | -27.7, +4.95 | -26.3, +4.04 | -28.7, +5.52 |

- `two_tone` reads IIP3 at -20 dBm a tone, the only level of the sweep at which the slope over the 10 dB around it is within 3 +- 0.3 at all three corners in both modes (HG reads 3.11, 3.00 and 3.15). The tone gain there is 0.05 to 0.11 dB below its value at -45 dBm.
- Below -30 dBm the products stop falling 3:1 and sit near -92 dBm at the output at every corner. This is a second component, not the settling drift: it holds for windows opening from 0.5 to 1.0 us, and on the schematic at tt it appears abruptly between -45 and -42.5 dBm a tone (the lower product -89.5 dBc at -45 dBm and -74.0 dBc at -42.5 dBm) and then grows little.
- It is not numerical. Design decks at -47.5 and -42.5 dBm read the same within 0.5 dB at a 1 ps step, with reltol 1e-6, vntol 1e-9 and abstol 1e-15, and with device bypass off.
- It comes from the LO buffer's drive. With the Gm stage replaced by a linear 214 ohm source (a copy of `quad_two_tone`), the jump is still there at XP and XN (-101 to -72 dBc for 5 dB more drive). With the LO buffer replaced by ideal pulses with the same edges, diagnosis only, the products grow about 2.4 dB per dB with no jump (-98 to -86 dBc). Removing the antiphase hold between the two chains changes nothing. Which stage of the chain answers to the signal was not found.
- At -20 dBm the IM3 products lie 30 to 39 dB above that level, so the component moves the IIP3 reading by under 0.15 dB.
- At -20 dBm HL reads +5.61, +3.01 and +7.42 dBm and HG +5.55, +3.37 and +6.88 dBm at tt, ss_cold and ff_hot. LIN_EN gains 0.06 dB at tt.

## Crossings of the repaired circuit

Run: `signoff sim signoff/design/crossings.toml s11 stability ifamp_op conv_gain startup hold --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high`, gm and quad extracted, with the corners of the earlier crossings table.

| Figure | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| Conversion gain, HL (dB) | 12.73 | 12.83 | 13.21 | 12.91 |
| Quad gate peak in operation (V) | 1.825 | 1.589 | 1.730 | 1.680 |
| S11, worst over the band (dB) | -9.96 | -10.85 | -10.48 | -10.57 |
| Main current over eleven replicas | 1.07 | 1.03 | 0.94 | **1.22** |
| Switch held on / off, Vgs - Vth (V) | 0.94 / -0.94 | 0.92 / -0.79 | 0.78 / -0.93 | 1.08 / -0.81 |
| Beta-multiplier loop gain (dB) | -4.85 | -3.92 | -4.32 | -4.51 |
| LO self-bias phase margin (deg) | 82.8 | 90.2 | 81.6 | 93.7 |
| Start-up, iref_ratio | 1.00 | 1.00 | 1.00 | 1.00 |
| Master current (uA) | 16.9 | 35.6 | 24.4 | 23.5 |
| LO duty at a quad gate (%) | 51.6 | 50.1 | 50.1 | 49.2 |
| LO swing at a quad gate, peak to peak (V) | 1.79 | 1.58 | 1.65 | 1.74 |
| Largest quad gate voltage in hold with the LO running (V) | 1.891 | 1.712 | 1.711 | 1.892 |
| IF amplifier gain at 20 MHz (dB) | 5.06 | 6.07 | 6.67 | **4.68** |
| IF amplifier headroom (mV) | 81 | 105 | 61 | 136 |
| IF amplifier two-tone IIP3 at its input, 1 / 5 MHz apart (V) | 2.27 / 2.23 | 2.01 / 1.98 | 2.49 / 2.47 | 2.64 / 2.54 |

The new rows hold at every crossing, with the hold peak under each crossing's VDD + 0.1 V. `main_current` still misses at ff_rc_high, where the gm schematic did not change; attempt 1 in `doc/attempts/main_current_1.md` narrows the spread and waits for the gm redraw. The two-tone was not run at the crossings.

## Model and mismatch on the repaired circuit

Run: `make model`, gm and quad extracted. The two-tone is the bench's own run of the `two_tone` deck in each mode at -20 dBm a tone, and the gain is held against its own run of `conv_gain`'s deck.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| HL IIP3, model / two-tone (dBm) | +5.72 / +5.61 | +3.34 / +3.01 | +7.34 / +7.42 |
| HG IIP3, model / two-tone (dBm) | +5.79 / +5.55 | +3.72 / +3.37 | +6.95 / +6.88 |
| HL gain, model / `conv_gain`'s run at -30 dBm (dB) | 13.03 / 12.96 | 12.84 / 12.76 | 13.01 / 12.94 |
| HL gain of one tone in the two-tone at -20 dBm (dB) | 12.89 | 12.66 | 12.90 |
| Drains' IIP3, model / two-tone (dBm) | +8.34 / +8.73 | +5.02 / +4.91 | +11.93 / +13.94 |
| Running c1, model / two-tone | 2.58 at -15.3 deg / 2.54 at -15.5 deg | 2.36 at -16.6 deg / 2.29 at -16.2 deg | 2.80 at -13.8 deg / 2.77 at -14.1 deg |
| HL IIP3 minus HG IIP3, model / two-tone (dB) | -0.07 / +0.06 | -0.39 / -0.36 | +0.38 / +0.54 |

- The model's gain agrees with `conv_gain`'s small-signal run within 0.08 dB at every corner, where the third landing compared it with a compressed two-tone and read 0.24 to 0.73 dB (R24). Its HL IIP3 agrees with the transistors within 0.33 dB.
- The model's stage breakdown at tt gives the Gm stage +7.4 dBm, the switches' cubic terms +14.2 dBm, their g2 on the stage's common-mode second order +18.5 dBm and the IF amplifier +11.8 dBm, close to the third landing's.
- Over 20 mismatch samples (`signoff sim signoff/mixer.toml iip2 --corner tt --samples 20 --out build/records/iip2`) the worst IIP2 is +40.6 dBm and the worst IF output offset 70.5 mV, both in sample 17, against the third landing's +42.0 dBm and 79.9 mV; the offset row stays unmet. The worst LO duty error over the four quad gates is 2.08 %.

## LO_HOLD with the LO running

LO_HOLD is a test input, and the LO may keep running while it is asserted. In hold `bias` lifts VGQA to VDD and pulls VGQB to VSS, and `lobuf` holds LOA high and LOB low, so no quad coupling capacitor holds charge: each gate and the LO side of its capacitor sit at the same rail. `mixer_iq` does the same with VGQIA and PH0 high and the other three nets and lines low.

Each chain's taper in `lobuf`, and each phase's taper in `lodiv`, is an inverter with a RUN device under its NMOS and a HOLD device over its PMOS. In hold both stacks open and a 1 um device holds the taper's output low (chain A, PH0) or high (chain B, the other lines). Every chain and phase cell carries both hold devices, one of them tied off, so the lines are loaded alike in operation. The PMOS stacks are sized to keep the LO duty near 50 % and the crossing near VDD/2 (`signoff sim signoff/mixer.toml lobuf --corner tt,ss_cold,ff_hot`, schematic):

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| Duty at LOA (%) | 50.5 | 50.6 | 50.3 |
| LOA/LOB crossing (V) | 0.95 | 0.90 | 0.98 |
| Buffer current (mA) | 2.67 | 2.34 | 3.04 |

The bias nets fall back from VDD through their replicas in some 20 to 30 ns after release, more slowly than the coupled swing returns. If the lines restarted at once, the gates would carry the LO's upper half on a level still above its running value, up to 0.18 V over VDD (copies below). RUN therefore rises through a weak PMOS into 200 fF on release, and the lines keep their hold levels for 14 to 33 ns (21, 33 and 14 ns at tt, ss_cold and ff_hot) before they restart. RUN falls within a few hundred ps on assertion, and its capacitor ends on VDD, so a supply ramp lifts RUN with it and the LO starts with the supply.

Runs: `signoff sim signoff/mixer.toml hold` and `signoff sim signoff/mixer_iq.toml iq_hold` at the three corners (gm and quad extracted). The peak is the largest quad gate voltage from 100 ns (80 ns in `iq_hold`) to 100 ns after release, over an assertion and a release from a 200 ohm driver with 100 ps edges.

| Figure (V) | tt | ss_cold | ff_hot |
|---|---|---|---|
| `mixer`, gate peak in hold from the operating point | 1.80 | 1.71 | 1.89 |
| `mixer`, gate peak over assertion and release | 1.80 | 1.71 | 1.89 |
| `mixer`, smaller gate swing 80 to 100 ns after release | 1.66 | 1.65 | 1.68 |
| `mixer_iq`, gate peak over assertion and release | 1.77 | 1.74 | 1.85 |
| `mixer_iq`, smallest gate swing 80 to 100 ns after release | 1.63 | 1.33 | 1.70 |

In `mixer` no gate goes above the peak it reaches in hold. In `mixer_iq` the release takes no gate more than 4 mV above VGQIA's hold level (1.762, 1.673 and 1.850 V at tt, ss_cold and ff_hot); at ss_cold the pair's peak of 1.74 V comes just after assertion, while PH0 turns from its last pulse to its hold level.

On copies of both cells with RUN held low (XNRUN's gate on VDD), the lines never restart, and at tt the gate swing 80 to 100 ns after release read 0.022 V in `hold` and 0.049 V in `iq_hold`, so both swing rows fail on a buffer or divider that does not come back, while the peak rows pass.

`lodiv` restarts later than `lobuf`: its RUN rises through a PMOS of twice the length, so the lines keep their hold levels for 32 to 67 ns, because VGQIA falls back through its 20 kohm shift resistor more slowly than VGQA does through its replica. Copies of both cells that restarted at once read a gate peak over assertion and release of 1.95, 1.89 and 2.02 V (`mixer`) and 2.13, 1.89 and 2.24 V (`mixer_iq`) at tt, ss_cold and ff_hot.

At the six crossings, `mixer` (`signoff sim signoff/design/crossings.toml hold lobuf startup stability --corner ...`, gm and quad extracted where the bench uses them):

| Crossing | ff_cold_hv | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high | ss_hot_lv |
|---|---|---|---|---|---|---|
| Gate peak over assertion and release (V) | 1.89 | 1.89 | 1.71 | 1.72 | 1.89 | 1.71 |
| Smaller gate swing 80 to 100 ns after release (V) | 1.71 | 1.79 | 1.53 | 1.60 | 1.74 | 1.61 |
| Duty at LOA (%) | 52.0 | 50.8 | 50.3 | 50.5 | 50.3 | 50.7 |
| LOA/LOB crossing (V) | 1.19 | 1.03 | 0.88 | 0.90 | 0.98 | 0.90 |
| Gate duty from start-up (%) | 50.8 | 49.5 | 49.6 | 51.4 | 49.1 | 50.0 |
| Gate swing from start-up (V) | 1.77 | 1.79 | 1.58 | 1.64 | 1.74 | 1.60 |
| LO buffer's phase margin (deg) | 90.7 | 82.7 | 90.1 | 81.6 | 93.6 | 83.5 |

Every `mixer` row that these benches carry holds at the six crossings.

## Start-up figures

- `startup_lo` used to slice the gate with a clipped ramp about its bias, which reads exactly 50 % for a gate that sits still. The bench now slices the gate and the buffer output at their own means and prints the gate's peak-to-peak swing, held by the own row `startup_lo_swing` (at least 1.2 V). A copy with the LO self-bias resistor opened (`tests/faults/lo_selfbias_open.patch`, schematic) read a duty of 42.7, 39.5 and 42.5 % at tt, ss_cold and ff_hot, which the 40 to 60 % window passes at two corners, and a swing of 1 uV at all three, which the swing row fails. The patch is a planted fault of `mixer.toml`.
- The master current is now taken from the IBIF mirror's current times the width of the master branch over that of the mirror, read from the devices (6/7), where a constant of 1.2 had been left from an older mirror. The own row `startup_master` holds it at 10 uA or more at every corner, so two copies that both stay dead can no longer pass as a ratio of 1. It reads 24.7, 15.8 and 37.8 uA at tt, ss_cold and ff_hot (`startup`, schematic bias).

## Model tests

The pytest cases now reach the code that makes the gated figures. `tests/test_model_known.py` builds a synthetic mixer (a cubic transconductor with known coefficients, ideal switches of 50 mS, an IF pair of 10 mS with a known cubic, resistive networks) and checks, against values worked out by hand in its comments, the conversion gain through `chain` (28.99 dB), the IIP3 (-2.43 dBm, with the Gm stage's and the IF amplifier's cubic terms against each other), the IIP2 through `iip2.terms` (+34.29 dBm), the switches' own IIP3 (+10.48 dBm) and the noise figure with an absolute back-end density (4.74 dB), each within 0.2 dB. Each has a sign-flipped and a factor-of-2 variant that must miss its hand value by more than 0.2 dB. The hand values keep the truncation to the model's 11 LO harmonics, which moves the gain by 2 dB on this network. The 2/pi case runs at 11 harmonics too, where it gives 0.976 of 2/pi (0.9996 at 81). The ngspice log check refuses "no such command", "aborted", "undefined parameter" and "unable to open" and a non-zero exit, each from a canned log in `tests/cases`.

The six slips that the earlier cases let through were applied to a copy one at a time:

| Slip | Caught by |
|---|---|
| Available amplitude halved in `first_order` | gain, IIP3, IIP2 and switch IIP3 cases |
| Sign of the Gm stage's third-order currents | IIP3 cases |
| Sign of the switch conductance | gain, IIP3, IIP2, noise and switch IIP3 cases |
| Square root missing in the IIP3 | IIP3 and switch IIP3 cases |
| Drain term doubled in `iip2.terms` | IIP2 case |
| 3/4 doubled in the quad's cubic currents | switch IIP3 case, which was added for it, because ideal switches carry no cubic term |

The noise case found that the model left out the upper sideband of 5 f_LO (12.12 GHz), although its comment named both. It is now in, and a case holds each sideband's share to 1e-9. Its first version passed with the sideband missing, because pytest's default absolute tolerance of 1e-12 swallowed densities of 1e-16 V^2/Hz.

## CI time

Run: `.ci/run` on a clean clone with an empty HOME, on the 8-core development machine with nothing else running, four times on this machine.

| Commit of the run | Wall time | CPU time | `mixer.toml` rows / faults | `quad.toml` rows / faults |
|---|---|---|---|---|
| Benches repaired, main-bias fault judged by the model bench, HG two-tone at every corner | 45.5 min | 271 min | 1548 s / 939 s | 113 s / 118 s |
| Main-bias fault judged by `s11`, HG two-tone at tt alone | 27.6 min | 165 min | 1270 s / 133 s | 122 s / 117 s |
| The same, after a commit of documents alone | 30.4 min | 177 min | 1352 s / 159 s | 146 s / 150 s |
| The same with `gm.toml` and `quad.toml` run beside `mixer.toml` (taken out again) | 31.8 min | 217 min | 1761 s / 143 s | 469 s / 380 s |

All passed: SIGNOFF PASS on `gm.toml` and `quad.toml`, SIGNOFF OPEN on `mixer.toml` with every failure in `signoff/pending`. The figures compared between the first two (conversion gain, S11 and the model's HL IIP3 at three corners, power, the IIP2 of each of the 20 samples) agree to every printed digit. The first of them had taken 22.4 minutes and 126 CPU-minutes on an earlier development machine. On this one a conv_gain run alone takes 131 s against 85 s there, and under load the gap grows: with up to 17 ngspice runs on the 8 cores, a conv_gain run took 8.7 minutes of wall time.

The same code ran 27.6 and 30.4 minutes, so the wall time sits at the 30 minutes aimed for and the CPU time 10 to 18 % over the 150 CPU-minutes aimed for. Running the other configurations beside the mixer's, to fill the cores that its end leaves idle, loaded the machine more and made every run slower, so `make signoff` runs them one after another again.

Wall time of each run in the second, from the times of the files that each run left in `build/signoff` (up to 15 ngspice runs shared the 8 cores while the model and iip2 runs overlapped):

| Bench | Runs | Wall time a run |
|---|---|---|
| model (four ngspice runs at once at tt, three elsewhere) | 3 | 12.5 to 13.3 min |
| iip2 | 20 | 2.5 to 6.8 min |
| conv_gain, `mixer.toml` | 3 | 6.5 min |
| conv_gain, `quad.toml` and its fault | 6 | 1.8 to 2.0 min |
| power | 1 | 4.8 min |
| startup, and its two faults | 3, 6 | 0.3 to 1.4 min |
| hold, ifamp_op | 1, 3 | 0.3 to 0.5 min |
| s11, stability, and the main-bias fault's s11 | 3, 3, 3 | 1 s or less |

What the changes bought, against the third landing's 49.3 minutes and 252 CPU-minutes in its own record:

- The two-tone runs once a mode and corner, inside the model bench, and no longer a third time for HL alone. Each run is 1.4 us at a 4 ps step, about 6 CPU-minutes extracted on this machine, against 12 CPU-minutes a mode for 1.8 us at 2 ps. The HG run is made at tt alone, where `iip3_tran_gain` is judged; `make two-tone` records both modes at every corner.
- The model's .ac runs take each run of LO sidebands in one linear sweep (23 frequencies in two sweeps), which cut an iip2 sample's .ac from about 70 s to about 1 s. A sample now takes about 2.5 CPU-minutes on this machine, two thirds of it the LO run.
- The mismatch deck is gone: its offset and duty come from the operating point and the LO run that each iip2 sample already makes.
- The main-bias fault (the gate replica mirrors left at one unit) is judged by `s11`, which reads S11 of -2.2 to -4.3 dB on the patched copy, in place of the model bench at three corners, which took 15.6 minutes of the first run's wall time here.
- A larger step was tried and not taken: at 8 ps the two-tone read HL IIP3 within 0.08 dB and conv_gain within 0.01 dB of the 4 ps figures at the three corners, but neither ran measurably faster (6.1 CPU-minutes a two-tone run and 2.5 a conv_gain run, with the six runs going at once), which suggests that ngspice's error control, not the step limit, sets the step (`signoff sim ... two_tone --corner tt,ss_cold,ff_hot --at lin=1` and `conv_gain` on a copy with the step changed, gm and quad extracted).

The spec part of `mixer.toml` ends with `power`, which signoff starts after the 20 iip2 samples. On 2 cores the whole run would need 83 to 89 minutes of CPU time a core, inside CI's 120 (an estimate; no 2-core run was made). The model bench's limit is 30 minutes, 2.3 times its wall time here; every other bench keeps signoff's 30 minutes, at least 4 times its wall time.

### Cost of an iip2 sample

We timed each run of sample 1 alone, from the decks in its run folder under signoff's start-up file, with other jobs sharing the machine (so each figure moved by up to 10 % between repeats).

| Run | CPU before | CPU after | Change |
|---|---|---|---|
| LO run | 71 to 80 s | 38 s | coarse start up to 270 ns |
| DC fits | 39 to 45 s | 28 to 32 s | device bypass |
| .ac runs | 1.7 s | 1.6 s | none |
| Operating point | 0.4 s | 0.3 s | none |
| Model in Python | 11.2 s | 0.4 s | one OpenBLAS thread |
| Sample | 123 to 138 s | 68 to 72 s | |

- The LO run held its 4 ps limit from t = 0, 87 500 steps for 350 ns. It now runs to 270 ns with no step limit and trtol at 56 (ngspice's default is 7), stops, and resumes at 4 ps for the last 30 ns of the settle and the 121-period window, which still opens at 300 ns. That takes 20 700 steps to 270 ns, rejected ones included, and 20 000 after it, none rejected. Newton's tolerance (reltol 1e-4) is the same throughout. On sample 1 the mean of each quad gate over the window moved by 0.1 mV and that of SP, SN, XP and XN by 0.02 mV, well inside the 1 mV to which the gate bias has settled at 300 ns.
- ngspice applies an option changed during the pause only to the next analysis, so trtol stays at 56 after the resume. The 4 ps limit sets every step there.
- Each point of the DC sweeps takes 14 Newton iterations, as many as a cold operating point, whatever the step, so ngspice seems to solve every point afresh. With `bypass=1` it skips the devices whose terminals did not move, and the swept currents agree with the full evaluation to 1e-10.
- OpenBLAS ran a thread a core for the model's small least-squares fits.

All 20 samples (`signoff sim signoff/mixer.toml iip2 --corner tt --samples 20 -j 3`, three at a time, load average near 8 on the 8 cores) took 25.7 CPU-minutes of user time against 41.3 in the run they were compared with, whose load is not known, so the whole run gained 38 % where a sample timed alone gained 45 to 50 %. No figure moved more than below.

| Figure | Largest change over the 20 samples |
|---|---|
| `iip2_dbm` | 0.03 dB |
| `iip2_gm_dbm`, `iip2_ifamp_dbm` | 0.006 dB |
| `iip2_switches_dbm` | 0.08 dB (sample 13, where the term is at +93.7 dBm) |
| `cg_20mhz_db`, `cm_to_dm_db` | 0.005 dB |
| `if_offset_mv` | none |
| `lo_duty_*_pct` | 0.016 % (two samples of the 4 ps grid) |

Measured on sample 1 and not taken:

| Option | LO run | Change |
|---|---|---|
| trtol 200 up to 270 ns | 25 s | gate mean 2.5 mV, IIP2 +0.07 dB |
| trtol 200 up to 250 ns | 28 s | gate mean 1.1 mV, IIP2 +0.06 dB |
| reltol 1e-3 for the whole run, no step limit up to 300 ns | 30 s | gate mean 1.5 mV, IIP2 +0.05 dB |
| trtol 56 up to 300 ns, window straight after | 33 s | gate mean 0.3 mV, IIP2 +0.01 dB |
| No step limit up to 300 ns at the default trtol | 66 s | IIP2 +0.006 dB |
| A maximum step of 8 ps from t = 0 | 70 s | IIP2 -0.13 dB |
| Device bypass in the LO run, 4 ps from t = 0 | 64 s | IIP2 -0.006 dB |
| 60 LO periods in the window in place of 121 | about 6 s less | IIP2 +0.06 dB |

The model bench keeps its LO run and fits as they were. It runs at ss_cold, where the gate bias is still 3 mV short at 300 ns, and its figures were recorded without these changes.

## Linearisation redesign

### What limits the Gm stage

The running Gm stage is compressive, and the cause is not the main devices' own cubic term. We found it with a design deck of the Gm stage alone (the bench balun, `lt` and the gm devices with forced biases, the running quad replaced by 150 ohm through 3.2 pF, which gives the running c1). That deck is not kept in the project, so its figures below are design estimates and every row is judged on the whole mixer.

- The common-mode IM2 current at the tone spacing flows through the 60 ohm of `lt` to VSS. The landed gates were held at that frequency by 21 kohm to a fixed VGM, so the IM2 voltage appeared on vgs and mixed with the tones. With the inductor's resistance set to 10 ohm in the deck, the drains' IIP3 rose from +3.3 to +7.2 dBm (main pair 96 um at 0.9 mA), and with the bodies tied to the sources to +5.3 dBm.
- The stage's IM3 phasor lies at 164 degrees from the drain fundamental (180 degrees is compressive). An aux fed from its own drain adds compression of the same sign, so the planned PMOS aux can only make it worse. Widths of 100 to 400 um did so at every bias tried (attempt 1), and the landed 8 um aux moves the drains by at most 0.25 dB.
- Toward moderate inversion the main pair's own cubic term is expansive (a DC fit of 288 um at 0.5 mA gives k3/k1 of +190 per V^2 of source swing), but it does not take over from the spacing term at any current that still matches the input.

The fix that we kept biases each main gate from a one-finger replica whose source sits on the opposite input, the node that the gate's coupling capacitor already follows. The gate then follows the sources' common mode at the tone spacing, and the main current mirrors the replica's whatever the inductor's drop, which also closes `main_current`. For a 96 um main pair the design deck gives +6.7/+7.9 dBm (lower/upper product) at 0.87 mA against +3.3 dBm at 0.91 mA with the landed bias.

### Attempts at a working aux

Three designs were tried for the LIN_EN improvement, each recorded in its own note under `doc/attempts/`:

1. The plan as written (main pair toward moderate inversion, weak-inversion PMOS aux from its own drain). The aux worsens IIP3 at every bias.
2. The replica gate bias with the main pair toward moderate inversion. The stage turns toward expansive, but its IM3 phasor lies 55 degrees off the drain fundamental, so the aux cancels only the in-phase part and the worse product does not improve.
3. A PMOS aux cross-coupled from the opposite drain through a phase-lead network. On the running mixer it reaches +7.2 dBm in HL against +1.8 dBm in HG at tt (5.4 dB) with VGA forced, but only in a window under 30 mV wide, with the aux in triode, the drains no better than in HG, and no usable bias at ss_cold or ff_hot. It was not taken.

The phase limit of the review of the revised plan (R17) is met on the schematic of the design we kept (c1 lags by 9 to 10 degrees) and missed once gm and quad are extracted (14 to 17 degrees, see below), but the phase is not what stops the aux. The aux that stays in the design is the landed one (8 um, about 40 uA), and LIN_EN moves IIP3 by -0.4 to +0.7 dB in the runs below. `iip3_tran_gain` stays unmet, with its best figure of 5.4 dB from attempt 3, and stands in `signoff/pending` with the three records named in its row.

### Stage breakdown of the design

Run: `signoff sim signoff/mixer.toml two_tone --corner tt,ss_cold,ff_hot`, schematic of every block (before the layout keys were added), tones 1 MHz apart at -25 dBm, window from 800 ns. The drains are read at RF, XP/XN and the output at IF. c1 is the differential drain phasor over the differential source phasor with the quad running.

| Figure | tt HL | tt HG | ss_cold HL | ss_cold HG | ff_hot HL | ff_hot HG |
|---|---|---|---|---|---|---|
| IIP3 at the output (dBm) | +5.37 | +5.23 | +7.10 | +7.49 | +7.38 | +6.78 |
| IIP3 at XP/XN (dBm) | +6.60 | +6.73 | +9.02 | +8.44 | +10.24 | +9.80 |
| IIP3 at the drains (dBm) | +8.93 | +9.32 | +4.22 | +3.63 | +18.50 | +18.49 |
| c1, magnitude | 2.67 | 2.81 | 2.45 | 2.56 | 2.88 | 3.06 |
| c1, phase (deg) | -10.0 | -10.1 | -10.3 | -10.4 | -9.3 | -9.5 |
| XP/XN over drains (dB) | -0.10 | +0.01 | +0.27 | +0.35 | -0.39 | -0.24 |
| Gain of one tone (dB) | 13.67 | 14.27 | 13.49 | 13.93 | 13.61 | 14.37 |

- At tt the back end limits. Taken apart by adding IM3 powers, the quad refers to about +10.4 dBm at the port and the IF amplifier to about +11.5 dBm, so the back end together is about +7.9 dBm, as budgeted.
- At ss_cold the drains limit (+4.2 dBm), and the output reads 3 dB better than the drains at this level (-25 dBm a tone). With gm and quad extracted the same reading at ss_cold proved to be an artefact of the level (see Two-tone level), and this one was not run again at -15 dBm.
- At ff_hot the Gm stage is far from limiting (+18.5 dBm) and the back end sets the figure.
- HL IIP3 is +5.4 to +7.4 dBm at the three corners, against +2.1, -1.1 and +4.4 dBm for the landed circuit. The gain lost to moving gain out of the IF amplifier is 1.6 dB at tt.

The same run with gm and quad extracted (`signoff sim signoff/mixer.toml two_tone --corner tt,ss_cold,ff_hot` after the layout keys were added to `mixer.toml`):

| Figure | tt HL | tt HG | ss_cold HL | ss_cold HG | ff_hot HL | ff_hot HG |
|---|---|---|---|---|---|---|
| IIP3 at the output (dBm) | +5.63 | +5.53 | +9.50 | +8.81 | +7.57 | +7.01 |
| IIP3 at XP/XN (dBm) | +6.67 | +6.81 | +7.64 | +6.63 | +10.13 | +9.68 |
| IIP3 at the drains (dBm) | +9.45 | +9.89 | +2.57 | +2.13 | +19.00 | +18.30 |
| c1, magnitude | 2.60 | 2.72 | 2.37 | 2.45 | 2.82 | 2.99 |
| c1, phase (deg) | -15.6 | -16.0 | -16.6 | -16.9 | -14.1 | -14.6 |
| Gain of one tone (dB) | 13.14 | 13.66 | 12.91 | 13.29 | 13.17 | 13.85 |

The drawn core adds 4 to 6 degrees of drain lag. At tt and ss_cold the drain's time constant, omega C_d abs(c1)/(2 g1) = tan of the lag, is 0.28 and 0.30, over the 0.25 that the review of the revised plan asks (R17), and 0.25 at ff_hot. It does not decide the aux here, which fails for the reasons above, but any later aux must win those degrees back. These runs read IIP3 at -25 dBm a tone. At ss_cold that level puts the products on a component that grows with the tones (see Two-tone level below), so the ss_cold columns of this table are not a valid IIP3; at -15 dBm the extracted mixer reads +3.08 dBm HL with the drains at +5.03 dBm, and the earlier reading that the back end cancels the Gm stage's IM3 there does not hold.

### Aux sweep

Run (on the PMOS aux of the second design; the bench now sweeps the fourth design's tail current, see Aux sweep and the two-tone level): `signoff sim signoff/mixer.toml aux_sweep --corner tt,ss_cold,ff_hot`, schematic of every block, HL, tones 1 MHz apart at -25 dBm. The bench reads the aux gate bias VGA that `bias` sets, then forces VGA through 1 ohm at five points 30 mV apart with the middle one at the bias, and reads the output's and the drains' IIP3 (worse product) at each. A lower VGA gives the PMOS aux more current.

| Corner | VGA from `bias` (V) | Output IIP3 at -60, -30, 0, +30, +60 mV (dBm) | Drain IIP3 at the same points (dBm) |
|---|---|---|---|
| tt | 0.878 | +5.58, +5.49, +5.35, +5.14, +4.87 | +9.18, +9.11, +8.96, +8.72, +8.37 |
| ss_cold | 0.658 | +6.76, +6.51, +6.06, +5.48, +5.01 | +4.30, +4.43, +4.68, +5.03, +5.34 |
| ff_hot | 1.066 | +7.22, +7.18, +7.14, +7.08, +7.00 | +18.69, +18.77, +18.82, +18.80, +18.62 |

There is no null within 60 mV of the bias at any corner. The output moves by 0.2 to 1.8 dB over the whole span, and more aux current helps it a little at every corner while it helps the drains at tt and harms them at ss_cold. Because no null exists, the aux bias law of the plan (a law fitted to the null at each corner) has nothing to follow, and the landed law, a replica diode fed from the master current, stays.

### Back end

The IF amplifier keeps its input pair (80/0.3 um, 1.8 mV offset sigma) and takes more degeneration (230 ohm), 40% more current (seven mirror units) and a lower tail voltage (0.17 V at tt). Its loads are now 8 kohm with a bleed of 35 of 40 units, which keeps the output common mode at 1.32 to 1.36 V. `ifamp_op` now takes its bias from `bias` and `startup`, so it runs at the corner's true current. The table comes from `signoff sim signoff/mixer.toml ifamp_op --corner tt,ss_cold,ff_hot` on the schematic; CI gives the same gain and headroom.

| `ifamp_op` | tt | ss_cold | ff_hot |
|---|---|---|---|
| Gain at 20 MHz (dB) | 5.67 | 5.01 | 6.20 |
| Two-tone IIP3 at the input, 19 and 20 MHz (V) | 2.62 | 2.23 | 2.33 |
| Two-tone IIP3 at the input, 15 and 20 MHz (V) | 2.43 | 2.09 | 2.21 |
| HD3 IIP3 at the input (V) | 3.33 | 2.85 | 2.82 |
| Headroom, smallest Vds - Vdsat (mV) | 96.7 | 60.2 | 138.9 |
| Pair current (mA) | 2.05 | 1.24 | 3.24 |
| IBIF from `bias` (uA) | 28.9 | 18.5 | 44.3 |

The quad's switches went from 24 to 12 um, their gate coupling from 75 to about 250 fF, and the channel level from 0.31 to 0.15 V, which raises the LO overdrive in volts and keeps the gate within VSS - 0.1 V and VDD + 0.1 V (1.78 V peak at ss_cold). A design bench, `quad_two_tone`, drives the quad and IF amplifier from a 214 ohm Thevenin stand-in for the Gm stage (`signoff sim signoff/mixer.toml quad_two_tone --corner ...`, schematic, 0.4 V per tone).

| `quad_two_tone` | tt | ss_cold | ff_hot |
|---|---|---|---|
| IIP3 at XP/XN, referred to the source, before / after (V) | 6.21 / 8.37 | 5.92 / 9.79 | 6.18 / 9.36 |
| Gain, source to XP/XN, before / after (dB) | -5.80 / -5.32 | -5.77 / -5.23 | -5.72 / -5.29 |
| Gate peak after (V) | 1.748 | 1.776 | 1.737 |

At 0.4 V per tone the IM3 falls 3.7:1 rather than 3:1 against a run at 0.2 V, so this bench is not wholly small-signal. The before and after figures are compared at the same level, but their absolute values depend on it.


### Crossings

Run: `signoff sim signoff/design/crossings.toml BENCH --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high` for BENCH in s11, stability, ifamp_op, conv_gain and startup, with gm and quad extracted. `signoff/design/crossings.toml` adds four corners to the mixer's configuration and is not run in CI: ss at 1.89 V and -40 C with passives high (slow and cold at high supply), ff at 1.71 V and 85 C with passives low (fast and hot at low supply), ss at 1.71 V and -40 C with passives low, and ff at 1.89 V and 85 C with passives high.

| Figure | ss_cold_hv | ff_hot_lv | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| Conversion gain, HL (dB) | 13.41 | 13.12 | 13.75 | 13.37 |
| S11, worst over the band (dB) | -9.96 | -10.85 | -10.48 | -10.57 |
| Main current over eleven replicas | 1.07 | 1.03 | 0.94 | **1.22** |
| Switch held on / off, Vgs - Vth (V) | 0.88 / -1.01 | 0.87 / -0.84 | 0.72 / -0.99 | 1.04 / -0.85 |
| Beta-multiplier loop gain (dB) | -4.85 | -3.92 | -4.32 | -4.51 |
| LO self-bias phase margin (deg) | 83.2 | 90.4 | 81.8 | 93.9 |
| Start-up, iref_ratio | 1.00 | 1.00 | 1.00 | 1.00 |
| LO duty at a quad gate (%) | 51.0 | 50.7 | 50.7 | 50.6 |
| IF amplifier gain at 20 MHz (dB) | 5.08 | 6.12 | 6.74 | **4.69** |
| IF amplifier headroom (mV) | 81 | 105 | 61 | 136 |
| IF amplifier two-tone IIP3 at its input, 1 / 5 MHz apart (V) | 2.20 / 2.07 | 1.96 / 1.88 | 2.42 / 2.32 | 2.53 / 2.32 |
| Spread of the LO over the four gates (%) | 0.29 | 0.36 | 0.37 | 0.29 |

- `main_current` misses at ff_rc_high. There the master current is lowest for ff (high resistors, 85 C), the replica runs toward weak inversion, and its 0.7 V lower Vds counts for more. The fix holds the replica's drain near the main device's Vds, which changes the drawn gm. It is listed under `crossings` in `signoff/pending`.
- The IF amplifier's gain is lowest at ff_rc_high (high loads against a 1/R bias), below the `ifamp_gain` row as at every corner.
- At ff_hot_lv the IF amplifier's two-tone IIP3 falls to 1.96 V, below the 2.2 V we aimed for. The mixer's two-tone was not run at the crossings.

### Mismatch

Run: `signoff sim signoff/mixer.toml mismatch --corner tt --samples 20`, 20 fixed seeds. The bench takes the IF output's differential DC offset from an operating point with the LO idle, and the duty at the GA1 and GB1 quad gates from 40 LO periods from 150 ns, each gate sliced at its own mean. It was run twice with the transient running to 216 ns: first on the schematic of every block, then with gm and quad extracted, which renumbers the devices and so changes every sample's draws. The CI run, with the 150 ns window and gm and quad extracted, gives the same worst offset (79.9 mV) and worst duty error (2.14 %).

| Figure | Nominal | Schematic: least / greatest | Extracted gm and quad: least / greatest | Row limit |
|---|---|---|---|---|
| IF output offset, magnitude (mV) | 0.0 | 0.04 / 55.96 | 1.27 / 79.92 | 56 |
| Worse LO duty error (%) | 1.2 | 0.54 / 2.17 | 1.09 / 2.14 | 10 |

The offset limit comes from the IIP2 budget: 6.3 mV at the IF amplifier's input for the worst of 20 samples, times its DC gain of 8.9 (a design run that forced the pair's gates 1 mV apart at tt). The output offset's sigma is 24 to 31 mV over the two runs, 2.6 to 3.5 mV at the input against the 2.9 mV budgeted, because the loads and the bleed add to the input pair's own 1.8 mV. The first run met the limit by 0.1 mV and the second misses it at 79.9 mV, so the row stands unmet in `signoff/pending`. The budget gives no duty figure, so the duty row holds the LO window of 40 to 60 %; the nominal error of 1.2 % is the buffer's own.

The model's IIP2 over the same 20 seeds (`signoff sim signoff/mixer.toml iip2 --corner tt --samples 20`, gm and quad extracted) is +42.0 dBm in the worst sample, which is sample 17, the one with the 79.9 mV offset. Its IF amplifier term alone reads +41.9 dBm. The offset row's budget of 6.3 mV at the input came from the IF amplifier's offset term alone at +35 dBm, so the IIP2 row is met with 7 dB to spare while the offset row is missed. The offset row stays, because it is our own bound on the IF amplifier's matching, and its miss stands in `signoff/pending`.

### Layout

gm and quad are drawn by `layout/gm.tcl` and `layout/quad.tcl` with the kit's device generators (`make layout`), extracted for capacitance only, and judged by `signoff run` on `signoff/gm.toml` and `signoff/quad.toml`. `signoff/mixer.toml` takes both cells extracted. The pictures are `doc/gm_layout.png` and `doc/quad_layout.png` (`make layout-png`).

- gm is 91.8 by 50.6 um. The main pair is one row of twenty one-finger units: a dummy, XMR1, four ABBA groups of XM1 and XM2, XMR2 and a dummy, so the replicas are the same unit as a main finger. The aux pair (fourth design) is a row of ten one-finger units (dummy, A B B A B A A B, dummy) on its own VSS rail, with the tail's six units directly below it so ASRC stays short, and its divider capacitors sit above each load. Every capacitor, load and bias resistor has its mirror image across the cell's axis. Extracted wiring is 379.7 fF with the fourth design's aux (`signoff run signoff/gm.toml`, figure gm.wiring_fF), 396 fF with the landed one.
- quad is 117.7 by 52.0 um. The switches are two rows of one-finger units, the lower row the upper one turned end for end, so all four switches share the array's centre. The gate tracks run GA1, GB1, GB2, GA2 beside a grounded track, so both LO phases see the same stub length, and the RF and LO coupling caps are mirrored. Extracted wiring is 533 fF (`signoff run signoff/quad.toml`). In the same extraction, phase A couples 1.32 fF to SP and SN, phase B 1.40 fF. GB1 and GB2 each couple 0.68 fF to their drain through a metal4 riser, which GA1 and GA2 do not.
- A planted fault, `tests/faults/quad_gate_strap.patch`, draws GA1's gate strap longer than its three mirror images. DRC and LVS pass it, and the row `quad_gate_balance` of `quad.toml` (spread of the LO over the four gates, at most 2 %) catches it.

## Model

The model (`model/`, run as the command benches `model` and `iip2` of `signoff/mixer.toml`) takes every input from simulations of the same netlist that the transistor benches use at the corner, so gm and quad are extracted and the other blocks are schematic. Its figures are small-signal: every product is carried to the first order in which it appears.

- **Fits.** One operating point of the whole mixer (LO and RF idle), then DC sweeps of the whole mixer with a source on every net that a fit moves, each held at its operating-point voltage. The main device's drain-node current is fitted against gate, source and drain together (every cross term to order 5), the aux's against its gate, its pair's common source and the drain (the aux pair's terms only, since the drain-only terms are the main fit's), each switch's against its channel at gate levels 25 mV apart from -0.1 V to VDD + 0.1 V, and the IF amplifier's two output currents against both gates and both outputs. Because the mixer's own devices are fitted, each mismatch sample carries its own draws into the fits.
- **Linear network.** .ac runs with one injected current at a time. The Gm stage is a Thevenin source at SP/SN, the switches' side of the quad's coupling capacitors, with the quad's gate bias nets forced to VSS so that every switch is off (R2). Its 2x2 impedance is taken at f_RF + n f_LO for n from -11 to 11, which covers the sidebands of f_LO, 3 f_LO and 5 f_LO and beyond. The IF side's 2x2 impedance at XP/XN, the IF amplifier's transfer to its gates, outputs and the bench load, and the response of every Gm-stage net to currents injected at the drains and across the main devices come from the same runs (R3). Common-mode responses at the tone spacing and at 2 f come from a run with LO_HOLD asserted, where one switch of each side conducts, as one always does when the quad runs.
- **Quad.** The LO waveform at each switch gate comes from a transient of the mixer with the LO alone (200 ns to settle, then 121 LO periods averaged into one). Each switch's conductance and its second- and third-order coefficients follow that waveform, and the quad is solved as a periodically time-varying network in the harmonic domain, keeping 23 LO harmonics. For a resistive source and ideal switches this reduces to 2/pi (a pytest case). The solution gives the running drain voltage, so c1 comes out complex with the quad attached (R17).
- **IM3.** The Gm stage's third-order currents come from the fits evaluated with the running node phasors, including the second-order products fed back through the common-mode responses at the spacing and at 2 f (R6). They enter the quad as a Thevenin source at SP/SN. The switches' cubic terms, the switches' g2 acting on the Gm stage's common-mode second-order voltage, and the IF amplifier's cubic terms add as currents in the same solution, so the four shares combine with their phases.
- **IIP2** (`iip2`, one mismatch sample a run) uses tones at 2.395 and 2.415 GHz, so IM2 falls at 20 MHz (R15). Its terms are the Gm stage's second-order currents carried through the quad, the switches' g2 on the product of the two tones, and the IF amplifier's second-order terms on the two IF tones, which include its offset acting on its cubic term (R10). They add as phasors. The bench also prints the common-mode to differential transfer at 20 MHz and the IF output offset.
- **Noise.** .noise with the switches off gives the Thevenin noise density at SP/SN at every sideband, which the quad's solution converts to the output; .noise at 20 MHz with LO_HOLD asserted gives the back end's output noise. The source is the port's 50 ohm in both sidebands of f_LO. ngspice has no periodic noise analysis, so this is an estimate.

A CPU minute or two of each model run goes to the fits, .ac and .noise runs and the LO transient; the rest is the bench's own two-tone transient, a copy of the `two_tone` deck in HL alone, against which the model's gain and IIP3 are compared.

### Model against the transistors

Run: `make model`, which is `signoff sim signoff/mixer.toml model --corner tt,ss_cold,ff_hot --out build/model`, gm and quad extracted. The transient is the bench's own copy of the `two_tone` deck in HL (tones 1 MHz apart at -15 dBm each, window from 800 ns). The drains and c1 of the transient come from the swept record below at the same level.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| HL IIP3, model / transient (dBm) | +5.69 / +4.98 | +3.13 / +3.08 | +7.35 / +6.69 |
| HL gain, model / one tone of the transient (dB) | 13.35 / 12.93 | 13.32 / 12.59 | 13.27 / 13.02 |
| Drains' IIP3, model / transient (dBm) | +8.43 / +7.13 | +4.80 / +5.03 | +12.37 / +11.42 |
| Running c1, model / transient | 2.67 at -15.6 deg / 2.49 at -14.9 deg | 2.55 at -17.9 deg / 2.23 at -14.7 deg | 2.85 at -13.8 deg / 2.76 at -14.0 deg |
| HL IIP3 minus HG IIP3, model / transient (dB) | -0.08 / +0.11 | -0.42 / -0.27 | +0.39 / +0.59 |

- HL IIP3 agrees within 0.71 dB at every corner (`iip3_error`, 1.5 dB) and the gain within 0.73 dB (`model_agreement`, 1 dB). The model reads high in both at every corner. At -15 dBm a tone the transistors already compress a little: their IIP3 at tt falls from +5.63 to +4.98 dBm and their gain by 0.2 dB between -25 and -15 dBm (swept record below), which accounts for much of the gap at tt and ff_hot.
- The shares that the model finds (stage breakdown in the datasheet) put the Gm stage first at every corner and the IF amplifier second, with the switches' own cubic terms 4 to 8 dB behind the Gm stage. The drains agree within 1.3 dB at every corner.
- The improvement from LIN_EN is -0.42 to +0.39 dB in the model and -0.27 to +0.59 dB on the transistors. A change of 10% in the aux current moves it by at most 0.05 dB (R6), because the aux is far too weak to matter, so the model shows no null that the transistors lack.

### Two-tone level

Run: `make two-tone`, which sweeps the `two_tone` bench from -35 to -10 dBm a tone at the three corners (gm and quad extracted; `records/two_tone.csv`, `doc/two_tone.png`). The bench first read IIP3 at -25 dBm a tone.

| HL / HG IIP3 (dBm) at a tone of | tt | ss_cold | ff_hot |
|---|---|---|---|
| -35 dBm | +0.39 / +0.39 | -6.95 / -7.03 | +0.10 / +0.00 |
| -30 dBm | +5.18 / +5.17 | -1.01 / -1.20 | +5.94 / +5.68 |
| -25 dBm | +5.63 / +5.53 | +9.50 / +8.81 | +7.57 / +7.01 |
| -20 dBm | +5.30 / +5.19 | +3.98 / +4.40 | +7.23 / +6.65 |
| -15 dBm | +4.98 / +4.88 | +3.08 / +3.35 | +6.69 / +6.10 |
| -10 dBm | +4.57 / +4.26 | +3.59 / +3.53 | +5.18 / +4.36 |

Below -25 dBm the IM3 products stop falling 3:1. A run at ss_cold with -60 dBm tones (`signoff sim signoff/mixer.toml two_tone --corner ss_cold --at ptone=-60`, stopped after its HL part) read the lower product 55.5 dB below the tone, so the products sit on a component that grows 1:1 with the tones, about 55 dB below them at ss_cold and about 70 dB below at tt (from the -35 dBm point). Its source was not established; a gain that still moves with the settling of the bias at the tone spacing would give such sidebands. At -25 dBm the ss_cold products fell near it and read +9.50 dBm, 6 dB above the points at -20 to -10 dBm. From -20 dBm up the figures move smoothly with level, and at -10 dBm those at tt and ff_hot drop by 0.4 to 1.7 dB from -15 dBm as the tones compress. The bench now reads IIP3 at -15 dBm a tone, where the ss_cold products clear that component by about 19 dB and the tones stay 18 dB or more below IIP3. The earlier `two_tone` figures in these notes were read at -25 dBm, and those at ss_cold are not a valid IIP3. The source of the component was found later: the quad gate bias nets still drifting in the window at ss_cold (see Settling after the LO starts). The bench now reads -20 dBm a tone with every window after the bias has settled.

## Linearisation on the landed circuit

The figures in this section are from the first landed schematic, before the redesign above.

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

Run (on the landed circuit; the bench was removed with the fourth linearisation design): `make dc-fit`, which was `signoff sim signoff/mixer.toml dc_fit --corner tt,ss_cold,ff_hot`, and `python3 -m model.dc_fit` after each corner's deck. The deck takes the whole mixer's operating point (LIN_EN high, LO and RF idle), then sweeps fixture copies of XM1 and XM3 about it over +-20 mV. The main copy has its source and gate moved in opposite directions by the sweep v, as the cross-coupling does, so its coefficients include the doubled gate drive and the body effect. The aux copy has its gate swept with source and drain held. The fits are of order 5. Over +-60 mV an order-5 fit pulled the main g3 by 4.5% against an order-7 one, so the span was cut to +-20 mV, where the g3 of a +-10 mV fit differs by at most 0.5%.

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
- **Post-distortion with no effect.** See the section above. Cause: main pair compressive in strong inversion, aux out of weak inversion and an order of magnitude too weak at the running drain swing, and the g2 cross term. The redesign found a different cause (the tone-spacing product through the inductor, D1) and fixed the gate bias; the aux improvement stays open.
- **The IF amplifier limits at ff_hot.** `ifamp_op` gives an HD3-based IIP3 input amplitude of 1.39 V at tt, 1.69 V at ss_cold and 0.79 V at ff_hot (CI run), and the two-tone output sits 3.5 dB below XP/XN at ff_hot. The cause is not separated yet. The smallest Vds - Vdsat in the amplifier is lowest there (138 mV against 181 mV at tt), and the bench biases it from a fixed current (next item). Fixed by more degeneration, more current and a lower tail (see Back end).
- **`ifamp_op` biased from an ideal 20 uA.** The bench feeds IBIF from a fixed current source at every corner, while `bias` gives 13.2, 20.6 and 31.6 uA at ss_cold, tt and ff_hot (`startup`, copy A). Its headroom and gain rows therefore judged a bias the circuit never has. Fixed: the bench now takes its bias from `bias`.
- **Two-tone window opened too early.** The first `two_tone` deck opened its window at 300 ns and read HL IIP3 0.1 to 0.7 dB low, because the quad gate bias was still settling. The window now opens at 800 ns (see the table above).
- **Design runs without the kit's compatibility mode.** Copies of run decks started with plain `ngspice -b` read the two-tone 1.1 dB high, since signoff's start-up file with `ngbehavior=hsa` was missing. Every direct run in these notes now sets `SPICE_USERINIT_DIR`.
- **Two-tone phases in degrees.** The first two-tone deck set `units=degrees` to print the phase of c1, which also turned the arguments of sin and cos into degrees, and every tone read near -70 dBm. The deck now keeps radians and converts the phase alone.
- **Aux from its own drain on a compressive stage.** Every aux width and bias made the Gm stage worse (attempt 1). Cause: the stage's IM3 comes from the tone-spacing product through the inductor's resistance and is compressive. Fix: the replica gate bias (D1); the aux improvement itself stays open.
- **Cross-coupled aux in triode.** The best LIN_EN improvement found, 5.4 dB at tt, came from an aux in triode whose IM3 cancels the IF amplifier's, in a 30 mV window beside a gain peak (attempt 3). Not taken.
- **IF amplifier gain below its row.** Moving gain out of the IF amplifier for IIP3 took its gain to 5.0 to 6.2 dB against the 7 dB row, which came from the first budget. Listed in `signoff/pending`.
- **IF amplifier designs that did not reach 2.2 V.** A bleed at L 1 um (0.81 V at tt), narrower bleed units, 8 to 9 mirror units with a 0.3 V tail (negative headroom at ff_hot), output common modes above 1.4 V or below 1.2 V, and longer input pairs (1.8 to 1.9 V at ff_hot). The two-tone figure also depends on level: 0.2 V per tone read about 20% lower than 0.1 V.
- **Quad sizes that did not reach the IIP3 aimed for.** 24 um switches with more coupling (+1.7 dB at ss_cold), 36 um (worse, 0.5 dB less gain), 16 and 10 um, and gate bias moved 40 mV either way (both worse). 12 um with about 250 fF of coupling was kept; at tt it gains 2.6 dB against the 3 dB aimed for.
- **Probes of renumbered devices.** Once gm and quad were extracted, `s11` could no longer read `@m.xdut.xgm.xm1` or the quad switches. It now reads the main current at the inductor and the bias mirrors, and the switches' overdrive from node voltages against the quad gate replica's threshold.
- **`main_current` at a crossing.** See Crossings. Open.
- **IF output offset over mismatch.** The loads and bleed of the IF amplifier add about as much offset as its input pair, and the worst of 20 samples reads 79.9 mV against 56 mV (see Mismatch). Open.
- **Model transient at 1.8 V at every corner.** The model bench runs a copy of the `two_tone` deck, whose own `.param vdd=1.8` came after signoff's header in that copy, so its first transients at ss_cold and ff_hot ran at 1.8 V (+3.77 and +6.83 dBm HL). For deck benches signoff sets the corner's supply after the deck's lines; the copy now does the same, and a pytest case holds it.
- **Switch current with the wrong sign.** The first switch fits took the current into the IF net's forcing source as flowing out of the switch, so every conductance came out negative and the model's gain read 34.8 dB. Fixed in the fit, and the model's gain at tt then read 13.39 dB against 13.14 dB on the transistors.
- **Five LO harmonics.** The first conversion matrix kept five LO harmonics. For ideal switches and a resistive source it gives 0.887 of 2/pi there, and 0.988 with 15. The model keeps 11, where the gain at tt moved by 0.01 dB from 9 to 11 harmonics.
- **IF amplifier fitted with its outputs held.** The first fits of the IF amplifier held both outputs at their operating point. With the outputs stepped as well, the IF amplifier's share of IIP3 fell by 1.4 to 8.2 dB over the corners, and the model's HL IIP3 at ff_hot moved from +8.94 to +7.35 dBm, against +7.57 dBm on the transistors at -25 dBm a tone.
- **Circuit faults that the model did not catch.** Candidates for the planted fault that must move a model figure were tried on copies of the netlist with the model's decks at tt and ss_cold, before its IF fit took the outputs: the IF amplifier's degeneration with a decimal slip in its length (HL IIP3 +4.5 dBm at tt), its bleed with a decimal slip in its width (gain collapses, IIP3 rises), the main replica mirrors on NB instead of PB (+3.9 dBm), and at seven units instead of 27 (+2.4 dBm at tt, -1.88 dBm at ss_cold). The fault kept is the mirrors left at one unit (-10.8 dBm at tt, and -13.6 dBm at its worst corner in the CI run of the repaired benches). To cut CI time it is now judged by `s11`, the shortest bench that shows it: on a copy with the patch applied, `signoff sim signoff/mixer.toml s11 --corner tt,ss_cold,ff_hot` read S11 of -2.9, -2.2 and -4.3 dB and `main_current` of 1.6 to 2.2, with 0.05 to 0.15 mA in each main device.
- **Two-tone level at ss_cold.** At -25 dBm a tone the bench read +9.50 dBm HL at ss_cold, 6 dB above its readings at -20 to -10 dBm, because the IM3 products sat near a component that grows 1:1 with the tones (see Two-tone level). The design notes' breakdown had taken it as the back end cancelling the Gm stage. The bench now reads IIP3 at -15 dBm a tone.
- **Quad gate bias through pass gates at mid-rail.** The transmission gates that joined VGQA and VGQB to one replica sat near threshold at ss_cold, so the nets took microseconds to recover from the charge that the LO's start pulls off the gates, and the drift read as a component at the IM3 frequencies. Fixed with a replica on each net and an enable switch at its source (see Settling after the LO starts).
- **IF amplifier input coupling slower than the quad.** With the quad fixed, 3 pF into 50 kohm to an 8 kohm VCM still moved the IM3 products for about 1 us. Fixed with 26 kohm bias resistors; a decoupling capacitor on VCM did nothing and was not kept.
- **LO_HOLD with the LO running.** The held-on quad gates swung to 2.60 V at ff_hot. Fixed with a NAND taper that stops the buffer's drive in hold.
- **LO_HOLD released with the LO running.** The NAND taper held LOA low while `bias` lifted VGQA to VDD, so each phase-A coupling capacitor held about VDD, and the restarting buffer added its swing to a gate at VDD: 3.42, 3.29 and 3.54 V at tt, ss_cold and ff_hot (`mixer`), 3.24, 2.85 and 3.44 V (`mixer_iq`). Fixed by holding each line at its gate net's hold level and delaying the restart (LO_HOLD with the LO running).
- **First hold taper shifted the duty.** Series devices of twice the inverter's width moved the LO duty to 53.8 % and the crossing of LOA and LOB to 1.26 V. Fixed by sizing the MID device at 9 um.
- **`s11`'s threshold reference removed with the pass gates.** The bench read the quad gate replica's Vth, which no longer existed, and stopped with "no such device". It now reads phase B's enable switch, which hold leaves off with its source on VQCH.
- **Duty probe that cannot fail.** See Start-up figures. Fixed by slicing at the mean and holding the swing.
- **A noise sideband left out.** The model's noise estimate left out the upper sideband of 5 f_LO. Found by a known-answer case; mended.
- **A pytest tolerance that could not fail.** `pytest.approx` with only a relative tolerance keeps its absolute tolerance of 1e-12, which passes any two noise densities near 1e-16 V^2/Hz. The case now sets abs=0 and fails with the sideband left out.
- **CI time on a slower machine.** The commit whose CI had taken 22.4 minutes and 126 CPU-minutes took 45.5 minutes and 271 CPU-minutes on this machine, over the 30 minutes and about 150 CPU-minutes aimed for. Cause: slower cores that lose more under load, with 17 ngspice runs on 8 cores, and the main-bias fault rerunning the model bench at three corners. Fixed by judging that fault with `s11` and running the HG two-tone at tt alone (see CI time): 27.6 and 30.4 minutes and 165 and 177 CPU-minutes in two runs, still above the 150 CPU-minutes aimed for.
- **Aux current set from the -20 dBm peak.** The first tail (49 uA at tt) was chosen where the two-tone at -20 dBm peaked, but the swept levels showed the transistors over-cancelled at -25 and -30 dBm, and the model put its null at 0.77 of that current. Cause: the aux is not small-signal at -20 dBm, so its fifth order moves the reading. The tail went to the model's null (39.5 uA). Recorded in attempt 4.
- **Aux on a supply rail.** A PMOS aux, from its own or from the opposite drain, added compression at every bias, through its g2 on the drains' common mode. Fixed with a differential pair on a tail.
- **IF amplifier gain by current at one tail.** Scaling width and current at a constant degeneration ratio raised the gain but lost 0.65 V of input IIP3 at ff_hot, where the degeneration's DC drop took the pair's Vds. Fixed by a tail on each side with the degeneration bridging the sources.
- **IF offset from short resistors.** The 70.5 mV worst sample came mostly from the head resistance of the single short degeneration resistors. Fixed by four long segments in parallel.
- **The DC-fit bench of the first aux.** `dc_fit` fitted the old PMOS aux as a grounded device and no longer describes the circuit. It was removed with its post script and tests. The DC-fit residual table in these notes is kept as it was measured on the landed circuit.
- **The search for the low-level component.** Time step, tolerances and device bypass were ruled out before the LO buffer was found to set it (see Two-tone level); its stage is still open.

* Junction geometry: one finger of width W has ad = as = 0.29*W and pd = ps = 2*(W + 0.29).
* With nf fingers of total width W, ad = as = 0.29*W and pd = ps = W + 0.58*(nf/2 + 1).

* LATCH
* Current-mode, transparent while CK is above CKB. The load sets the common mode, so the loop has
* no stable state with Q and QB equal.
.subckt lodiv_latch D DB Q QB CK CKB BIAS VDD VSS

* loads
XRQ VDD Q VSS sky130_fd_pr__res_high_po w=1.41 l=4.67 $ 1.35 kohm, 0.6 to 0.7 V of swing over the corners
XRQB VDD QB VSS sky130_fd_pr__res_high_po w=1.41 l=4.67 $ 1.35 kohm, 0.6 to 0.7 V of swing over the corners

* input and regeneration pairs
XND QB D SD VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ as wide as the regeneration pair
XNDB Q DB SD VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ as wide as the regeneration pair
XNX QB Q SX VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ holds the state while CK is low
XNXB Q QB SX VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ holds the state while CK is low

* clock pair and tail
XNC SD CK T VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ steers the whole tail with 0.3 V of clock
XNCB SX CKB T VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ steers the whole tail with 0.3 V of clock
XNT T BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=17.74 ps=17.74 $ 8x the reference

* wire-load estimates
* QB carries 0.5 fF more, so the two sides part on the supply ramp rather than rise together.
CW_Q Q VSS 4f $ route to the other latch and two converters
CW_QB QB VSS 4.5f $ route to the other latch and two converters
CW_SD SD VSS 1f
CW_SX SX VSS 1f
CW_T T VSS 2f
.ends lodiv_latch

* LEVEL CONVERTER
* AC-coupled and self-biased, so each line slices at the mean of its latch output.
.subckt lodiv_level IN OUT S1 VDD VSS
XCC G IN sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ about 160 fF, 7x the stage gate
XRF S1 G VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kohm, 3 ns to settle
XN1 S1 G VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ drives stage 2 and the keeper near the rails at ss_rc_low
XP1 S1 G VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16 $ P/N of 2.5 puts the trip near mid-rail
XN2 OUT S1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ same P/N as stage 1, trips at its mean
XP2 OUT S1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=2.175 as=2.175 pd=8.66 ps=8.66 $ same P/N as stage 1, trips at its mean
CW_IN IN VSS 5f $ bottom plate
CW_G G VSS 2f
CW_S1 S1 VSS 2f
CW_OUT OUT VSS 4f $ route to two gates
.ends lodiv_level

* ANTIPHASE KEEPER
* A weak cross-coupled pair between complementary nodes of two converters, so they cross together.
* One pair sits on the first-stage outputs and one on the converter outputs.
.subckt lodiv_keeper A B VDD VSS
XNAB B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1/6 of the converter
XPAB B A VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 1/6 of the converter
XNBA A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 1/6 of the converter
XPBA A B VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ about 1/6 of the converter
.ends lodiv_keeper

* PHASE GATE AND DRIVER
* The line is high while A and B are both high. A is the input that rises later, on the device
* next to the output. In hold RUN low and HOLD high open both stacks of the taper, and UP_N low
* or DOWN high holds OUT low or high.
.subckt lodiv_phase A B OUT RUN HOLD UP_N DOWN VDD VSS

* 25 % gate, NAND2
XNA P1 A NB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ light load on the converter
XNB NB B VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ light load on the converter
XPA P1 A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ 5 um narrows the pulse too far at ss_cold
XPB P1 B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ 5 um narrows the pulse too far at ss_cold

* buffer
XN2 P2 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=4.16 ps=4.16 $ fanout near 2, passes the narrow pulse at ss_cold
XP2 P2 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ fast rise, passes the narrow pulse at the slow corners

* taper, an inverter of P2 with a RUN device under it and a HOLD device over it
XN3 P3 P2 N3R VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=6.16 ps=6.16 $ pulls P3 fully down within the narrow pulse of the slow corners
XN3R N3R RUN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=11.16 ps=11.16 $ static, on in operation
XP3 P3 P2 P3P VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=13.16 ps=13.16 $ ends the pulse; sized with XN3 against the pulse width at ff_hot
XP3R P3P HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=12 ad=20.88 as=20.88 pd=76.06 ps=76.06 $ static, on in operation; 6x XP3
XP3U P3 UP_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds P3 high in hold, little load on P3
XN3D P3 DOWN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds P3 low in hold, little load on P3

* output driver
XN4 OUT P3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=7.16 ps=7.16 $ about 80 fF of quad gates and route
XP4 OUT P3 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=21.74 ps=21.74 $ lifts the line at the slow corners, about 80 fF of quad gates and route

* wire-load estimates
CW_NB NB VSS 1f
CW_P1 P1 VSS 2f
CW_P2 P2 VSS 3f
CW_N3R N3R VSS 2f
CW_P3P P3P VSS 2f
CW_P3 P3 VSS 4f
CW_OUT OUT VSS 15f $ route to the two quads
.ends lodiv_phase

* LO DIVIDER
.subckt lodiv LO2P LO2N PH0 PH90 PH180 PH270 LO_HOLD VDD VSS

* clock coupling
* The input drives the clock pairs directly, biased well above the tail so the tails keep their headroom.
XCCP CK LO2P sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about 4x the clock node
XCCN CKB LO2N sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about 4x the clock node
XRCPU VDD CK VSS sky130_fd_pr__res_high_po w=0.35 l=14 $ 14 kohm, with the lower leg sets the clock level at 0.65 VDD
XRCPD CK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=26 $ 26 kohm
XRCNU VDD CKB VSS sky130_fd_pr__res_high_po w=0.35 l=14 $ 14 kohm
XRCND CKB VSS VSS sky130_fd_pr__res_high_po w=0.35 l=26 $ 26 kohm

* tail reference
XRB VDD BIAS VSS sky130_fd_pr__res_high_po w=0.35 l=9 $ about 9 kohm, 0.1 mA
XNB BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference of the 8:1 tail mirrors

* divide-by-2
* Q follows I half a clock later, so Q lags I by a quarter LO period.
XLI QB Q I IB CK CKB BIAS VDD VSS lodiv_latch
XLQ I IB Q QB CKB CK BIAS VDD VSS lodiv_latch

* full-swing lines
XCI I IC S1I VDD VSS lodiv_level
XCIB IB IBC S1IB VDD VSS lodiv_level
XCQ Q QC S1Q VDD VSS lodiv_level
XCQB QB QBC S1QB VDD VSS lodiv_level
XKI IC IBC VDD VSS lodiv_keeper
XKQ QC QBC VDD VSS lodiv_keeper
XKSI S1I S1IB VDD VSS lodiv_keeper
XKSQ S1Q S1QB VDD VSS lodiv_keeper

* phases
* Each converter output drives one A and one B pin, so the four outputs are loaded alike.
* In hold PH0 sits high and the other lines low, the levels that iqbias gives their gate nets, so
* no coupling capacitor holds charge that the restarting drivers would add to a gate at VDD.
XPH0 IC QBC PH0 RUN HOLD VDD HOLD VDD VSS lodiv_phase
XPH90 QC IC PH90 RUN HOLD RUN VSS VDD VSS lodiv_phase
XPH180 IBC QC PH180 RUN HOLD RUN VSS VDD VSS lodiv_phase
XPH270 QBC IBC PH270 RUN HOLD RUN VSS VDD VSS lodiv_phase

* hold input
* RUN falls at once on assertion. On release it rises through XPRUN into XCRUN, so the lines
* keep their hold levels for 32 to 67 ns over the corners while VGQIA falls back from VDD. The
* delay is twice that of lobuf, because VGQIA settles through the 20 kohm of its level.
* Without the delay the phase-0 gates overshoot VDD by up to 0.35 V.
XNRUN RUN LO_HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast stop on assertion
XPRUN RUN LO_HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, sets the restart delay with XCRUN
XCRUN RUN VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF to VDD, so RUN follows a supply ramp without the delay
XNHOLD HOLD RUN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the PMOS stacks, so the glitch on PH0 at assertion stays short
XPHOLD HOLD RUN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ drives the PMOS stacks, so the glitch on PH0 at assertion stays short

* wire-load estimates
CW_LO2P LO2P VSS 5f $ bottom plate
CW_LO2N LO2N VSS 5f $ bottom plate
CW_CK CK VSS 5f $ route to both latches
CW_CKB CKB VSS 5f $ route to both latches
CW_RUN RUN VSS 10f $ route to the four drivers
CW_HOLD HOLD VSS 10f $ route to the four drivers
CW_BIAS BIAS VSS 5f $ route to both tails
.ends lodiv

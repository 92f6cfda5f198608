.subckt ifamp XP XN IFP IFN IBIF VDD VSS
* Junctions: one finger of width W has ad = as = 0.29*W and pd = ps = 2*(W+0.29).
* nf fingers of total width W have ad = as = 0.29*W and pd = ps = W + 0.58*(nf/2+1).

* HOLD CAPACITANCE
XCHP XP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, shorts RF and LO at the IF node
XCHN XN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, shorts RF and LO at the IF node

* INPUT COUPLING
* The bottom plates face XP and XN, where the hold capacitance already sits.
XCCP GATEP XP sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF
XCCN GATEN XN sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF
XRBP VCM GATEP VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ 26 kohm, corner near 2 MHz, so the input settles in about 100 ns after the LO starts
XRBN VCM GATEN VSS sky130_fd_pr__res_high_po w=0.35 l=25 $ 26 kohm, corner near 2 MHz

* CURRENT REFERENCE
XMREF IBIF IBIF VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit NMOS, wide so the tail stays saturated at 0.11 V (ss_cold)
XMSINK PBIAS IBIF VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ one unit into the PMOS reference
XMPREF PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ unit PMOS, wide for a low vsdsat in the bleed

* COMMON-MODE REPLICA
* One finger of the pair at 1/20 of its current, above resistors that copy the source and tail voltages.
* The tail is held low (0.17 V at tt) to leave Vds for the pair at ff_hot, where its IM3 rises fastest.
XMPREP VCM PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=2 ad=34.8 as=34.8 pd=121.2 ps=121.2 $ two units
XMREP VCM VCM REPS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one pair finger, same current density
XRSREP REPS REPT VSS sky130_fd_pr__res_high_po w=0.35 l=3.65 $ 4.6 kohm, 20 times the degeneration
XRTREP REPT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.66 $ 2.6 kohm, 0.17 V on the tail at tt

* INPUT PAIR
XM1 IFN GATEP SOURCEP VSS sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=20 ad=23.2 as=23.2 pd=86.38 ps=86.38 $ 24 um2 for 1.8 mV offset sigma, L 0.3 for output resistance
XM2 IFP GATEN SOURCEN VSS sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=20 ad=23.2 as=23.2 pd=86.38 ps=86.38 $ 24 um2 for 1.8 mV offset sigma, L 0.3 for output resistance
XRS1 SOURCEP TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=2.77 $ 230 ohm, trades gain down to 5 dB (ss_cold) for IIP3
XRS2 SOURCEN TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=2.77 $ 230 ohm, trades gain down to 5 dB (ss_cold) for IIP3
XMTAIL TAIL IBIF VSS VSS sky130_fd_pr__nfet_01v8 w=1920 l=0.5 nf=80 ad=556.8 as=556.8 pd=1944 ps=1944 $ 80 units, 2.0 mA at tt

* LOADS AND BLEED
* The bleed carries 35 of the 40 units on each side. The output CM sits near 1.33 V at every corner,
* which leaves the bleed about 0.4 V of Vsd at ss_cold. Both a higher and a lower CM raise IM3.
XRL1 VDD IFN VSS sky130_fd_pr__res_high_po w=1.41 l=33.48 $ 8 kohm, 0.46 V drop at tt, so the 1 kohm load sets the gain
XRL2 VDD IFP VSS sky130_fd_pr__res_high_po w=1.41 l=33.48 $ 8 kohm, 0.46 V drop at tt, so the 1 kohm load sets the gain
XMB1 IFN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2100 l=0.5 nf=35 ad=609 as=609 pd=2111 ps=2111 $ 35 units, low vsdsat keeps its gds linear
XMB2 IFP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2100 l=0.5 nf=35 ad=609 as=609 pd=2111 ps=2111 $ 35 units, low vsdsat keeps its gds linear

* WIRE-LOAD ESTIMATES
CWXP XP VSS 20f $ wire and coupling-cap bottom plate
CWXN XN VSS 20f $ wire and coupling-cap bottom plate
CWGP GATEP VSS 10f
CWGN GATEN VSS 10f
CWTAIL TAIL VSS 10f
CWOP IFP VSS 10f
CWON IFN VSS 10f
.ends ifamp

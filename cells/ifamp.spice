.subckt ifamp XP XN IFP IFN IBIF VDD VSS
* Junctions: one finger of width W has ad = as = 0.29*W and pd = ps = 2*(W+0.29).
* nf fingers of total width W have ad = as = 0.29*W and pd = ps = W + 0.58*(nf/2+1).

* HOLD CAPACITANCE
XCHP XP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, shorts RF and LO at the IF node
XCHN XN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, shorts RF and LO at the IF node

* INPUT COUPLING
* The bottom plates face XP and XN, where the hold capacitance already sits.
XCCP GATEP XP sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF, with 50 kohm puts the corner near 1 MHz
XCCN GATEN XN sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF, with 50 kohm puts the corner near 1 MHz
XRBP VCM GATEP VSS sky130_fd_pr__res_high_po w=0.35 l=53 $ 50 kohm, far above the gate admittance at 20 MHz
XRBN VCM GATEN VSS sky130_fd_pr__res_high_po w=0.35 l=53 $ 50 kohm, far above the gate admittance at 20 MHz

* CURRENT REFERENCE
XMREF IBIF IBIF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit NMOS, 5 uA/um keeps the tail vdsat near 0.13 V
XMSINK PBIAS IBIF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 20 uA into the PMOS reference
XMPREF PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ unit PMOS, wide for vsdsat near 0.2 V at ss_cold

* COMMON-MODE REPLICA
* One finger of the pair at 1/20 of its current, above a resistor that copies the tail voltage.
* The replica resistors are res_high_po like the bias loop, so the 0.3 V tail drop holds over corners.
XMPREP VCM PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=25.16 ps=25.16 $ two units, 40 uA
XMREP VCM VCM REPS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one pair finger, same current density
XRSREP REPS REPT VSS sky130_fd_pr__res_high_po w=0.35 l=1.44 $ 2.25 kohm, 20 times the degeneration
XRTREP REPT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=7.1 $ 7.5 kohm, 0.3 V at 40 uA for the tail

* INPUT PAIR
XM1 IFN GATEP SOURCEP VSS sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=20 ad=23.2 as=23.2 pd=86.38 ps=86.38 $ 24 um2 for 1.8 mV offset sigma, L 0.3 for output resistance
XM2 IFP GATEN SOURCEN VSS sky130_fd_pr__nfet_01v8 w=80 l=0.3 nf=20 ad=23.2 as=23.2 pd=86.38 ps=86.38 $ 24 um2 for 1.8 mV offset sigma, L 0.3 for output resistance
XRS1 SOURCEP TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=0.7 $ 112 ohm, (gm+gmb)Rs near 1.3 for linearity at 8 dB gain
XRS2 SOURCEN TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=0.7 $ 112 ohm, (gm+gmb)Rs near 1.3 for linearity at 8 dB gain
XMTAIL TAIL IBIF VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=80 ad=92.8 as=92.8 pd=343.78 ps=343.78 $ 80 units, 1.6 mA

* LOADS AND BLEED
* The bleed carries three quarters of the pair current, so the loads drop only 0.5 V.
XRL1 VDD IFN VSS sky130_fd_pr__res_high_po w=1.41 l=9.5 $ 2.47 kohm, 0.2 mA for a 0.5 V drop
XRL2 VDD IFP VSS sky130_fd_pr__res_high_po w=1.41 l=9.5 $ 2.47 kohm, 0.2 mA for a 0.5 V drop
XMB1 IFN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=384 l=0.5 nf=32 ad=111.4 as=111.4 pd=393.86 ps=393.86 $ 32 units, 0.6 mA, L 0.5 for output resistance
XMB2 IFP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=384 l=0.5 nf=32 ad=111.4 as=111.4 pd=393.86 ps=393.86 $ 32 units, 0.6 mA, L 0.5 for output resistance

* WIRE-LOAD ESTIMATES
CWXP XP VSS 20f $ wire and coupling-cap bottom plate
CWXN XN VSS 20f $ wire and coupling-cap bottom plate
CWGP GATEP VSS 10f
CWGN GATEN VSS 10f
CWTAIL TAIL VSS 10f
CWOP IFP VSS 10f
CWON IFN VSS 10f
.ends ifamp

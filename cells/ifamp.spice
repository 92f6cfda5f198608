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
XMPREF PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=0.35 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ unit PMOS, one bleed finger

* COMMON-MODE REPLICA
* One pair finger over a resistor that copies the source voltage, which is also the tail's Vds.
* No degeneration drop sits below the pair's sources, so only the tail's 0.17 V (tt) is copied.
XMPREP VCM PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=84 l=0.35 nf=2 ad=24.36 as=24.36 pd=85.16 ps=85.16 $ two units
XMREP VCM VCM REPT VSS sky130_fd_pr__nfet_01v8 w=4.67 l=0.4 ad=1.354 as=1.354 pd=9.92 ps=9.92 $ 7/8 of a pair finger, sets the tail near 0.17 V at tt
XRTREP REPT VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1.66 $ 2.6 kohm, 0.17 V on the tail at tt

* INPUT PAIR
XM1 IFN GATEP SOURCEP VSS sky130_fd_pr__nfet_01v8 w=170.6 l=0.4 nf=32 ad=49.474 as=49.474 pd=180.46 ps=180.46 $ l=0.4 for a flatter Id(Vds) at ff_hot, 32 fingers to hold the gain
XM2 IFP GATEN SOURCEN VSS sky130_fd_pr__nfet_01v8 w=170.6 l=0.4 nf=32 ad=49.474 as=49.474 pd=180.46 ps=180.46 $ l=0.4 for a flatter Id(Vds) at ff_hot, 32 fingers to hold the gain
* Each degeneration resistor is four 657 ohm segments in parallel (164 ohm, 230/1.4), so gm*Rs holds
* at 1.4 times the current. A single short segment let its head mismatch dominate the output offset.
* The two resistors bridge the sources and each side has its own tail, so no DC flows in them and the
* pair keeps the 0.33 V (ff_hot) that a shared tail lost across them. TAIL is only the bridge's midpoint.
XRS1A SOURCEP TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=10.3 $ 657 ohm segment
XRS1B SOURCEP TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=10.3 $ 657 ohm segment
XRS1C SOURCEP TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=10.3 $ 657 ohm segment
XRS1D SOURCEP TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=10.3 $ 657 ohm segment
XRS2A SOURCEN TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=10.3 $ 657 ohm segment
XRS2B SOURCEN TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=10.3 $ 657 ohm segment
XRS2C SOURCEN TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=10.3 $ 657 ohm segment
XRS2D SOURCEN TAIL VSS sky130_fd_pr__res_high_po w=5.73 l=10.3 $ 657 ohm segment
XMTAIL SOURCEP IBIF VSS VSS sky130_fd_pr__nfet_01v8 w=1344 l=0.5 nf=56 ad=389.76 as=389.76 pd=1360.82 ps=1360.82 $ 56 units, half the former shared tail
XMTAIL2 SOURCEN IBIF VSS VSS sky130_fd_pr__nfet_01v8 w=1344 l=0.5 nf=56 ad=389.76 as=389.76 pd=1360.82 ps=1360.82 $ 56 units, the other half

* LOADS AND BLEED
* The bleed carries 48 of the 56 units on each side. Its short channel holds the output CM at 1.12 to
* 1.21 V over the corners, and its gds with the 5 kohm loads keeps the DC gain low. The tail halves
* mismatch straight into the output, so the offset grows with the DC load resistance.
XRL1 VDD IFN VSS sky130_fd_pr__res_high_po w=1.41 l=20.47 $ 5 kohm, lower DC gain for the tail mismatch
XRL2 VDD IFP VSS sky130_fd_pr__res_high_po w=1.41 l=20.47 $ 5 kohm, lower DC gain for the tail mismatch
XMB1 IFN PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2016 l=0.35 nf=48 ad=584.64 as=584.64 pd=2030.5 ps=2030.5 $ 48 units, l=0.35 so the CM follows VDD
XMB2 IFP PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2016 l=0.35 nf=48 ad=584.64 as=584.64 pd=2030.5 ps=2030.5 $ 48 units, l=0.35 so the CM follows VDD

* WIRE-LOAD ESTIMATES
CWXP XP VSS 20f $ wire and coupling-cap bottom plate
CWXN XN VSS 20f $ wire and coupling-cap bottom plate
CWGP GATEP VSS 10f
CWGN GATEN VSS 10f
CWTAIL TAIL VSS 10f
CWOP IFP VSS 10f
CWON IFN VSS 10f
.ends ifamp

* Junction areas: ad = as = 0.29*W, pd = ps = W + 0.58*(nf/2+1) for nf fingers

.subckt gm RFP RFN DP DN IGM1 IGM2 VGA VAT VDD VSS

* MAIN COMMON-GATE PAIR
XM1 DP G1 RFP VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=50.9 ps=50.9   $ 2gm = 20 mS at 1 mA for 50 ohm a side
XM2 DN G2 RFN VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=50.9 ps=50.9

* CROSS-COUPLING
XC1 G1 RFN sky130_fd_pr__cap_mim_m3_1 w=24 l=24   $ 1.2 pF, twenty times Cgs, so the gate swing is close to -v(source)
XC2 G2 RFP sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* GATE BIAS FROM THE OPPOSITE SOURCE
* Each gate is biased from a one-finger replica whose source sits on the other input, the node its
* coupling cap already follows. The gate then tracks the sources' common mode at the tone spacing,
* which the inductor's 60 ohm moves, and the main current mirrors the replica's whatever that drop.
XR1 IGM1 G1 VSS sky130_fd_pr__res_high_po_0p35 l=20   $ 21 kohm, corner at 6 MHz with the coupling cap
XR2 IGM2 G2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XMR1 IGM1 IGM1 RFN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ one main finger, 1/11 of the main current at its lower Vds
XMR2 IGM2 IGM2 RFP VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCR1 IGM1 RFN sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.5 pF, holds the replica gate to its source at RF
XCR2 IGM2 RFP sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* DRAIN LOADS
XRL1 VDD DP VSS sky130_fd_pr__res_high_po_5p73 l=2.5   $ 214 ohm, running c1 near 2.7 with the quad
XRL2 VDD DN VSS sky130_fd_pr__res_high_po_5p73 l=2.5

* POST-DISTORTION AUX PAIR
* A differential pair on the drains, each gate driven from its own drain through a divider of about
* 0.7. Its tanh takes current off a drain less and less as the swing grows, which expands the drains
* where the stage compresses, and the tail keeps its even-order currents off the drains.
XM3 DP GA1 ASRC VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=17.74 ps=17.74   $ weak to moderate inversion at 20 uA, the null barely moves from 16 to 32 um
XM4 DN GA2 ASRC VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=17.74 ps=17.74
XC3 GA1 DP sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 100 fF
XC4 GA2 DN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XC5 GA1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3   $ 20 fF, the aux gate near 0.7 of the drain swing with its wiring
XC6 GA2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XR3 VGA GA1 VSS sky130_fd_pr__res_high_po_0p35 l=20   $ 21 kohm, holds the gates at the tone spacing
XR4 VGA GA2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XMT ASRC VAT VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=6.96 as=6.96 pd=26.32 ps=26.32   $ six NMOS units, 39.5 uA at tt, none in HG

.ends gm

* Junction areas: ad = as = 0.29*W, pd = ps = W + 0.58*(nf/2+1) for nf fingers

.subckt gm RFP RFN DP DN VGM VGA VDD VSS

* MAIN COMMON-GATE PAIR
XM1 DP G1 RFP VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=50.9 ps=50.9   $ 2gm = 20 mS at 1 mA for 50 ohm a side
XM2 DN G2 RFN VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=50.9 ps=50.9

* CROSS-COUPLING
XC1 G1 RFN sky130_fd_pr__cap_mim_m3_1 w=24 l=24   $ 1.2 pF, twenty times Cgs, so the gate swing is close to -v(source)
XC2 G2 RFP sky130_fd_pr__cap_mim_m3_1 w=24 l=24
XR1 VGM G1 VSS sky130_fd_pr__res_high_po w=0.35 l=20   $ 21 kohm, corner at 6 MHz with the coupling cap
XR2 VGM G2 VSS sky130_fd_pr__res_high_po w=0.35 l=20

* DRAIN LOADS
XRL1 VDD DP VSS sky130_fd_pr__res_high_po w=5.73 l=2.5   $ 214 ohm, c1 near 3 with the aux g1c
XRL2 VDD DN VSS sky130_fd_pr__res_high_po w=5.73 l=2.5

* POST-DISTORTION AUX PAIR
XM3 DP GA1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.2 ps=9.2   $ weak inversion, about 0.1 mA, g3c above zero at every corner
XM4 DN GA2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.2 ps=9.2
XC3 GA1 DP sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.5 pF against about 15 fF of aux gate
XC4 GA2 DN sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XR3 VGA GA1 VSS sky130_fd_pr__res_high_po w=0.35 l=20
XR4 VGA GA2 VSS sky130_fd_pr__res_high_po w=0.35 l=20

* WIRE LOADS
C1 G1 VSS 8f   $ wire-load estimate, gate and coupling-cap bottom plate
C2 G2 VSS 8f
C3 DP VSS 15f   $ wire-load estimate, drain bus
C4 DN VSS 15f

.ends gm

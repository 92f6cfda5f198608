* Junction areas: ad = as = 0.29*W, pd = ps = W + 0.58*(nf/2+1) for nf fingers

.subckt quad DP DN LOA LOB XP XN VGQA VGQB VQCH VSS

* RF COUPLING
XC1 DP SP sky130_fd_pr__cap_mim_m3_1 w=40 l=40   $ 3.2 pF, 20 ohm at 2.4 GHz
XC2 DN SN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XR1 SP VQCH VSS sky130_fd_pr__res_high_po w=0.35 l=20   $ channel level, 21 kohm
XR2 SN VQCH VSS sky130_fd_pr__res_high_po w=0.35 l=20

* SWITCHES
XM1 SP GA1 XP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=25.7 ps=25.7   $ about 40 ohm with 0.5 V of overdrive
XM2 SP GB1 XN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=25.7 ps=25.7
XM3 SN GB2 XP VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=25.7 ps=25.7
XM4 SN GA2 XN VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=25.7 ps=25.7

* LO GATE COUPLING
XC3 LOA GA1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ 75 fF into about 60 fF of gate, 1 V peak to peak from a full-swing LO
XC4 LOA GA2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XC5 LOB GB1 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XC6 LOB GB2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XR3 VGQA GA1 VSS sky130_fd_pr__res_high_po w=0.35 l=40   $ 42 kohm, many LO periods of time constant
XR4 VGQA GA2 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR5 VGQB GB1 VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR6 VGQB GB2 VSS sky130_fd_pr__res_high_po w=0.35 l=40

* WIRE LOADS
C1 SP VSS 40f   $ wire-load estimate, includes the coupling-cap bottom plate
C2 SN VSS 40f
C3 GA1 VSS 10f   $ wire-load estimate, gate wiring
C4 GA2 VSS 10f
C5 GB1 VSS 10f
C6 GB2 VSS 10f

.ends quad

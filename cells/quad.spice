* Junction areas: ad = as = 0.29*W, pd = ps = W + 0.58*(nf/2+1) for nf fingers

.subckt quad DP DN LOA LOB XP XN VGQA VGQB VQCH VSS

* RF COUPLING
XC1 DP SP sky130_fd_pr__cap_mim_m3_1 w=40 l=40   $ 3.2 pF, 20 ohm at 2.4 GHz
XC2 DN SN sky130_fd_pr__cap_mim_m3_1 w=40 l=40
XR1 SP VQCH VSS sky130_fd_pr__res_high_po_0p35 l=4   $ channel level, 4.9 kohm, so the channel settles in tens of ns after the LO starts
XR2 SN VQCH VSS sky130_fd_pr__res_high_po_0p35 l=4

* SWITCHES
XM1 SP GA1 XP VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=13.74 ps=13.74   $ narrow, its junction and gate capacitance cost more linearity than its 80 ohm
XM2 SP GB1 XN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=13.74 ps=13.74
XM3 SN GB2 XP VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=13.74 ps=13.74
XM4 SN GA2 XN VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=13.74 ps=13.74

* LO GATE COUPLING
XC3 LOA GA1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ about 250 fF, so the gate swings near 0.9 V peak from a full-swing LO
XC4 LOA GA2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC5 LOB GB1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC6 LOB GB2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XR3 VGQA GA1 VSS sky130_fd_pr__res_high_po_0p35 l=40   $ 42 kohm, many LO periods of time constant
XR4 VGQA GA2 VSS sky130_fd_pr__res_high_po_0p35 l=40
XR5 VGQB GB1 VSS sky130_fd_pr__res_high_po_0p35 l=40
XR6 VGQB GB2 VSS sky130_fd_pr__res_high_po_0p35 l=40

.ends quad

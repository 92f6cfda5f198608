.subckt bias LIN_EN LO_HOLD VGM VGA VGQA VGQB VQCH IBIF PB NB VDD VSS
* Junction areas: one finger of width W has ad = as = 0.29*W and pd = ps = 2*(W + 0.29),
* nf fingers of total width W have ad = as = 0.29*W and pd = ps = W + 0.58*(nf/2 + 1).

* BETA MULTIPLIER
XMN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit, long for matching
XMN2 PB NB NREF VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=17.74 ps=17.74 $ four units, loop gain near 0.6
XRREF NREF VSS VSS sky130_fd_pr__res_high_po w=1.41 l=16 $ 4 kohm, 24 uA master at tt
XMP1 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=6.96 as=6.96 pd=26.32 ps=26.32 $ six 4 uA PMOS units
XMP2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=6.96 as=6.96 pd=26.32 ps=26.32 $ six units, 1:1 with XMP1
XCPB VDD PB sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds PB to VDD
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds NB to VSS
CWPB PB VSS 10f $ wire-load estimate
CWNB NB VSS 10f $ wire-load estimate
CWREF NREF VSS 5f $ wire-load estimate

* MAIN GATE REPLICA
* Retune these four with the main pair: replica size, 31 units (125 uA) and the 480 ohm
* source resistor, which is the inductor's DC resistance scaled by the width ratio of 8.
XMPGM VGM PB VDD VDD sky130_fd_pr__pfet_01v8 w=124 l=0.5 nf=31 ad=35.96 as=35.96 pd=133.57 ps=133.57 $ 31 units
XMNGM VGM VGM VGM_SOURCE VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1/8 of a main device
XRGM VGM_SOURCE VSS VSS sky130_fd_pr__res_high_po w=5.73 l=7.2 $ 480 ohm
XCGM VGM VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF decoupling
CWGM VGM_SOURCE VSS 5f $ wire-load estimate

* AUX GATE REPLICA
* Retune these with the aux pair: replica size and its one-unit (24 uA) sink.
XMPGA VGA VGA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/4 of an aux device
XMNGA VGA LIN_EN AUX_SINK VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, small drop at 24 uA
XMNGA_SINK AUX_SINK NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one NMOS unit
XMPGA_OFF VGA LIN_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, VGA has no DC load
XCGA VDD VGA sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF decoupling to VDD
CWGA AUX_SINK VSS 5f $ wire-load estimate

* QUAD CHANNEL LEVEL
* A divider of six equal segments sets VQCH near VDD/6 by ratio alone, so it holds over
* resistor corners and temperature. The replica's 4 uA lifts it by about 15 mV.
XRQCH1 VDD DIVIDER1 VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ upper leg, five segments
XRQCH2 DIVIDER1 DIVIDER2 VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ equal segment
XRQCH3 DIVIDER2 DIVIDER3 VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ equal segment
XRQCH4 DIVIDER3 DIVIDER4 VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ equal segment
XRQCH5 DIVIDER4 VQCH VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ equal segment
XRQCH6 VQCH VSS VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ lower leg, about 4 kohm at VQCH
XCQCH VQCH VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF decoupling

* QUAD GATE REPLICA
XMPGQ VGQ PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 4 uA
XMNGQ VGQ VGQ VQCH VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of one quad switch
CWGQ VGQ VSS 5f $ wire-load estimate

* LO_HOLD SWITCHING
XMPHOLD HOLD_N LO_HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
XMNHOLD HOLD_N LO_HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
XMNPASSA VGQA HOLD_N VGQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate, no DC current
XMPPASSA VGQA LO_HOLD VGQ VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate
XMNPASSB VGQB HOLD_N VGQ VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate
XMPPASSB VGQB LO_HOLD VGQ VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pass gate
XMPHOLDA VGQA HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, VGQA has no DC load
XMNHOLDB VGQB LO_HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, VGQB has no DC load
XCGQA VGQA VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, shunts LO that leaks through the gate resistors
XCGQB VGQB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
CWHOLD HOLD_N VSS 5f $ wire-load estimate
CWGQA VGQA VSS 10f $ wire-load estimate
CWGQB VGQB VSS 10f $ wire-load estimate

* IF AMPLIFIER CURRENT
XMPIF IBIF PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=5 ad=5.8 as=5.8 pd=22.03 ps=22.03 $ five units, 20 uA
.ends bias

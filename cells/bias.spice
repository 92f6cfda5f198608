.subckt bias LIN_EN LO_HOLD IGM1 IGM2 VGA VAT VGQA VGQB VQCH IBIF PB NB VDD VSS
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

* MAIN GATE REPLICA CURRENTS
* The replicas themselves sit in gm, on the input nodes.
XMPGM1 IGM1 PB VDD VDD sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=27 ad=31.32 as=31.32 pd=116.4 ps=116.4 $ 27 units, 108 uA for 1.2 mA a main device
XMPGM2 IGM2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=27 ad=31.32 as=31.32 pd=116.4 ps=116.4 $ 27 units

* AUX PAIR BIAS
* VGA sits one aux gate-source drop above a tail-like diode, so the aux tail keeps about 0.5 V of Vds
* at every corner. The tail mirror is fed through a switch that LIN_EN opens, and VAT is then pulled to
* VSS, which turns the aux pair off in HG.
XMPGA VGA PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 4 uA
XMNGA VGA VGA AUX_LEVEL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ aux finger near its own density
XMNGL AUX_LEVEL AUX_LEVEL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit, the tail's level
XCGA VGA VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF decoupling
XMPAT AT_FEED PB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=9.74 ps=9.74 $ two units, 8 uA
XMNATS AT_FEED LIN_EN VAT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable
XMNAT VAT VAT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1:4.8 with the aux tail, 39 uA at tt, the model's small-signal null
XMNATOFF VAT LIN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off in HG
XMPLIN LIN_N LIN_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
XMNLIN LIN_N LIN_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
XCAT VAT VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, holds the tail gate against its drain's 2f
CWAL AUX_LEVEL VSS 5f $ wire-load estimate
CWAF AT_FEED VSS 5f $ wire-load estimate
CWLN LIN_N VSS 5f $ wire-load estimate

* QUAD CHANNEL LEVEL
* Five equal upper segments over a shorter lower leg set VQCH near VDD/13.5 by ratio alone, so
* it holds over resistor corners and temperature. The replica's 4 uA lifts it by 15 to 20 mV.
* The level is low so that the gate swing fits under VDD + 0.1 V at ss_cold.
XRQCH1 VDD DIVIDER1 VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ upper leg, five segments
XRQCH2 DIVIDER1 DIVIDER2 VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ equal segment
XRQCH3 DIVIDER2 DIVIDER3 VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ equal segment
XRQCH4 DIVIDER3 DIVIDER4 VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ equal segment
XRQCH5 DIVIDER4 VQCH VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ equal segment
XRQCH6 VQCH VSS VSS sky130_fd_pr__res_high_po w=1.41 l=8 $ lower leg, VQCH near 0.15 V
XCQCH VQCH VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF decoupling

* QUAD GATE REPLICAS
* Each phase has its own replica switch straight on its bias net, so the net settles through the
* replica's 1/gm after the LO starts pumping charge out of the gates. A pass gate at mid-rail was
* almost off at ss_cold and left the nets moving for microseconds. In hold the enable switch opens
* the replica, XMPHOLDA lifts VGQA to VDD and XMNHOLDB pulls VGQB to VSS.
XMPGQA VGQA PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 4 uA
XMNGQA VGQA VGQA QSA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a quad switch finger at its density
XMNENA QSA HOLD_N VQCH VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, about 1 mV drop at 4 uA
XMPGQB VGQB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 4 uA
XMNGQB VGQB VGQB QSB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a quad switch finger at its density
XMNENB QSB HOLD_N VQCH VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, matches phase A
CWQSA QSA VSS 2f $ wire-load estimate
CWQSB QSB VSS 2f $ wire-load estimate

* LO_HOLD SWITCHING
XMPHOLD HOLD_N LO_HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
XMNHOLD HOLD_N LO_HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
XMPHOLDA VGQA HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only the 4 uA replica current to carry
XMNHOLDB VGQB LO_HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the 4 uA replica current, VGQB under 10 mV
XCGQA VGQA VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, shunts LO that leaks through the gate resistors
XCGQB VGQB VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
CWHOLD HOLD_N VSS 5f $ wire-load estimate
CWGQA VGQA VSS 10f $ wire-load estimate
CWGQB VGQB VSS 10f $ wire-load estimate

* IF AMPLIFIER CURRENT
XMPIF IBIF PB VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=7 ad=8.12 as=8.12 pd=30.61 ps=30.61 $ seven units, 28 uA, more pair current for IIP3
.ends bias

.subckt iqbias PB VQCH LO_HOLD IBIF2 VGQIA VGQIB VGQQA VGQQB VDD VSS
* Junction areas: one finger of width W has ad = as = 0.29*W and pd = ps = 2*(W + 0.29),
* nf fingers of total width W have ad = as = 0.29*W and pd = ps = W + 0.58*(nf/2 + 1).

* SECOND IF AMPLIFIER CURRENT
XMPIF2 IBIF2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=7 ad=8.12 as=8.12 pd=30.61 ps=30.61 $ seven units, the same mirror that bias gives the first IF amplifier

* SUPPLY-TRACKING SHIFT CURRENT
* A 25 % pulse coupled onto a gate sits a quarter of its swing below the bias net, and that swing
* follows the driver's supply, so the shift comes from a resistor on VDD rather than from PB.
XRV VDD NV VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 105 kohm, 10.7 uA at tt
XMNV NV NV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit
XMNVP PV NV VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 into the PMOS side
XMPV PV PV VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.74 ps=9.74 $ PMOS diode of the shift current
CWNV NV VSS 10f $ wire-load estimate, runs to all four phases
CWPV PV VSS 10f $ wire-load estimate, runs to all four phases

* HOLD INVERTER
XMPHOLD HOLD_N LO_HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
XMNHOLD HOLD_N LO_HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
CWHOLD HOLD_N VSS 5f $ wire-load estimate

* PHASE LEVELS
* Each phase keeps its own replica on its own net, as in bias, so the net settles after the
* LO starts through the replica and one shift resistor.
XIA PB PV NV VQCH HOLD_N VGQIA VDD VSS iqbias_level
XIB PB PV NV VQCH HOLD_N VGQIB VDD VSS iqbias_level
XQA PB PV NV VQCH HOLD_N VGQQA VDD VSS iqbias_level
XQB PB PV NV VQCH HOLD_N VGQQB VDD VSS iqbias_level

* LO_HOLD DRIVE
* Hold leaves the I quad's phase-0 switches on and the other six off.
XMHIA VGQIA HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ feeds the shift sink, 21 uA at tt, 40 mV under VDD
XMHIB VGQIB LO_HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks 23 uA from the level at tt, 9 mV over VSS
XMHQA VGQQA LO_HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks 23 uA from the level at tt, 9 mV over VSS
XMHQB VGQQB LO_HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks 23 uA from the level at tt, 9 mV over VSS
.ends iqbias

* ONE PHASE LEVEL
* The net sits a replica switch's Vgs above VQCH, less the shift current times RS.
.subckt iqbias_level PB PV NV VQCH HOLD_N VGQ VDD VSS
XMPR REP PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 4 uA, as the replicas in bias
XMPS REP PV VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=17.74 ps=17.74 $ 2:1, brings the shift current, so the replica keeps its 4 uA
XMNR REP REP QS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of a quad switch finger at its density
XMNEN QS HOLD_N VQCH VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, as in bias
XRS REP VGQ VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm, 0.43 V of shift at tt
XMNS VGQ NV VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.74 ps=9.74 $ 2:1 with XMNV, 21 uA at tt
XCG VGQ VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, shunts LO that leaks through the gate resistors
CWREP REP VSS 5f $ wire-load estimate
CWQS QS VSS 2f $ wire-load estimate
CWGQ VGQ VSS 10f $ wire-load estimate
.ends iqbias_level

* Junction geometry: one finger of width W has ad = as = 0.29*W and pd = ps = 2*(W + 0.29).
* With nf fingers of total width W, ad = as = 0.29*W and pd = ps = W + 0.58*(nf/2 + 1).

* ONE LO CHAIN
* GATE and FB are the two ends of the self-bias loop and are tied together in lobuf.
* They are separate ports only so that the stability testbench can open the loop.
* RUN low holds OUT low, so no LO reaches the quad gates while LO_HOLD is asserted.
.subckt lobuf_chain LO GATE FB MID OUT RUN VDD VSS

* input coupling and self-bias
XCC FB LO sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, about 10x the stage-1 gate, LO side on the bottom plate
XRF S1 FB VSS sky130_fd_pr__res_high_po w=0.35 l=30 $ about 30 kohm, input corner near 100 MHz, loop phase margin above 80 deg
XN1 S1 GATE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ full swing into the slicer at ss_cold
XP1 S1 GATE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=6.2 ps=6.2 $ P/N of 2.5 puts the trip near mid-rail

* slicer
* The slicer keeps the P/N ratio of stage 1, so it trips at the mean of the stage-1 output and
* the self-bias loop sets its duty.
XN2 MID S1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=4.2 ps=4.2 $ trip matches stage 1
XP2 MID S1 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=2 ad=2.17 as=2.17 pd=8.7 ps=8.7 $ trip matches stage 1

* taper, a NAND of MID and RUN
* XN3 was sized against the duty and the LOA/LOB crossing of the plain 7 um inverter it replaced
* (50.8 % and 0.98 V at tt); a stack of twice its width read 53.8 %.
XN3 S3 MID S3N VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=10.16 ps=10.16 $ fanout about 2.7 with XP3
XN3R S3N RUN VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=15.74 ps=15.74 $ static, on in operation
XP3 S3 MID VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=0.15 nf=4 ad=6.09 as=6.09 pd=22.7 ps=22.7 $ fanout about 2.7, P/N of 3 evens the edges
XP3R S3 RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds S3 high in hold, little load on S3

* output driver
XN4 OUT S3 VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=6 ad=4.06 as=4.06 pd=16.3 ps=16.3 $ 87 fF load, rise under 50 ps at ss_cold
XP4 OUT S3 VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=13.05 as=13.05 pd=48.5 ps=48.5 $ 87 fF load, rise under 50 ps at ss_cold

* wire-load estimates
CW_LO LO VSS 5f $ bottom plate and input route
CW_FB FB VSS 2f
CW_S1 S1 VSS 2f
CW_S3 S3 VSS 3f
CW_S3N S3N VSS 2f
.ends lobuf_chain

* ANTIPHASE HOLD
.subckt lobuf_hold A B VDD VSS
XNAB B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, about 1/7 of the slicer
XPAB B A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, about 1/7 of the slicer
XNBA A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, about 1/7 of the slicer
XPBA A B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, about 1/7 of the slicer
.ends lobuf_hold

* LO BUFFER
.subckt lobuf LOP LON LOA LOB LO_HOLD VDD VSS
XA LOP GA GA MIDA LOA RUN VDD VSS lobuf_chain
XB LON GB GB MIDB LOB RUN VDD VSS lobuf_chain
XH MIDA MIDB VDD VSS lobuf_hold

* hold input
XNRUN RUN LO_HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
XPRUN RUN LO_HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter

* wire-load estimates
CW_MIDA MIDA VSS 5f $ includes the route to the other chain
CW_MIDB MIDB VSS 5f $ includes the route to the other chain
CW_RUN RUN VSS 10f $ route to both chains
.ends lobuf

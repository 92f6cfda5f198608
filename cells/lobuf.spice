* Junction geometry: one finger of width W has ad = as = 0.29*W and pd = ps = 2*(W + 0.29).
* With nf fingers of total width W, ad = as = 0.29*W and pd = ps = W + 0.58*(nf/2 + 1).

* ONE LO CHAIN
* GATE and FB are the two ends of the self-bias loop and are tied together in lobuf.
* They are separate ports only so that the stability testbench can open the loop.
* In hold RUN low and HOLD high open both stacks of the taper, and UP_N low or DOWN high holds
* OUT low or high.
.subckt lobuf_chain LO GATE FB MID OUT RUN HOLD UP_N DOWN VDD VSS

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

* taper, an inverter of MID with a RUN device under it and a HOLD device over it
* The two stacks are sized to keep the LO duty near 50 % and the LOA/LOB crossing near VDD/2
* (50.5 % and 0.95 V at tt in the lobuf bench).
XN3 S3 MID S3N VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=2.61 as=2.61 pd=10.16 ps=10.16 $ fanout about 2.7 with XP3
XN3R S3N RUN VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=15.74 ps=15.74 $ static, on in operation
XP3 S3 MID S3P VDD sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=4 ad=7.54 as=7.54 pd=27.74 ps=27.74 $ fanout about 2.7, wide enough for its series device
XP3R S3P HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=78 l=0.15 nf=12 ad=22.62 as=22.62 pd=82.06 ps=82.06 $ static, on in operation; 3x XP3 keeps the duty at ss_cold
XP3U S3 UP_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds S3 high in hold, little load on S3
XN3D S3 DOWN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds S3 low in hold, little load on S3

* output driver
XN4 OUT S3 VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=6 ad=4.06 as=4.06 pd=16.3 ps=16.3 $ 87 fF load, rise under 50 ps at ss_cold
XP4 OUT S3 VDD VDD sky130_fd_pr__pfet_01v8 w=45 l=0.15 nf=10 ad=13.05 as=13.05 pd=48.5 ps=48.5 $ 87 fF load, rise under 50 ps at ss_cold

* wire-load estimates
CW_LO LO VSS 5f $ bottom plate and input route
CW_FB FB VSS 2f
CW_S1 S1 VSS 2f
CW_S3 S3 VSS 3f
CW_S3N S3N VSS 2f
CW_S3P S3P VSS 2f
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
* In hold LOA sits high and LOB low, the levels that bias gives VGQA and VGQB, so no coupling
* capacitor holds charge that the restarting buffer would add to a gate at VDD.
XA LOP GA GA MIDA LOA RUN HOLD VDD HOLD VDD VSS lobuf_chain
XB LON GB GB MIDB LOB RUN HOLD RUN VSS VDD VSS lobuf_chain
XH MIDA MIDB VDD VSS lobuf_hold

* hold input
* RUN falls at once on assertion. On release it rises through XPRUN into XCRUN, so the lines
* keep their hold levels for 14 to 33 ns over the corners while VGQA falls back from VDD.
* Without the delay the phase-A gates overshoot VDD by up to 0.18 V.
XNRUN RUN LO_HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast stop on assertion
XPRUN RUN LO_HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, sets the restart delay with XCRUN
XCRUN RUN VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF to VDD, so RUN follows a supply ramp without the delay
XNHOLD HOLD RUN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the PMOS stacks, so the glitch on LOA at assertion stays short
XPHOLD HOLD RUN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ drives the PMOS stacks, so the glitch on LOA at assertion stays short

* wire-load estimates
CW_MIDA MIDA VSS 5f $ includes the route to the other chain
CW_MIDB MIDB VSS 5f $ includes the route to the other chain
CW_RUN RUN VSS 10f $ route to both chains
CW_HOLD HOLD VSS 10f $ route to both chains
.ends lobuf

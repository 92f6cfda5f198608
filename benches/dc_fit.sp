DC fit of the Gm stage's main and aux devices about the whole mixer's operating point

.include ../cells/lt.spice
.include ../cells/gm.spice
.include ../cells/quad.spice
.include ../cells/ifamp.spice
.include ../cells/lobuf.spice
.include ../cells/bias.spice
.include ../cells/startup.spice
.include ../cells/mixer.spice
.include balun.inc

* SUPPLY AND PINS
VDD vdd 0 {vdd}
VLIN lin_drive 0 {vdd}
RLIN lin_drive lin_en 1k
RHOLD lo_hold 0 1k

* RF PORT, IDLE
RRF 0 port 50
XBAL port rfp rfn balun

* LO PORTS, IDLE
RLOP 0 lop 50
RLON 0 lon 50

* IF LOAD
CLP ifp 0 2p
CLN ifn 0 2p
CBP ifp ifp_ac 10n
CBN ifn ifn_ac 10n
RLP ifp_ac 0 1k
RLN ifn_ac 0 1k

XDUT rfp rfn lop lon ifp ifn lin_en lo_hold vdd 0 mixer

* SWEPT SIGNAL
VSWEEP swing 0 0

* MAIN DEVICE FIXTURE
* The gate moves against the source because the cross-coupling drives it from the other input.
VMAIN_D main_d 0 1
VMAIN_G0 main_g0 0 0.5
VMAIN_S0 main_s0 0 0
EMAIN_G main_g main_g0 swing 0 -1
EMAIN_S main_s main_s0 swing 0 1
XFM1 main_d main_g main_s 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=50.9 ps=50.9

* AUX DEVICE FIXTURE
VAUX_D aux_d 0 1
VAUX_G0 aux_g0 0 1
EAUX_G aux_g aux_g0 swing 0 1
XFM3 aux_d aux_g vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.2 ps=9.2

* CLOSED DRAIN FIXTURES
* Copies of the main device and its load on a free drain node, one with the aux device and
* one without. The aux gate follows its drain about the op, as through its coupling cap at RF.
* These keep the drains' own conductance, which the held-drain fits above leave out.
VCLOSED_REF closed_ref 0 1
ECLOSED_GA closed_ga aux_g0 closed_d closed_ref 1
VCLOSED_AS vdd closed_as 0
XFM1C closed_d main_g main_s 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=50.9 ps=50.9
XRLC vdd closed_d 0 sky130_fd_pr__res_high_po w=5.73 l=2.5
XFM3C closed_d closed_ga closed_as vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.2 ps=9.2
XFM1N open_d main_g main_s 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=50.9 ps=50.9
XRLN vdd open_d 0 sky130_fd_pr__res_high_po w=5.73 l=2.5

* DRAIN BIAS FINDER
* The closed fixture's reference must be the drain voltage that its aux gate bias gives at DC,
* and this copy, with the aux gate tied to the bias alone, finds it at each aux bias step.
XFM1B bias_d main_g main_s 0 sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=50.9 ps=50.9
XRLB vdd bias_d 0 sky130_fd_pr__res_high_po w=5.73 l=2.5
XFM3B bias_d aux_g0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.2 ps=9.2

.control
set num_threads=1
set wr_singlescale

* OPERATING POINT
op
let vdd_v = v(vdd)
let main_vs = v(rfp)
let main_vg = v(xdut.xgm.g1)
let main_vd = v(xdut.dp)
let aux_vg = v(xdut.xgm.ga1)
let main_id_ua = @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
* id reads positive for the PMOS as well, as KCL at DP confirms
let aux_id_ua = @m.xdut.xgm.xm3.msky130_fd_pr__pfet_01v8[id]*1e6
let main_gds_ms = @m.xdut.xgm.xm1.msky130_fd_pr__nfet_01v8[gds]*1e3
let aux_gds_ms = @m.xdut.xgm.xm3.msky130_fd_pr__pfet_01v8[gds]*1e3
let load_ua = @r.xdut.xgm.xrl1.rbody[i]*1e6
let load_ohm = (vdd_v - main_vd)/(load_ua*1e-6)
let master_ua = @r.xdut.xbias.xrref.rbody[i]*1e6
let master_ohm = v(xdut.xbias.nref)/(master_ua*1e-6)
print vdd_v main_vs main_vg main_vd aux_vg
print main_id_ua aux_id_ua load_ua load_ohm master_ua master_ohm main_gds_ms aux_gds_ms
wrdata op.txt load_ohm master_ua main_id_ua aux_id_ua main_vd
set aux_vg_text = "$&aux_vg"

* SMALL-SIGNAL SWEEPS
* 41 points over +-20 mV. The main device's gate-source swing is twice the sweep, and over
* +-60 mV its higher orders pull an order-5 g3 by 4.5% at tt. Over +-20 mV the order-5 g3
* is within 0.1% of an order-7 one, and the solver's residue (1e-14 A) stays far below it.
alter vmain_d dc = main_vd
alter vmain_g0 dc = main_vg
alter vmain_s0 dc = main_vs
alter vaux_d dc = main_vd
alter vaux_g0 dc = aux_vg
alter vclosed_ref dc = main_vd
dc vsweep -0.02 0.02 0.001
let main_i = -i(vmain_d)
let aux_i = i(vaux_d)
wrdata main.txt main_i
wrdata aux.txt aux_i
let closed_vd = v(closed_d)
let open_vd = v(open_d)
wrdata closed.txt closed_vd open_vd

* AUX BIAS SWEEP
* Vectors live in the plot that made them, so the op value and the offset cross each
* new plot as text.
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let offset = -0.25 + 0.025*$step
  set offset_text = "$&offset"
  alter vaux_g0 dc = $aux_vg_text + $offset_text
  op
  let bias_vd = v(bias_d)
  set bias_vd_text = "$&bias_vd"
  alter vclosed_ref dc = $bias_vd_text
  dc vsweep -0.02 0.02 0.001
  let aux_i = i(vaux_d)
  let aux_offset = 0*aux_i + $offset_text
  let closed_vd = v(closed_d)
  let closed_aux_i = i(vclosed_as)
  wrdata aux_bias_{$step}.txt aux_i aux_offset closed_vd closed_aux_i
end
.endc
.end

S11 of the mixer input with the quad held by LO_HOLD, and of the bench balun alone

.include ../cells/lt.spice
.include ../cells/gm.spice
.include ../cells/quad.spice
.include ../cells/ifamp.spice
.include ../cells/lobuf.spice
.include ../cells/bias.spice
.include ../cells/startup.spice
.include ../cells/mixer.spice
.include balun.inc
.param vdd=1.8

* SUPPLY AND PINS
VDD vdd 0 {vdd}
VLIN lin_drive 0 {vdd}
RLIN lin_drive lin_en 1k
VHOLD hold_drive 0 {vdd}
RHOLD hold_drive lo_hold 1k

* RF PORT
VRF rf_open 0 dc 0 ac 1
RRF rf_open port 50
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

* BALUN ALONE INTO 100 OHM
VREF ref_open 0 dc 0 ac 1
RREF ref_open ref_port 50
XBALREF ref_port ref_p ref_n balun
RREFL ref_p ref_n 100
RREFG ref_n 0 1meg

.control
op
* Switch overdrive against the threshold of phase B's replica enable switch, which LO_HOLD turns
* off with its source on VQCH and no current, as a quad switch's. It is read outside quad because
* an extracted quad has renumbered devices. Each switch's source is its lower terminal.
let vth_ref = @m.xdut.xbias.xmnenb.msky130_fd_pr__nfet_01v8[vth]
let sw1_vov = v(xdut.xquad.ga1) - min(v(xdut.xquad.sp), v(xdut.xp)) - vth_ref
let sw2_vov = v(xdut.xquad.gb1) - min(v(xdut.xquad.sp), v(xdut.xn)) - vth_ref
let sw3_vov = v(xdut.xquad.gb2) - min(v(xdut.xquad.sn), v(xdut.xp)) - vth_ref
let sw4_vov = v(xdut.xquad.ga2) - min(v(xdut.xquad.sn), v(xdut.xn)) - vth_ref

* main current over eleven times its gate replica's
* The replica is one main finger (1/8 of the width), and its lower Vds takes about 27% off its current.
* Currents are read at the inductor and the bias mirror, outside gm, because an extracted gm has renumbered devices.
* The inductor half carries the main device and the other side's replica, which its own mirror feeds.
let replica_ma = abs(@m.xdut.xbias.xmpgm1.msky130_fd_pr__pfet_01v8[id])*1000
let main_ma = abs(i(l.xdut.xlt.l1))*1000 - abs(@m.xdut.xbias.xmpgm2.msky130_fd_pr__pfet_01v8[id])*1000
let main_ratio = main_ma/(11*replica_ma)
let main_vds = v(xdut.dp) - v(rfp)
let replica_vds = v(xdut.igm1) - v(rfn)
print sw1_vov sw2_vov sw3_vov sw4_vov main_ma replica_ma main_ratio main_vds replica_vds

ac lin 171 0.8e9 2.5e9
let s11_db = db(2*v(port) - 1)
let s11_max_db = vecmax(s11_db)
let balun_s11_max_db = vecmax(db(2*v(ref_port) - 1))
let balun_gain_db = db(abs(v(ref_p) - v(ref_n))/0.5)
meas ac balun_gain_2g4_db find balun_gain_db at=2.4e9
print s11_max_db balun_s11_max_db

* curve for the datasheet
wrdata s11_curve.txt s11_db
.endc
.end

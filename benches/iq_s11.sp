S11 of the quadrature pair with the I quad held by LO_HOLD, its quad gates in hold with the LO running, and its IF pair currents against the single mixer's

.include ../cells/lt.spice
.include ../cells/gm.spice
.include ../cells/quad.spice
.include ../cells/ifamp.spice
.include ../cells/lobuf.spice
.include ../cells/lodiv.spice
.include ../cells/bias.spice
.include ../cells/iqbias.spice
.include ../cells/startup.spice
.include ../cells/mixer.spice
.include ../cells/mixer_iq.spice
.include balun.inc
.param vdd=1.8 alo=0.447 flo2=4.84e9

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

* LO PORTS AT TWICE THE LO
* The sources are idle in the operating point and .ac, and run in the hold transient.
VLOP lop_open 0 dc 0 sin(0 {alo} {flo2})
VLON lon_open 0 dc 0 sin(0 {-alo} {flo2})
RLOP lop_open lo2p 50
RLON lon_open lo2n 50

* IF LOADS
CIP ifip 0 2p
CIN ifin 0 2p
CBIP ifip ifip_ac 10n
CBIN ifin ifin_ac 10n
RIP ifip_ac 0 1k
RIN ifin_ac 0 1k
CQP ifqp 0 2p
CQN ifqn 0 2p
CBQP ifqp ifqp_ac 10n
CBQN ifqn ifqn_ac 10n
RQP ifqp_ac 0 1k
RQN ifqn_ac 0 1k

XDUT rfp rfn lo2p lo2n ifip ifin ifqp ifqn lin_en lo_hold vdd 0 mixer_iq

* SINGLE MIXER FOR THE IF PAIR CURRENT
* Held, with its RF and LO ports terminated, so only its operating point is read.
RREFRF ref_port 0 50
XREFBAL ref_port ref_rfp ref_rfn balun
RREFLOP ref_lop 0 50
RREFLON ref_lon 0 50
CREFP ref_ifp 0 2p
CREFN ref_ifn 0 2p
CREFBP ref_ifp ref_ifp_ac 10n
CREFBN ref_ifn ref_ifn_ac 10n
RREFLP ref_ifp_ac 0 1k
RREFLN ref_ifn_ac 0 1k
XREF ref_rfp ref_rfn ref_lop ref_lon ref_ifp ref_ifn lin_en lo_hold vdd 0 mixer

.save v(port) v(xdut.xquadi.ga1) v(xdut.xquadi.ga2) v(xdut.xquadi.gb1) v(xdut.xquadi.gb2)
+ v(xdut.xquadq.ga1) v(xdut.xquadq.ga2) v(xdut.xquadq.gb1) v(xdut.xquadq.gb2)
+ v(xdut.ph0) v(xdut.ph90) v(xdut.ph180) v(xdut.ph270)
+ v(xdut.xquadi.sp) v(xdut.xip) v(xdut.xin) v(xdut.xquadq.sp) v(xdut.xqp) v(xdut.xqn)

.control
set num_threads=1
op

* SWITCHES IN HOLD
* Overdrive against the threshold of bias's replica enable switch for phase B, which LO_HOLD
* turns off with its source on VQCH, as s11 reads it for the single mixer.
let vth_ref = @m.xdut.xbias.xmnenb.msky130_fd_pr__nfet_01v8[vth]
let sw_on_vov = v(xdut.xquadi.ga1) - min(v(xdut.xquadi.sp), v(xdut.xip)) - vth_ref
let sw_off_i_vov = v(xdut.xquadi.gb1) - min(v(xdut.xquadi.sp), v(xdut.xin)) - vth_ref
let sw_off_q_vov = max(v(xdut.xquadq.ga1), v(xdut.xquadq.gb1)) - min(v(xdut.xquadq.sp), min(v(xdut.xqp), v(xdut.xqn))) - vth_ref
print sw_on_vov sw_off_i_vov sw_off_q_vov

* IF PAIR CURRENTS
* Both tail halves of each IF amplifier, against the same in the single mixer.
let tail_ref_ma = (@m.xref.xifamp.xmtail.msky130_fd_pr__nfet_01v8[id] + @m.xref.xifamp.xmtail2.msky130_fd_pr__nfet_01v8[id])*1000
let tail_i_ma = (@m.xdut.xifampi.xmtail.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xifampi.xmtail2.msky130_fd_pr__nfet_01v8[id])*1000
let tail_q_ma = (@m.xdut.xifampq.xmtail.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xifampq.xmtail2.msky130_fd_pr__nfet_01v8[id])*1000
let ifamp_i_ratio = tail_i_ma/tail_ref_ma
let ifamp_q_ratio = tail_q_ma/tail_ref_ma
print tail_ref_ma tail_i_ma tail_q_ma ifamp_i_ratio ifamp_q_ratio

ac lin 171 0.8e9 2.5e9
let s11_db = db(2*v(port) - 1)
let s11_max_db = vecmax(s11_db)
print s11_max_db
wrdata s11_curve.txt s11_db

* QUAD GATES IN HOLD, LO RUNNING
* Hold starts from the operating point, so nothing in the quads moves; the divider's input
* stage self-biases in about 30 ns and the divider runs from there.
tran 2p 60n 30n 2p
let peak = vector(8)
let peak[0] = vecmax(v(xdut.xquadi.ga1))
let peak[1] = vecmax(v(xdut.xquadi.ga2))
let peak[2] = vecmax(v(xdut.xquadi.gb1))
let peak[3] = vecmax(v(xdut.xquadi.gb2))
let peak[4] = vecmax(v(xdut.xquadq.ga1))
let peak[5] = vecmax(v(xdut.xquadq.ga2))
let peak[6] = vecmax(v(xdut.xquadq.gb1))
let peak[7] = vecmax(v(xdut.xquadq.gb2))
let hold_gate_peak_v = vecmax(peak)
let hold_ph_swing_v = vecmax(v(xdut.ph0)) - vecmin(v(xdut.ph0))
print hold_gate_peak_v hold_ph_swing_v
.endc
.end

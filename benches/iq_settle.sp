Settling of the quadrature pair after the LO starts: each path's gain and phase, the quad gate means and the IF amplifiers' input common mode in successive IF periods

.include ../cells/lt.spice
.include ../cells/gm.spice
.include ../cells/quad.spice
.include ../cells/ifamp.spice
.include ../cells/lodiv.spice
.include ../cells/bias.spice
.include ../cells/iqbias.spice
.include ../cells/startup.spice
.include ../cells/mixer_iq.spice
.include balun.inc
.param vdd=1.8 prf=-30 alo=0.447 frf=2.4e9 flo=2.42e9 tstart=0 periods=14
.param arf='sqrt(2*50*1e-3*10**(prf/10))'
.param fif='flo - frf'
.param tstop='tstart + periods/fif'
* a .param is no vector inside .control, so these are copied there
.csparam frf={frf} fif={fif} tstart={tstart} tstop={tstop} periods={periods}

* SUPPLY AND PINS
VDD vdd 0 {vdd}
VLIN lin_drive 0 {vdd}
RLIN lin_drive lin_en 1k
VHOLD hold_drive 0 0
RHOLD hold_drive lo_hold 1k

* RF PORT
VRF rf_open 0 dc 0 sin(0 {2*arf} {frf})
RRF rf_open port 50
XBAL port rfp rfn balun

* LO PORTS AT TWICE THE LO
VLOP lop_open 0 dc 0 sin(0 {alo} {2*flo})
VLON lon_open 0 dc 0 sin(0 {-alo} {2*flo})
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

.save v(rf_open) v(ifip_ac) v(ifin_ac) v(ifqp_ac) v(ifqn_ac) v(xdut.xquadi.ga1) v(xdut.xquadq.ga1)
+ v(xdut.vgqia) v(xdut.vgqqa) v(xdut.xquadi.sp) v(xdut.xifampi.gatep) v(xdut.xifampq.gatep)

.control
set num_threads=1
tran 2p $&tstop 0 2p
linearize v(rf_open) v(ifip_ac) v(ifin_ac) v(ifqp_ac) v(ifqn_ac) v(xdut.xquadi.ga1) v(xdut.xquadq.ga1) v(xdut.vgqia) v(xdut.vgqqa) v(xdut.xquadi.sp) v(xdut.xifampi.gatep) v(xdut.xifampq.gatep)
wrdata settle.txt v(rf_open) v(ifip_ac) v(ifin_ac) v(ifqp_ac) v(ifqn_ac) v(xdut.xquadi.ga1) v(xdut.xquadq.ga1) v(xdut.vgqia) v(xdut.vgqqa) v(xdut.xquadi.sp) v(xdut.xifampi.gatep) v(xdut.xifampq.gatep)

* ONE IF PERIOD AT A TIME
let per = floor(length(time)/periods)
let w_if = 2*pi*fif*time
let w_rf = 2*pi*frf*time
let out_i = v(ifip_ac) - v(ifin_ac)
let out_q = v(ifqp_ac) - v(ifqn_ac)
let k = 0
while k < periods
  let first = k*per
  let final = first + per - 1
  let ri = 2*mean(out_i[first,final]*cos(w_if[first,final]))
  let ii = 2*mean(out_i[first,final]*sin(w_if[first,final]))
  let rq = 2*mean(out_q[first,final]*cos(w_if[first,final]))
  let iq = 2*mean(out_q[first,final]*sin(w_if[first,final]))
  let rr = 2*mean(v(rf_open)[first,final]*cos(w_rf[first,final]))
  let ir = 2*mean(v(rf_open)[first,final]*sin(w_rf[first,final]))
  let avail = sqrt(rr^2 + ir^2)/2
  let cg_i = db(sqrt(ri^2 + ii^2)/avail)
  let cg_q = db(sqrt(rq^2 + iq^2)/avail)
  let phase = 180/pi*ph((rq - j(iq))/(ri - j(ii)))
  let gate_i = mean(v(xdut.xquadi.ga1)[first,final])
  let gate_q = mean(v(xdut.xquadq.ga1)[first,final])
  let net_i = mean(v(xdut.vgqia)[first,final])
  let channel = mean(v(xdut.xquadi.sp)[first,final])
  let input_i = mean(v(xdut.xifampi.gatep)[first,final])
  let input_q = mean(v(xdut.xifampq.gatep)[first,final])
  echo "period $&k: cg_i $&cg_i cg_q $&cg_q phase $&phase gate_i $&gate_i gate_q $&gate_q net_i $&net_i channel $&channel input_i $&input_i input_q $&input_q"
  let k = k + 1
end
.endc
.end

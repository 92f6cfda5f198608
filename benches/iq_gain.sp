Conversion gain of both paths of the quadrature pair, HL, RF 2.4 GHz at -30 dBm, LO 2.42 GHz from the divider at 0 dBm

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
.param vdd=1.8 prf=-30 alo=0.447 frf=2.4e9 flo=2.42e9 tstart=400n periods=1 step=4p
.param arf='sqrt(2*50*1e-3*10**(prf/10))'
.param fif='flo - frf'
.param tstop='tstart + periods/fif'
* a .param is no vector inside .control, so these are copied there
.csparam frf={frf} fif={fif} tstart={tstart} tstop={tstop} step={step}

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

.save v(vdd) v(rf_open) v(rfp) v(rfn) v(xdut.dp) v(xdut.dn) v(ifip_ac) v(ifin_ac) v(ifqp_ac) v(ifqn_ac) i(vdd)
+ v(xdut.xquadi.ga1) v(xdut.xquadi.ga2) v(xdut.xquadi.gb1) v(xdut.xquadi.gb2)
+ v(xdut.xquadq.ga1) v(xdut.xquadq.ga2) v(xdut.xquadq.gb1) v(xdut.xquadq.gb2)
+ v(xdut.vqch) v(xdut.xifampi.tail) v(xdut.xifampq.tail)
+ @m.xdut.xifampi.xmtail.msky130_fd_pr__nfet_01v8[id] @m.xdut.xifampi.xmtail2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xifampq.xmtail.msky130_fd_pr__nfet_01v8[id] @m.xdut.xifampq.xmtail2.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1

* SWITCH THRESHOLD
* Threshold of bias's replica enable switch, on with its source at VQCH as a quad switch's
* source sits, taken before the LO starts.
op
let vth_ref = @m.xdut.xbias.xmnenb.msky130_fd_pr__nfet_01v8[vth]

* The window opens once the gate bias, the channel and the IF amplifiers' input coupling have
* settled after the LO starts, and holds whole IF periods.
tran $&step $&tstop $&tstart $&step
linearize v(vdd) v(rf_open) v(rfp) v(rfn) v(xdut.dp) v(xdut.dn) v(ifip_ac) v(ifin_ac) v(ifqp_ac) v(ifqn_ac) i(vdd) v(xdut.xquadi.ga1) v(xdut.xquadi.ga2) v(xdut.xquadi.gb1) v(xdut.xquadi.gb2) v(xdut.xquadq.ga1) v(xdut.xquadq.ga2) v(xdut.xquadq.gb1) v(xdut.xquadq.gb2) v(xdut.vqch)

* linearize keeps both ends of the window, one point more than whole periods
let last = length(time) - 2
let t = time[0,last]
let supply = v(vdd)[0,last]
let threshold_v = mean(v(xdut.vqch)[0,last]) + op1.vth_ref
let gate_i0 = v(xdut.xquadi.ga1)[0,last]
let gate_i0b = v(xdut.xquadi.ga2)[0,last]
let gate_i180 = v(xdut.xquadi.gb1)[0,last]
let gate_i180b = v(xdut.xquadi.gb2)[0,last]
let gate_q90 = v(xdut.xquadq.ga1)[0,last]
let gate_q90b = v(xdut.xquadq.ga2)[0,last]
let gate_q270 = v(xdut.xquadq.gb1)[0,last]
let gate_q270b = v(xdut.xquadq.gb2)[0,last]

* GAIN OF EACH PATH
* Phasors are re - j im of out = re cos(wt) + im sin(wt).
let w_if = 2*pi*fif*t
let out_i = v(ifip_ac)[0,last] - v(ifin_ac)[0,last]
let out_q = v(ifqp_ac)[0,last] - v(ifqn_ac)[0,last]
let re_i = 2*mean(out_i*cos(w_if))
let im_i = 2*mean(out_i*sin(w_if))
let re_q = 2*mean(out_q*cos(w_if))
let im_q = 2*mean(out_q*sin(w_if))
let w_rf = 2*pi*frf*t
let rf = v(rf_open)[0,last]
let rf_re = 2*mean(rf*cos(w_rf))
let rf_im = 2*mean(rf*sin(w_rf))
let rf_avail = sqrt(rf_re^2 + rf_im^2)/2
let cg_i_db = db(sqrt(re_i^2 + im_i^2)/rf_avail)
let cg_q_db = db(sqrt(re_q^2 + im_q^2)/rf_avail)
let cg_min_db = min(cg_i_db, cg_q_db)
print cg_i_db cg_q_db cg_min_db

* DRAIN GAIN WITH BOTH QUADS RUNNING
let drain = v(xdut.dp)[0,last] - v(xdut.dn)[0,last]
let source = v(rfp)[0,last] - v(rfn)[0,last]
let c1 = (mean(drain*cos(w_rf)) - j(mean(drain*sin(w_rf))))/(mean(source*cos(w_rf)) - j(mean(source*sin(w_rf))))
let c1_mag = mag(c1)
let c1_phase_deg = ph(c1)*180/pi
print c1_mag c1_phase_deg

* GAIN AND PHASE ERROR
* Q must lag I by 90 degrees for RF below the LO, so a reversed quadrature reads 180 degrees off.
let ratio = (re_q - j(im_q))/(re_i - j(im_i))
let iq_phase_deg = 180/pi*ph(ratio)
let phase_err_deg = iq_phase_deg + 90
if phase_err_deg gt 180
  let phase_err_deg = phase_err_deg - 360
end
let gain_err_db = cg_q_db - cg_i_db
let gain_err_abs_db = abs(gain_err_db)
let irr_db = db(abs((1 + ratio*j(1))/(1 - ratio*j(1))))
print iq_phase_deg phase_err_deg gain_err_db gain_err_abs_db irr_db

* QUAD GATES
* Each gate counts as on above the switch threshold. The overlap of two adjacent phases is the
* share of the window in which both conduct, which is also its share of one LO period.
let on_i0 = gate_i0 gt threshold_v
let on_i180 = gate_i180 gt threshold_v
let on_q90 = gate_q90 gt threshold_v
let on_q270 = gate_q270 gt threshold_v
let on_i0b = gate_i0b gt threshold_v
let on_i180b = gate_i180b gt threshold_v
let on_q90b = gate_q90b gt threshold_v
let on_q270b = gate_q270b gt threshold_v
let overlap = vector(8)
let overlap[0] = 100*mean(on_i0*on_q90)
let overlap[1] = 100*mean(on_q90*on_i180)
let overlap[2] = 100*mean(on_i180*on_q270)
let overlap[3] = 100*mean(on_q270*on_i0)
let overlap[4] = 100*mean(on_i0b*on_q90b)
let overlap[5] = 100*mean(on_q90b*on_i180b)
let overlap[6] = 100*mean(on_i180b*on_q270b)
let overlap[7] = 100*mean(on_q270b*on_i0b)
let overlap_pct = vecmax(overlap)
let duty = vector(4)
let duty[0] = 100*mean(on_i0)
let duty[1] = 100*mean(on_q90)
let duty[2] = 100*mean(on_i180)
let duty[3] = 100*mean(on_q270)
let duty_min_pct = vecmin(duty)
let duty_max_pct = vecmax(duty)
let peak = vector(8)
let peak[0] = vecmax(gate_i0)
let peak[1] = vecmax(gate_i0b)
let peak[2] = vecmax(gate_i180)
let peak[3] = vecmax(gate_i180b)
let peak[4] = vecmax(gate_q90)
let peak[5] = vecmax(gate_q90b)
let peak[6] = vecmax(gate_q270)
let peak[7] = vecmax(gate_q270b)
let gate_peak_v = vecmax(peak)
let gate_peak_over_vdd_v = gate_peak_v - mean(supply)
let gate_low_v = vecmin(gate_i0)
print threshold_v overlap_pct duty_min_pct duty_max_pct gate_peak_v gate_peak_over_vdd_v gate_low_v

* CURRENTS
let p_hl_mw = -mean(i(vdd)[0,last]*supply)*1000
let tail_i_ma = 1000*mean(@m.xdut.xifampi.xmtail.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xifampi.xmtail2.msky130_fd_pr__nfet_01v8[id])
let tail_q_ma = 1000*mean(@m.xdut.xifampq.xmtail.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xifampq.xmtail2.msky130_fd_pr__nfet_01v8[id])
print p_hl_mw tail_i_ma tail_q_ma
.endc
.end

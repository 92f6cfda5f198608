Supply current of each block of the quadrature pair, HL, RF 2.4 GHz at -30 dBm, LO from the divider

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
VDD vdd 0 {vdd}   $ pins only; the blocks take their own sources below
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

* THE PAIR, EACH BLOCK ON ITS OWN SUPPLY SOURCE
* The wiring is that of mixer_iq with the supply split, so each block's current is read alone.
VDDGM vdd_gm 0 {vdd}
VDDIFI vdd_ifi 0 {vdd}
VDDIFQ vdd_ifq 0 {vdd}
VDDLO vdd_lo 0 {vdd}
VDDBIAS vdd_bias 0 {vdd}
XLT rfp rfn 0 lt
XGM rfp rfn dp dn igm1 igm2 vga vat vdd_gm 0 gm
XQUADI dp dn ph0 ph180 xip xin vgqia vgqib vqch 0 quad
XQUADQ dp dn ph90 ph270 xqp xqn vgqqa vgqqb vqch 0 quad
XIFAMPI xip xin ifip ifin ibif vdd_ifi 0 ifamp
XIFAMPQ xqp xqn ifqp ifqn ibif2 vdd_ifq 0 ifamp
XLODIV lo2p lo2n ph0 ph90 ph180 ph270 lo_hold vdd_lo 0 lodiv
XBIAS lin_en lo_hold igm1 igm2 vga vat vgqa vgqb vqch ibif pb nb vdd_bias 0 bias
XIQBIAS pb vqch lo_hold ibif2 vgqia vgqib vgqqa vgqqb vdd_bias 0 iqbias
XSTARTUP pb nb vdd_bias 0 startup
C1 rfp 0 30f
C2 rfn 0 30f
C3 dp 0 30f
C4 dn 0 30f
C5 ph0 0 30f
C6 ph90 0 30f
C7 ph180 0 30f
C8 ph270 0 30f
C9 xip 0 20f
C10 xin 0 20f
C11 xqp 0 20f
C12 xqn 0 20f
C13 igm1 0 10f
C14 igm2 0 10f
C15 vga 0 10f
C16 vat 0 10f
C17 vgqia 0 10f
C18 vgqib 0 10f
C19 vgqqa 0 10f
C20 vgqqb 0 10f
C21 vqch 0 20f
C22 ibif 0 10f
C23 ibif2 0 10f
C24 pb 0 10f

.save i(vddgm) i(vddifi) i(vddifq) i(vddlo) i(vddbias)
.control
set num_threads=1
tran $&step $&tstop $&tstart $&step
let gm_ma = -1000*mean(i(vddgm))
let ifamp_i_ma = -1000*mean(i(vddifi))
let ifamp_q_ma = -1000*mean(i(vddifq))
let lodiv_ma = -1000*mean(i(vddlo))
let bias_ma = -1000*mean(i(vddbias))
let total_ma = gm_ma + ifamp_i_ma + ifamp_q_ma + lodiv_ma + bias_ma
print gm_ma ifamp_i_ma ifamp_q_ma lodiv_ma bias_ma total_ma
.endc
.end

Supply power of the quadrature pair in HG with the LO running, RF idle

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
.param vdd=1.8 alo=0.447 flo=2.42e9

* SUPPLY AND PINS
VDD vdd 0 {vdd}
RLIN 0 lin_en 1k
VHOLD hold_drive 0 0
RHOLD hold_drive lo_hold 1k

* RF PORT, TERMINATED
RRF 0 port 50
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

* The supply is read once the bias has settled after the LO starts, over 100 LO periods.
.save i(vdd)
.tran 4p 341.3n 300n 4p
.meas tran i_hg avg i(vdd) from=300n to=341.3n
.meas tran p_hg_mw param='-i_hg*vdd*1000'
.end

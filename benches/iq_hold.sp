Quad gates of the quadrature pair with LO_HOLD asserted and released while the LO runs, RF terminated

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
.param vdd=1.8 alo=0.447 flo2=4.84e9

* SUPPLY AND PINS
VDD vdd 0 {vdd}
VLIN lin_drive 0 {vdd}
RLIN lin_drive lin_en 1k
VHOLD hold_drive 0 pwl(0 0 100n 0 100.1n {vdd} 250n {vdd} 250.1n 0)
RHOLD hold_drive lo_hold 200

* RF PORT, TERMINATED
RRF port 0 50
XBAL port rfp rfn balun

* LO PORTS AT TWICE THE LO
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

.save v(xdut.xquadi.ga1) v(xdut.xquadi.ga2) v(xdut.xquadi.gb1) v(xdut.xquadi.gb2)
+ v(xdut.xquadq.ga1) v(xdut.xquadq.ga2) v(xdut.xquadq.gb1) v(xdut.xquadq.gb2)
+ v(xdut.ph0) v(xdut.ph90) v(xdut.ph180) v(xdut.ph270) v(xdut.vgqia) v(xdut.vgqib)

.control
set num_threads=1

* The window opens at 80 ns, when the gates swing fully but their levels still creep; the peaks
* it bounds come after the two edges. It closes 100 ns after release.
tran 4p 350n 80n 4p
let gmax = v(xdut.xquadi.ga1)
let gmax = gmax*(gmax ge v(xdut.xquadi.ga2)) + v(xdut.xquadi.ga2)*(gmax lt v(xdut.xquadi.ga2))
let gmax = gmax*(gmax ge v(xdut.xquadi.gb1)) + v(xdut.xquadi.gb1)*(gmax lt v(xdut.xquadi.gb1))
let gmax = gmax*(gmax ge v(xdut.xquadi.gb2)) + v(xdut.xquadi.gb2)*(gmax lt v(xdut.xquadi.gb2))
let gmax = gmax*(gmax ge v(xdut.xquadq.ga1)) + v(xdut.xquadq.ga1)*(gmax lt v(xdut.xquadq.ga1))
let gmax = gmax*(gmax ge v(xdut.xquadq.ga2)) + v(xdut.xquadq.ga2)*(gmax lt v(xdut.xquadq.ga2))
let gmax = gmax*(gmax ge v(xdut.xquadq.gb1)) + v(xdut.xquadq.gb1)*(gmax lt v(xdut.xquadq.gb1))
let gmax = gmax*(gmax ge v(xdut.xquadq.gb2)) + v(xdut.xquadq.gb2)*(gmax lt v(xdut.xquadq.gb2))
meas tran run_gate_peak_v max gmax from=80n to=100n
meas tran assert_gate_peak_v max gmax from=100n to=250n
meas tran release_gate_peak_v max gmax from=250n to=350n
let toggle_gate_peak_v = vecmax(gmax)
meas tran held_ph0_v avg v(xdut.ph0) from=200n to=250n
meas tran held_ph90_v avg v(xdut.ph90) from=200n to=250n
meas tran held_vgqia_v avg v(xdut.vgqia) from=200n to=250n

* SWING AFTER RELEASE
* One gate of each phase, 80 to 100 ns after release.
meas tran i0_max max v(xdut.xquadi.ga1) from=330n to=350n
meas tran i0_min min v(xdut.xquadi.ga1) from=330n to=350n
meas tran i180_max max v(xdut.xquadi.gb1) from=330n to=350n
meas tran i180_min min v(xdut.xquadi.gb1) from=330n to=350n
meas tran q90_max max v(xdut.xquadq.ga1) from=330n to=350n
meas tran q90_min min v(xdut.xquadq.ga1) from=330n to=350n
meas tran q270_max max v(xdut.xquadq.gb1) from=330n to=350n
meas tran q270_min min v(xdut.xquadq.gb1) from=330n to=350n
let release_swing_v = min(min(i0_max - i0_min, i180_max - i180_min), min(q90_max - q90_min, q270_max - q270_min))
print toggle_gate_peak_v release_swing_v
.endc
.end

Quad gates with LO_HOLD asserted and the LO running, RF terminated

.include ../cells/lt.spice
.include ../cells/gm.spice
.include ../cells/quad.spice
.include ../cells/ifamp.spice
.include ../cells/lobuf.spice
.include ../cells/bias.spice
.include ../cells/startup.spice
.include ../cells/mixer.spice
.include balun.inc
.param vdd=1.8 alo=0.447

* SUPPLY AND PINS
VDD vdd 0 {vdd}
VLIN lin_drive 0 {vdd}
RLIN lin_drive lin_en 1k
VHOLD hold_drive 0 {vdd}
RHOLD hold_drive lo_hold 1k

* RF PORT, TERMINATED
RRF port 0 50
XBAL port rfp rfn balun

* LO PORTS
VLOP lop_open 0 dc 0 sin(0 {alo} 2.42e9)
VLON lon_open 0 dc 0 sin(0 {-alo} 2.42e9)
RLOP lop_open lop 50
RLON lon_open lon 50

* IF LOAD
CLP ifp 0 2p
CLN ifn 0 2p
CBP ifp ifp_ac 10n
CBN ifn ifn_ac 10n
RLP ifp_ac 0 1k
RLN ifn_ac 0 1k

XDUT rfp rfn lop lon ifp ifn lin_en lo_hold vdd 0 mixer

.save v(xdut.xquad.ga1) v(xdut.xquad.ga2) v(xdut.xquad.gb1) v(xdut.xquad.gb2) v(xdut.loa) v(xdut.lob) v(xdut.xlobuf.mida)

.control
set num_threads=1

* Hold starts from the operating point, so nothing in the quad moves; the LO buffer's first
* stages run from the start and their self-bias settles in about 30 ns.
tran 4p 60n 30n 4p
let peak = vector(4)
let peak[0] = vecmax(v(xdut.xquad.ga1))
let peak[1] = vecmax(v(xdut.xquad.ga2))
let peak[2] = vecmax(v(xdut.xquad.gb1))
let peak[3] = vecmax(v(xdut.xquad.gb2))
let hold_gate_peak_v = vecmax(peak)
let hold_loa_swing_v = vecmax(v(xdut.loa)) - vecmin(v(xdut.loa))
let hold_lob_swing_v = vecmax(v(xdut.lob)) - vecmin(v(xdut.lob))
let hold_mid_swing_v = vecmax(v(xdut.xlobuf.mida)) - vecmin(v(xdut.xlobuf.mida))
print hold_gate_peak_v hold_loa_swing_v hold_lob_swing_v hold_mid_swing_v
.endc
.end

Quad gates with LO_HOLD asserted and released while the LO runs, RF terminated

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

* LO_HOLD EDGES
* The first run holds from the operating point; the second asserts and releases with the LO running.
.param hold_start=1 t_assert=1u t_release=2u

* SUPPLY AND PINS
VDD vdd 0 {vdd}
VLIN lin_drive 0 {vdd}
RLIN lin_drive lin_en 1k
VHOLD hold_drive 0 pwl(0 {hold_start*vdd} {t_assert} {hold_start*vdd} {t_assert + 100p} {vdd}
+ {t_release} {vdd} {t_release + 100p} 0)
RHOLD hold_drive lo_hold 200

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

.save v(xdut.xquad.ga1) v(xdut.xquad.ga2) v(xdut.xquad.gb1) v(xdut.xquad.gb2) v(xdut.loa) v(xdut.lob)
+ v(xdut.xlobuf.mida) v(xdut.vgqa) v(xdut.vgqb)

.control
set num_threads=1

* HOLD FROM THE OPERATING POINT
* Nothing in the quad moves; the LO buffer's first stages run from the start and their
* self-bias settles in about 30 ns.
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

* ASSERT AND RELEASE WITH THE LO RUNNING
* The window opens at 100 ns, when the gates swing fully but their levels still creep by some
* 20 mV; the peaks it bounds come after the two edges. It closes 100 ns after release.
alterparam hold_start=0
alterparam t_assert=150n
alterparam t_release=350n
reset
tran 4p 450n 100n 4p
let gmax = v(xdut.xquad.ga1)
let gmax = gmax*(gmax ge v(xdut.xquad.ga2)) + v(xdut.xquad.ga2)*(gmax lt v(xdut.xquad.ga2))
let gmax = gmax*(gmax ge v(xdut.xquad.gb1)) + v(xdut.xquad.gb1)*(gmax lt v(xdut.xquad.gb1))
let gmax = gmax*(gmax ge v(xdut.xquad.gb2)) + v(xdut.xquad.gb2)*(gmax lt v(xdut.xquad.gb2))
meas tran run_gate_peak_v max gmax from=100n to=150n
meas tran assert_gate_peak_v max gmax from=150n to=350n
meas tran release_gate_peak_v max gmax from=350n to=450n
let toggle_gate_peak_v = vecmax(gmax)
meas tran held_loa_v avg v(xdut.loa) from=300n to=350n
meas tran held_lob_v avg v(xdut.lob) from=300n to=350n
meas tran held_vgqa_v avg v(xdut.vgqa) from=300n to=350n
meas tran released_ga_max max v(xdut.xquad.ga1) from=430n to=450n
meas tran released_ga_min min v(xdut.xquad.ga1) from=430n to=450n
meas tran released_gb_max max v(xdut.xquad.gb1) from=430n to=450n
meas tran released_gb_min min v(xdut.xquad.gb1) from=430n to=450n
let release_swing_v = min(released_ga_max - released_ga_min, released_gb_max - released_gb_min)
meas tran released_vgqa_v avg v(xdut.vgqa) from=430n to=450n
print toggle_gate_peak_v release_swing_v
.endc
.end

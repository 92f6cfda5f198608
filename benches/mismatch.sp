Mismatch figures of the whole mixer: IF output offset with the LO idle, LO duty at a quad gate with the LO running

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
VHOLD hold_drive 0 0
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

.save v(ifp) v(ifn) v(xdut.xquad.ga1) v(xdut.xquad.gb1)

.control
set num_threads=1

* IF OUTPUT OFFSET, LO IDLE
op
let if_offset_mv = (v(ifp) - v(ifn))*1000
let if_offset_abs_mv = abs(if_offset_mv)
print if_offset_mv if_offset_abs_mv

* LO DUTY AT QUAD GATES
* Each gate is sliced at its own mean over the window, so the drift of its bias after the
* LO starts does not enter. 40 LO periods from 150 ns.
tran 2p 166.53n 150n 2p
linearize v(xdut.xquad.ga1) v(xdut.xquad.gb1)
let last = length(time) - 2
let gate_a = v(xdut.xquad.ga1)[0,last]
let gate_b = v(xdut.xquad.gb1)[0,last]
let lo_duty_a_pct = 100*mean(gate_a gt mean(gate_a))
let lo_duty_b_pct = 100*mean(gate_b gt mean(gate_b))
let lo_duty_error_pct = abs(lo_duty_a_pct - 50)
if abs(lo_duty_b_pct - 50) > lo_duty_error_pct
  let lo_duty_error_pct = abs(lo_duty_b_pct - 50)
end
print lo_duty_a_pct lo_duty_b_pct lo_duty_error_pct
.endc
.end

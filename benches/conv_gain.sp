Conversion gain of the whole mixer, HL, RF 2.4 GHz at -30 dBm, LO 2.42 GHz at 0 dBm

.include ../cells/lt.spice
.include ../cells/gm.spice
.include ../cells/quad.spice
.include ../cells/ifamp.spice
.include ../cells/lobuf.spice
.include ../cells/bias.spice
.include ../cells/startup.spice
.include ../cells/mixer.spice
.include balun.inc
.param vdd=1.8 prf=-30 alo=0.447
.param arf='sqrt(2*50*1e-3*10**(prf/10))'

* SUPPLY AND PINS
VDD vdd 0 {vdd}
VLIN lin_drive 0 {vdd}
RLIN lin_drive lin_en 1k
VHOLD hold_drive 0 0
RHOLD hold_drive lo_hold 1k

* RF PORT
VRF rf_open 0 dc 0 sin(0 {2*arf} 2.4e9)
RRF rf_open port 50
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

.save v(rf_open) v(ifp_ac) v(ifn_ac) v(xdut.xquad.ga1) v(xdut.xquad.ga2) v(xdut.xquad.gb1) v(xdut.xquad.gb2) v(xdut.xifamp.tail)
.control
set num_threads=1

* The window opens once the gate bias, the channel and the IF amplifier's input coupling have
* settled after the LO starts (design notes, Settling after the LO starts), and holds two IF periods.
tran 4p 500n 400n 4p
linearize v(rf_open) v(ifp_ac) v(ifn_ac) v(xdut.xquad.ga1) v(xdut.xquad.ga2) v(xdut.xquad.gb1) v(xdut.xquad.gb2) v(xdut.xifamp.tail)
let out = v(ifp_ac) - v(ifn_ac)
let re = 2*mean(out*cos(2*pi*20e6*time))
let im = 2*mean(out*sin(2*pi*20e6*time))
let if_amp = sqrt(re^2 + im^2)

* available RF amplitude is half the open-circuit amplitude
let rf_re = 2*mean(v(rf_open)*cos(2*pi*2.4e9*time))
let rf_im = 2*mean(v(rf_open)*sin(2*pi*2.4e9*time))
let rf_avail = sqrt(rf_re^2 + rf_im^2)/2
let cg_db = db(if_amp/rf_avail)
let gate_peak_v = vecmax(v(xdut.xquad.ga1))
let tail_v = mean(v(xdut.xifamp.tail))
print cg_db gate_peak_v tail_v

* LO AMPLITUDE AT EACH QUAD GATE
let w = 2*pi*2.42e9*time
let swing = vector(4)
let swing[0] = 2*sqrt(mean(v(xdut.xquad.ga1)*cos(w))^2 + mean(v(xdut.xquad.ga1)*sin(w))^2)
let swing[1] = 2*sqrt(mean(v(xdut.xquad.ga2)*cos(w))^2 + mean(v(xdut.xquad.ga2)*sin(w))^2)
let swing[2] = 2*sqrt(mean(v(xdut.xquad.gb1)*cos(w))^2 + mean(v(xdut.xquad.gb1)*sin(w))^2)
let swing[3] = 2*sqrt(mean(v(xdut.xquad.gb2)*cos(w))^2 + mean(v(xdut.xquad.gb2)*sin(w))^2)
let gate_swing_min_v = vecmin(swing)
let gate_swing_max_v = vecmax(swing)
let gate_imbalance_pct = 100*(gate_swing_max_v - gate_swing_min_v)/mean(swing)
print gate_swing_min_v gate_swing_max_v gate_imbalance_pct
.endc
.end

Two-tone IIP3 and conversion gain of the quad and IF amplifier, driven at DP and DN from a Thevenin stand-in for the Gm stage

.include ../cells/lt.spice
.include ../cells/gm.spice
.include ../cells/quad.spice
.include ../cells/ifamp.spice
.include ../cells/lobuf.spice
.include ../cells/bias.spice
.include ../cells/startup.spice
.include ../cells/mixer.spice
.param vdd=1.8 alo=0.447
.param atone=0.4   $ differential open-circuit amplitude of each tone

* SUPPLY AND PINS
VDD vdd 0 {vdd}
VLIN lin_drive 0 {vdd}
RLIN lin_drive lin_en 1k
VHOLD hold_drive 0 0
RHOLD hold_drive lo_hold 1k

* GM STAGE STAND-IN
* Two tones in antiphase on the two sides, each side 214 ohm from VDD - 0.15 V like the Gm
* stage's drain load, with its drain capacitance.
VCM drain_dc 0 {vdd - 0.15}
VT1P tone1p drain_dc dc 0 sin(0 {atone/2} 2.400e9)
VT2P dp_open tone1p dc 0 sin(0 {atone/2} 2.401e9)
VT1N tone1n drain_dc dc 0 sin(0 {-atone/2} 2.400e9)
VT2N dn_open tone1n dc 0 sin(0 {-atone/2} 2.401e9)
RDP dp_open dp 214
RDN dn_open dn 214
CDP dp 0 50f
CDN dn 0 50f

* LO PORTS
VLOP lop_open 0 dc 0 sin(0 {alo} 2.42e9)
VLON lon_open 0 dc 0 sin(0 {-alo} 2.42e9)
RLOP lop_open lop 50
RLON lon_open lon 50

* BLOCKS
XQUAD dp dn loa lob xp xn vgqa vgqb vqch 0 quad
XIFAMP xp xn ifp ifn ibif vdd 0 ifamp
XLOBUF lop lon loa lob lo_hold vdd 0 lobuf
XBIAS lin_en lo_hold igm1 igm2 vga vat vgqa vgqb vqch ibif pb nb vdd 0 bias
XSTARTUP pb nb vdd 0 startup

* WIRE LOADS BETWEEN BLOCKS
C3 dp 0 20f
C4 dn 0 20f
C5 loa 0 30f
C6 lob 0 30f
C7 xp 0 20f
C8 xn 0 20f
C9 igm1 0 10f
C15 igm2 0 10f
C10 vga 0 10f
C16 vat 0 10f
C11 vgqa 0 10f
C12 vgqb 0 10f
C13 vqch 0 10f
C14 ibif 0 10f

* IF LOAD
CLP ifp 0 2p
CLN ifn 0 2p
CBP ifp ifp_ac 10n
CBN ifn ifn_ac 10n
RLP ifp_ac 0 1k
RLN ifn_ac 0 1k

.save v(dp_open) v(dn_open) v(xp) v(xn) v(vgqa) v(vqch) v(xquad.sp)
.save v(xquad.ga1) v(xquad.ga2) v(xquad.gb1) v(xquad.gb2)

.control
set num_threads=1

* Tones land at IF 20 MHz (2.400 GHz) and 19 MHz (2.401 GHz), their third-order products at
* 21 and 18 MHz. The 1 us window holds whole periods of all four and opens at 800 ns, once
* the quad gate bias has settled after the LO starts.
tran 2p 1.8u 800n 2p
linearize v(dp_open) v(dn_open) v(xp) v(xn) v(vgqa) v(vqch) v(xquad.sp) v(xquad.ga1) v(xquad.ga2) v(xquad.gb1) v(xquad.gb2)
let last = length(time) - 2
let t = time[0,last]
let source = v(dp_open)[0,last] - v(dn_open)[0,last]
let hold = v(xp)[0,last] - v(xn)[0,last]

* TONE AMPLITUDES
let w = 2*pi*2.400e9*t
let source_f1 = 2*sqrt(mean(source*cos(w))^2 + mean(source*sin(w))^2)
let w = 2*pi*2.401e9*t
let source_f2 = 2*sqrt(mean(source*cos(w))^2 + mean(source*sin(w))^2)

* HOLD NODES AT IF
let w = 2*pi*20e6*t
let hold_f1 = 2*sqrt(mean(hold*cos(w))^2 + mean(hold*sin(w))^2)
let w = 2*pi*19e6*t
let hold_f2 = 2*sqrt(mean(hold*cos(w))^2 + mean(hold*sin(w))^2)
let w = 2*pi*21e6*t
let hold_low = 2*sqrt(mean(hold*cos(w))^2 + mean(hold*sin(w))^2)
let w = 2*pi*18e6*t
let hold_high = 2*sqrt(mean(hold*cos(w))^2 + mean(hold*sin(w))^2)

* IIP3 AND GAIN
* Each product is taken against its nearer tone and referred to that tone's open-circuit amplitude.
let quad_iip3_low_v = source_f1*sqrt(hold_f1/hold_low)
let quad_iip3_high_v = source_f2*sqrt(hold_f2/hold_high)
let quad_iip3_v = quad_iip3_low_v
if quad_iip3_high_v < quad_iip3_low_v
  let quad_iip3_v = quad_iip3_high_v
end
let quad_iip3_dbv = db(quad_iip3_v)
let quad_gain_db = db(hold_f1/source_f1)
let quad_im3_dbc = db(hold_low/hold_f1)

* BIAS AND GATE SWING
let gates_max = vecmax(v(xquad.ga1))
let gates_min = vecmin(v(xquad.ga1))
foreach gate v(xquad.ga2) v(xquad.gb1) v(xquad.gb2)
  if vecmax($gate) > gates_max
    let gates_max = vecmax($gate)
  end
  if vecmin($gate) < gates_min
    let gates_min = vecmin($gate)
  end
end
let quad_gate_peak_v = gates_max
let quad_gate_min_v = gates_min
let quad_vgqa_v = mean(v(vgqa))
let quad_vqch_v = mean(v(vqch))
let quad_sp_v = mean(v(xquad.sp))
print source_f1 source_f2 hold_f1 hold_low hold_high quad_im3_dbc
print quad_iip3_v quad_iip3_dbv quad_iip3_low_v quad_iip3_high_v quad_gain_db
print quad_gate_peak_v quad_gate_min_v quad_vgqa_v quad_vqch_v quad_sp_v
.endc
.end

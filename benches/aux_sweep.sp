Aux bias sweep of the whole mixer in HL, two tones at 2.400 and 2.401 GHz of -25 dBm each, LO 2.42 GHz

.include ../cells/lt.spice
.include ../cells/gm.spice
.include ../cells/quad.spice
.include ../cells/ifamp.spice
.include ../cells/lobuf.spice
.include ../cells/bias.spice
.include ../cells/startup.spice
.include ../cells/mixer.spice
.include balun.inc
.param vdd=1.8 ptone=-25 alo=0.447 raux=1e12
.param atone='sqrt(2*50*1e-3*10**(ptone/10))'

* SUPPLY AND PINS
VDD vdd 0 {vdd}
VLIN lin_drive 0 {vdd}
RLIN lin_drive lin_en 1k
VHOLD hold_drive 0 0
RHOLD hold_drive lo_hold 1k

* RF PORT, TWO TONES IN SERIES
VRF1 rf_open rf_mid dc 0 sin(0 {2*atone} 2.400e9)
VRF2 rf_mid 0 dc 0 sin(0 {2*atone} 2.401e9)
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

* AUX BIAS FORCING
* RAUX is open for the first operating point, which reads the bias that the circuit sets, and
* 1 ohm for the forced points. A design sweep only; no row reads this bench.
VAUX vga_drive 0 0
RAUX vga_drive xdut.vga {raux}

XDUT rfp rfn lop lon ifp ifn lin_en lo_hold vdd 0 mixer

.save v(rf_open) v(rf_mid) v(xdut.dp) v(xdut.dn) v(ifp_ac) v(ifn_ac) v(xdut.vga)

.control
set num_threads=1

* BIAS SET BY THE CIRCUIT
op
let vga_bias_v = v(xdut.vga)
print vga_bias_v
set vga_bias = "$&vga_bias_v"
destroy all

* FORCED POINTS, 30 MV APART, THE MIDDLE ONE AT THE BIAS
alterparam raux=1
foreach point 0 1 2 3 4
  reset
  let vforce = $vga_bias + ($point - 2)*0.03
  alter vaux dc = $&vforce
  tran 2p 1.8u 800n 2p
  linearize v(rf_open) v(rf_mid) v(xdut.dp) v(xdut.dn) v(ifp_ac) v(ifn_ac)
  let last = length(time) - 2
  let t = time[0,last]
  let tone1 = v(rf_open)[0,last] - v(rf_mid)[0,last]
  let tone2 = v(rf_mid)[0,last]
  let drain = v(xdut.dp)[0,last] - v(xdut.dn)[0,last]
  let out = v(ifp_ac)[0,last] - v(ifn_ac)[0,last]

  * available power of each tone
  let w = 2*pi*2.400e9*t
  let pin1 = 10*log10((mean(tone1*cos(w))^2 + mean(tone1*sin(w))^2)/100/1e-3)
  let drain_f1 = 2*sqrt(mean(drain*cos(w))^2 + mean(drain*sin(w))^2)
  let w = 2*pi*2.401e9*t
  let pin2 = 10*log10((mean(tone2*cos(w))^2 + mean(tone2*sin(w))^2)/100/1e-3)
  let drain_f2 = 2*sqrt(mean(drain*cos(w))^2 + mean(drain*sin(w))^2)
  let w = 2*pi*2.399e9*t
  let drain_low = 2*sqrt(mean(drain*cos(w))^2 + mean(drain*sin(w))^2)
  let w = 2*pi*2.402e9*t
  let drain_high = 2*sqrt(mean(drain*cos(w))^2 + mean(drain*sin(w))^2)

  * output at IF, products at 21 and 18 MHz
  let w = 2*pi*20e6*t
  let out_f1 = 2*sqrt(mean(out*cos(w))^2 + mean(out*sin(w))^2)
  let w = 2*pi*19e6*t
  let out_f2 = 2*sqrt(mean(out*cos(w))^2 + mean(out*sin(w))^2)
  let w = 2*pi*21e6*t
  let out_low = 2*sqrt(mean(out*cos(w))^2 + mean(out*sin(w))^2)
  let w = 2*pi*18e6*t
  let out_high = 2*sqrt(mean(out*cos(w))^2 + mean(out*sin(w))^2)

  * worse product of each
  let iip3 = pin1 + (db(out_f1) - db(out_low))/2
  let other = pin2 + (db(out_f2) - db(out_high))/2
  if other < iip3
    let iip3 = other
  end
  let drain_iip3 = pin1 + (db(drain_f1) - db(drain_low))/2
  let other = pin2 + (db(drain_f2) - db(drain_high))/2
  if other < drain_iip3
    let drain_iip3 = other
  end
  let vga_v = vforce
  set vga_v_$point = "$&vga_v"
  set iip3_$point = "$&iip3"
  set drain_iip3_$point = "$&drain_iip3"
  echo "point $point: vga $&vga_v V, output IIP3 $&iip3 dBm, drains $&drain_iip3 dBm"
end

* SUMMARY
let vga_0 = $vga_v_0
let vga_1 = $vga_v_1
let vga_2 = $vga_v_2
let vga_3 = $vga_v_3
let vga_4 = $vga_v_4
let iip3_0 = $iip3_0
let iip3_1 = $iip3_1
let iip3_2 = $iip3_2
let iip3_3 = $iip3_3
let iip3_4 = $iip3_4
let drain_iip3_0 = $drain_iip3_0
let drain_iip3_1 = $drain_iip3_1
let drain_iip3_2 = $drain_iip3_2
let drain_iip3_3 = $drain_iip3_3
let drain_iip3_4 = $drain_iip3_4
print vga_0 vga_1 vga_2 vga_3 vga_4
print iip3_0 iip3_1 iip3_2 iip3_3 iip3_4
print drain_iip3_0 drain_iip3_1 drain_iip3_2 drain_iip3_3 drain_iip3_4
.endc
.end

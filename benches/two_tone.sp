Two-tone IIP3 of the whole mixer in one mode, tones 2.400 and 2.401 GHz, LO 2.42 GHz

.include ../cells/lt.spice
.include ../cells/gm.spice
.include ../cells/quad.spice
.include ../cells/ifamp.spice
.include ../cells/lobuf.spice
.include ../cells/bias.spice
.include ../cells/startup.spice
.include ../cells/mixer.spice
.include balun.inc
.param vdd=1.8 lin=1 ptone=-20 alo=0.447 frf=2.400e9
.param atone='sqrt(2*50*1e-3*10**(ptone/10))'
* a .param is no vector inside .control, so frf is copied there
.csparam frf={frf}

* SUPPLY AND PINS
VDD vdd 0 {vdd}
VLIN lin_drive 0 {lin*vdd}
RLIN lin_drive lin_en 1k
VHOLD hold_drive 0 0
RHOLD hold_drive lo_hold 1k

* RF PORT, TWO TONES IN SERIES
VRF1 rf_open rf_mid dc 0 sin(0 {2*atone} {frf})
VRF2 rf_mid 0 dc 0 sin(0 {2*atone} {frf+1e6})
RRF rf_open port 50
XBAL port rfp rfn balun

* LO PORTS, 20 MHz ABOVE THE FIRST TONE
VLOP lop_open 0 dc 0 sin(0 {alo} {frf+20e6})
VLON lon_open 0 dc 0 sin(0 {-alo} {frf+20e6})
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

.save v(rf_open) v(rf_mid) v(rfp) v(rfn) v(xdut.dp) v(xdut.dn) v(xdut.xp) v(xdut.xn) v(ifp_ac) v(ifn_ac)

.control
set num_threads=1

* Tones land at IF 20 MHz (frf) and 19 MHz (frf + 1 MHz), the products at 21 MHz
* (2f1 - f2 = frf - 1 MHz) and 18 MHz (2f2 - f1 = frf + 2 MHz). The window is 1 us, whole
* periods of every one of them while frf stays on the 1 MHz grid.
* The window opens at 400 ns. The slowest node after the LO starts is the IF amplifier's input
* coupling, which takes the common-mode step that the LO leaves on XP and XN (design notes,
* Settling after the LO starts). The default level of -20 dBm a tone is the lowest at which the
* products grow 3:1 over 10 dB at every corner.
tran 4p 1.4u 400n 4p
linearize v(rf_open) v(rf_mid) v(rfp) v(rfn) v(xdut.dp) v(xdut.dn) v(xdut.xp) v(xdut.xn) v(ifp_ac) v(ifn_ac)
let last = length(time) - 2
let t = time[0,last]
let tone1 = v(rf_open)[0,last] - v(rf_mid)[0,last]
let tone2 = v(rf_mid)[0,last]
let source = v(rfp)[0,last] - v(rfn)[0,last]
let drain = v(xdut.dp)[0,last] - v(xdut.dn)[0,last]
let hold = v(xdut.xp)[0,last] - v(xdut.xn)[0,last]
let out = v(ifp_ac)[0,last] - v(ifn_ac)[0,last]

* available power of each tone, half its open-circuit amplitude into 50 ohm
let w = 2*pi*frf*t
let avail1 = sqrt(mean(tone1*cos(w))^2 + mean(tone1*sin(w))^2)
let w = 2*pi*(frf + 1e6)*t
let avail2 = sqrt(mean(tone2*cos(w))^2 + mean(tone2*sin(w))^2)
let pin1_dbm = 10*log10(avail1^2/100/1e-3)
let pin2_dbm = 10*log10(avail2^2/100/1e-3)

* output at IF
let w = 2*pi*20e6*t
let out_f1 = 2*sqrt(mean(out*cos(w))^2 + mean(out*sin(w))^2)
let w = 2*pi*19e6*t
let out_f2 = 2*sqrt(mean(out*cos(w))^2 + mean(out*sin(w))^2)
let w = 2*pi*21e6*t
let out_low = 2*sqrt(mean(out*cos(w))^2 + mean(out*sin(w))^2)
let w = 2*pi*18e6*t
let out_high = 2*sqrt(mean(out*cos(w))^2 + mean(out*sin(w))^2)

* hold nodes at IF
let w = 2*pi*20e6*t
let hold_f1 = 2*sqrt(mean(hold*cos(w))^2 + mean(hold*sin(w))^2)
let w = 2*pi*19e6*t
let hold_f2 = 2*sqrt(mean(hold*cos(w))^2 + mean(hold*sin(w))^2)
let w = 2*pi*21e6*t
let hold_low = 2*sqrt(mean(hold*cos(w))^2 + mean(hold*sin(w))^2)
let w = 2*pi*18e6*t
let hold_high = 2*sqrt(mean(hold*cos(w))^2 + mean(hold*sin(w))^2)

* drains at RF, with the source phasor for c1
let w = 2*pi*frf*t
let drain_f1 = 2*(mean(drain*cos(w)) - j(mean(drain*sin(w))))
let source_f1 = 2*(mean(source*cos(w)) - j(mean(source*sin(w))))
let w = 2*pi*(frf + 1e6)*t
let drain_f2 = 2*sqrt(mean(drain*cos(w))^2 + mean(drain*sin(w))^2)
let w = 2*pi*(frf - 1e6)*t
let drain_low = 2*sqrt(mean(drain*cos(w))^2 + mean(drain*sin(w))^2)
let w = 2*pi*(frf + 2e6)*t
let drain_high = 2*sqrt(mean(drain*cos(w))^2 + mean(drain*sin(w))^2)

* IIP3 of each product against its nearer tone, referred to the port
let iip3_low_dbm = pin1_dbm + (db(out_f1) - db(out_low))/2
let iip3_high_dbm = pin2_dbm + (db(out_f2) - db(out_high))/2
let iip3_dbm = iip3_low_dbm
let im3 = out_low
if iip3_high_dbm < iip3_low_dbm
  let iip3_dbm = iip3_high_dbm
  let im3 = out_high
end
let hold_iip3_low = pin1_dbm + (db(hold_f1) - db(hold_low))/2
let hold_iip3_high = pin2_dbm + (db(hold_f2) - db(hold_high))/2
let iip3_hold_dbm = hold_iip3_low
if hold_iip3_high < hold_iip3_low
  let iip3_hold_dbm = hold_iip3_high
end
let drain_iip3_low = pin1_dbm + (db(mag(drain_f1)) - db(drain_low))/2
let drain_iip3_high = pin2_dbm + (db(drain_f2) - db(drain_high))/2
let iip3_drain_dbm = drain_iip3_low
if drain_iip3_high < drain_iip3_low
  let iip3_drain_dbm = drain_iip3_high
end
let c1 = drain_f1/source_f1
let c1_mag = mag(c1)
let c1_phase_deg = ph(c1)*180/pi
let hold_over_drain_db = db(hold_f1/mag(drain_f1))
let tone_gain_db = db(out_f1/avail1)

* first tone and worse product at IF as dBm in 50 ohm, so that output minus input is tone_gain_db
let out_dbm = 10*log10(out_f1^2/100/1e-3)
let im3_dbm = 10*log10(im3^2/100/1e-3)

print pin1_dbm pin2_dbm iip3_dbm iip3_low_dbm iip3_high_dbm iip3_hold_dbm iip3_drain_dbm
print c1_mag c1_phase_deg hold_over_drain_db tone_gain_db out_dbm im3_dbm

* IM3 PHASORS
* Each product over its nearer tone, turned by that tone's phase step and divided by the available
* amplitude squared, so its magnitude is one over the IIP3 amplitude squared (1/V^2) and its angle
* is that of the Gm stage's c3 over c1 (180 degrees is compressive). The output lies at IF, below
* the LO, where every phase is mirrored, so it is conjugated back to the RF sense.
let w = 2*pi*20e6*t
let out_c1 = 2*(mean(out*cos(w)) - j(mean(out*sin(w))))
let w = 2*pi*19e6*t
let out_c2 = 2*(mean(out*cos(w)) - j(mean(out*sin(w))))
let w = 2*pi*21e6*t
let out_cl = 2*(mean(out*cos(w)) - j(mean(out*sin(w))))
let w = 2*pi*18e6*t
let out_ch = 2*(mean(out*cos(w)) - j(mean(out*sin(w))))
let w = 2*pi*(frf + 1e6)*t
let drain_c2 = 2*(mean(drain*cos(w)) - j(mean(drain*sin(w))))
let w = 2*pi*(frf - 1e6)*t
let drain_cl = 2*(mean(drain*cos(w)) - j(mean(drain*sin(w))))
let w = 2*pi*(frf + 2e6)*t
let drain_ch = 2*(mean(drain*cos(w)) - j(mean(drain*sin(w))))
let step1 = (out_c1/mag(out_c1))/(out_c2/mag(out_c2))
let rho = out_cl/out_c1/step1
let rho = (real(rho) - j(imag(rho)))/avail1^2
let out_low_re = real(rho)
let out_low_im = imag(rho)
let rho = out_ch/out_c2*step1
let rho = (real(rho) - j(imag(rho)))/avail2^2
let out_high_re = real(rho)
let out_high_im = imag(rho)
let step1 = (drain_f1/mag(drain_f1))/(drain_c2/mag(drain_c2))
let rho = drain_cl/drain_f1/step1/avail1^2
let drain_low_re = real(rho)
let drain_low_im = imag(rho)
let rho = drain_ch/drain_c2*step1/avail2^2
let drain_high_re = real(rho)
let drain_high_im = imag(rho)
print out_low_re out_low_im out_high_re out_high_im drain_low_re drain_low_im drain_high_re drain_high_im
.endc
.end

IF amplifier on the bias cell's current: operating point, gain and distortion into the IF load

.include ../cells/lt.spice
.include ../cells/gm.spice
.include ../cells/quad.spice
.include ../cells/ifamp.spice
.include ../cells/lobuf.spice
.include ../cells/bias.spice
.include ../cells/startup.spice
.include ../cells/mixer.spice
.param vdd=1.8
.param amp=0.05 amp2=0 f2=19meg

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
VIF vdd vdd_if 0 $ IF amplifier supply alone
VLIN lin_drive 0 {vdd}
RLIN lin_drive lin_en 1k
RHOLD 0 lo_hold 1k
XBIAS lin_en lo_hold igm1 igm2 vga vat vgqa vgqb vqch ibif pb nb vdd 0 bias
XSTARTUP pb nb vdd 0 startup
CWIBIF ibif 0 10f

* QUAD SOURCE
* The second tone sits in series with the first and is off until the two-tone runs.
VSP sp sp2 dc 0.3 ac 0.5 sin(0.3 {amp} 20meg)
VSN sn sn2 dc 0.3 ac 0.5 180 sin(0.3 {-amp} 20meg)
VSP2 sp2 0 dc 0 sin(0 {amp2} {f2})
VSN2 sn2 0 dc 0 sin(0 {-amp2} {f2})
RSP sp xp 125
RSN sn xn 125

XDUT xp xn ifp ifn ibif vdd_if 0 ifamp

* IF LOAD
CLP ifp 0 2p
CLN ifn 0 2p
CCP ifp loadp 10n
CCN ifn loadn 10n
RLP loadp 0 1k
RLN loadn 0 1k

.save xp xn ifp ifn ibif xdut.tail xdut.vcm i(vif) i(vdd)

.control
* OPERATING POINT
op
let ifamp_ma = i(vif)*1e3
let ifamp_ibif_ua = @m.xbias.xmpif.msky130_fd_pr__pfet_01v8[id]*1e6
let ifamp_pair_ma = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id])*1e3
let ifamp_cm_v = (v(ifp) + v(ifn))/2
let margin = vector(11)
let margin[0] = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margin[1] = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margin[2] = @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let margin[3] = @m.xdut.xmref.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmref.msky130_fd_pr__nfet_01v8[vdsat]
let margin[4] = @m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vdsat]
let margin[5] = @m.xdut.xmrep.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmrep.msky130_fd_pr__nfet_01v8[vdsat]
* ngspice reports pfet vds and vdsat as magnitudes, so the same difference applies
let margin[6] = @m.xdut.xmpref.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmpref.msky130_fd_pr__pfet_01v8[vdsat]
let margin[7] = @m.xdut.xmprep.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmprep.msky130_fd_pr__pfet_01v8[vdsat]
let margin[8] = @m.xdut.xmb1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmb1.msky130_fd_pr__pfet_01v8[vdsat]
let margin[9] = @m.xdut.xmb2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmb2.msky130_fd_pr__pfet_01v8[vdsat]
let margin[10] = @m.xdut.xmtail2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmtail2.msky130_fd_pr__nfet_01v8[vdsat]
let ifamp_headroom_mv = vecmin(margin)*1e3
let ifamp_tail_v = v(xdut.tail)
let ifamp_vcm_v = v(xdut.vcm)
print ifamp_ma ifamp_ibif_ua ifamp_pair_ma ifamp_cm_v ifamp_headroom_mv ifamp_tail_v ifamp_vcm_v

* GAIN AND LOW CORNER
ac dec 40 1k 1g
let gain_db = db((v(ifp) - v(ifn))/(v(xp) - v(xn)))
meas ac ifamp_gain_db find gain_db at=20meg
meas ac ifamp_gain_1m_db find gain_db at=1meg
meas ac gain_max max gain_db from=100k to=100meg
let gain_corner = gain_max - 3
meas ac ifamp_hp_hz when gain_db=gain_corner rise=1

* HD3
* Four whole IF periods after the coupling has settled, last sample dropped.
foreach peak 0.05 0.25
  alterparam amp=$peak
  reset
  tran 0.05n 700n 500n
  linearize v(xp) v(xn) v(ifp) v(ifn)
  let last = length(time) - 2
  let t = time[0,last]
  let vin = v(xp)[0,last] - v(xn)[0,last]
  let vout = v(ifp)[0,last] - v(ifn)[0,last]
  let w = 2*pi*20e6*t
  let in1 = 2*sqrt(mean(vin*sin(w))^2 + mean(vin*cos(w))^2)
  let out1 = 2*sqrt(mean(vout*sin(w))^2 + mean(vout*cos(w))^2)
  let out3 = 2*sqrt(mean(vout*sin(3*w))^2 + mean(vout*cos(3*w))^2)
  if $peak < 0.1
    let ifamp_hd3_small_dbc = db(out3/out1)
    let ifamp_iip3_v = in1/sqrt(3*out3/out1)
    print ifamp_hd3_small_dbc ifamp_iip3_v
  else
    let ifamp_hd3_dbc = db(out3/out1)
    print ifamp_hd3_dbc
  end
end

* TWO-TONE
* Tones of 0.1 V each at XP-XN, 20 MHz with 19 or 15 MHz. Both pairs repeat every 1 us,
* so one microsecond after the coupling has settled holds whole periods of every product.
* Each IM3 product is referred to the input through the mean tone gain.
alterparam amp=0.05
alterparam amp2=0.05
foreach second 19e6 15e6
  alterparam f2=$second
  reset
  tran 0.05n 1400n 400n
  linearize v(xp) v(xn) v(ifp) v(ifn)
  let last = length(time) - 2
  let t = time[0,last]
  let vin = v(xp)[0,last] - v(xn)[0,last]
  let vout = v(ifp)[0,last] - v(ifn)[0,last]
  let wa = 2*pi*20e6*t
  let wb = 2*pi*$second*t
  let ina = 2*sqrt(mean(vin*sin(wa))^2 + mean(vin*cos(wa))^2)
  let inb = 2*sqrt(mean(vin*sin(wb))^2 + mean(vin*cos(wb))^2)
  let outa = 2*sqrt(mean(vout*sin(wa))^2 + mean(vout*cos(wa))^2)
  let outb = 2*sqrt(mean(vout*sin(wb))^2 + mean(vout*cos(wb))^2)
  let outlow = 2*sqrt(mean(vout*sin(2*wb-wa))^2 + mean(vout*cos(2*wb-wa))^2)
  let outhigh = 2*sqrt(mean(vout*sin(2*wa-wb))^2 + mean(vout*cos(2*wa-wb))^2)
  let tone_gain = (outa/ina + outb/inb)/2
  let iip3_low = sqrt(inb*inb*ina*tone_gain/outlow)
  let iip3_high = sqrt(ina*ina*inb*tone_gain/outhigh)
  let worse = iip3_low
  if iip3_high < iip3_low
    let worse = iip3_high
  end
  if $second > 17e6
    let ifamp_iip3_2t_v = worse
    print ifamp_iip3_2t_v
  else
    let ifamp_iip3_2t_wide_v = worse
    print ifamp_iip3_2t_wide_v
  end
end
.endc
.end

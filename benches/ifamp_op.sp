IF amplifier operating point, gain and distortion into the IF load

.include ../cells/ifamp.spice
.param vdd=1.8
.param amp=0.05

* SUPPLY AND BIAS
* The bias current is held at 20 uA at every corner.
VDD vdd 0 {vdd}
IBIAS vdd ibif 20u

* QUAD SOURCE
VSP sp 0 dc 0.3 ac 0.5 sin(0.3 {amp} 20meg)
VSN sn 0 dc 0.3 ac 0.5 180 sin(0.3 {-amp} 20meg)
RSP sp xp 125
RSN sn xn 125

XDUT xp xn ifp ifn ibif vdd 0 ifamp

* IF LOAD
CLP ifp 0 2p
CLN ifn 0 2p
CCP ifp loadp 10n
CCN ifn loadn 10n
RLP loadp 0 1k
RLN loadn 0 1k

.save xp xn ifp ifn xdut.tail xdut.vcm i(vdd)

.control
* OPERATING POINT
op
let ifamp_ma = -i(vdd)*1e3
let ifamp_cm_v = (v(ifp) + v(ifn))/2
let margin = vector(10)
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
let ifamp_headroom_mv = vecmin(margin)*1e3
let ifamp_tail_v = v(xdut.tail)
let ifamp_vcm_v = v(xdut.vcm)
print ifamp_ma ifamp_cm_v ifamp_headroom_mv ifamp_tail_v ifamp_vcm_v

* GAIN AND LOW CORNER
ac dec 40 1k 1g
let gain_db = db((v(ifp) - v(ifn))/(v(xp) - v(xn)))
meas ac ifamp_gain_db find gain_db at=20meg
meas ac ifamp_gain_1m_db find gain_db at=1meg
meas ac gain_max max gain_db from=100k to=100meg
let gain_corner = gain_max - 3
meas ac ifamp_hp_hz when gain_db=gain_corner rise=1

* DISTORTION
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
.endc
.end

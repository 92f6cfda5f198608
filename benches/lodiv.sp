LO divider from a supply ramp at 1.64 and 5.04 GHz in, each copy loaded by an I and a Q quad

.include ../cells/quad.spice
.include ../cells/lodiv.spice
.param vdd=1.8
.param alo=0.447
.param f_low=1.64e9 f_high=5.04e9

* SUPPLIES AND BIAS
VDD_LOW vdd_low 0 pwl(0 0 3n {vdd})
VDD_HIGH vdd_high 0 pwl(0 0 3n {vdd})
VHOLD lo_hold 0 0
VGQA vgqa 0 0.35
VGQB vgqb 0 0.35
VQCH vqch 0 0.15
VDRAIN drain 0 1.5

* LOW COPY
VLP_LOW low_lop 0 dc 0 sin(0 {alo} {f_low})
VLN_LOW low_lon 0 dc 0 sin(0 {-alo} {f_low})
RLP_LOW low_lop low_lo2p 50
RLN_LOW low_lon low_lo2n 50
XDIV_LOW low_lo2p low_lo2n low_ph0 low_ph90 low_ph180 low_ph270 lo_hold vdd_low 0 lodiv
XQI_LOW low_dp low_dn low_ph0 low_ph180 low_xip low_xin vgqa vgqb vqch 0 quad
XQQ_LOW low_dp low_dn low_ph90 low_ph270 low_xqp low_xqn vgqa vgqb vqch 0 quad
RDP_LOW drain low_dp 500
RDN_LOW drain low_dn 500
CXIP_LOW low_xip 0 4p
CXIN_LOW low_xin 0 4p
CXQP_LOW low_xqp 0 4p
CXQN_LOW low_xqn 0 4p
RXIP_LOW low_xip vqch 10k
RXIN_LOW low_xin vqch 10k
RXQP_LOW low_xqp vqch 10k
RXQN_LOW low_xqn vqch 10k

* HIGH COPY
VLP_HIGH high_lop 0 dc 0 sin(0 {alo} {f_high})
VLN_HIGH high_lon 0 dc 0 sin(0 {-alo} {f_high})
RLP_HIGH high_lop high_lo2p 50
RLN_HIGH high_lon high_lo2n 50
XDIV_HIGH high_lo2p high_lo2n high_ph0 high_ph90 high_ph180 high_ph270 lo_hold vdd_high 0 lodiv
XQI_HIGH high_dp high_dn high_ph0 high_ph180 high_xip high_xin vgqa vgqb vqch 0 quad
XQQ_HIGH high_dp high_dn high_ph90 high_ph270 high_xqp high_xqn vgqa vgqb vqch 0 quad
RDP_HIGH drain high_dp 500
RDN_HIGH drain high_dn 500
CXIP_HIGH high_xip 0 4p
CXIN_HIGH high_xin 0 4p
CXQP_HIGH high_xqp 0 4p
CXQN_HIGH high_xqn 0 4p
RXIP_HIGH high_xip vqch 10k
RXIN_HIGH high_xin vqch 10k
RXQP_HIGH high_xqp vqch 10k
RXQN_HIGH high_xqn vqch 10k

.save v(vdd_low) v(low_lop) v(low_ph0) v(low_ph90) v(low_ph180) v(low_ph270) v(xqi_low.ga1) i(vdd_low)
.save v(vdd_high) v(high_lop) v(high_ph0) v(high_ph90) v(high_ph180) v(high_ph270) v(xqi_high.ga1) i(vdd_high)
.control
set num_threads=1

* The window opens at 21 ns, when the lines have settled but the quad gate bias (42 kohm and
* about 285 fF) has not. The gate peak then reads about 0.03 V above its settled value, which
* errs on the safe side. The window holds 5 LO periods of the low copy and 15 of the high copy.
let t_open = 21n
tran 1p 27.2n 21n 2p
linearize v(vdd_low) v(low_lop) v(low_ph0) v(low_ph90) v(low_ph180) v(low_ph270) v(xqi_low.ga1) i(vdd_low) v(vdd_high) v(high_lop) v(high_ph0) v(high_ph90) v(high_ph180) v(high_ph270) v(xqi_high.ga1) i(vdd_high)

* ph() may return degrees or radians, depending on the start-up file
let degree = 90/ph(j(1))
let n = length(time)
let supply_ma = vector(2)
let index = 0

foreach side low high
  if index = 0
    let f_lo = 1.64e9/2
    let periods = 5
  else
    let f_lo = 5.04e9/2
    let periods = 15
  end
  let window = (time ge t_open) and (time lt t_open + periods/f_lo)
  let share = mean(window)
  let rail = mean(v(vdd_{$side})*window)/share

  * input cycles from the source's zero crossings
  let above = v({$side}_lop) gt 0
  let flips = abs(above[1,n-1] - above[0,n-2]) * window[1,n-1]
  let input_cycles = mean(flips)*(n-1)/2

  * each line's cycles from its crossings of its own mean; a line with less than half the
  * supply of swing counts as dead
  let ratio = vector(4)
  let duty = vector(4)
  let gap = 0
  let dead = 0
  let k = 0
  foreach line ph0 ph90 ph180 ph270
    let wave = v({$side}_{$line})
    let level = mean(wave*window)/share
    let top = vecmax(wave*window)
    let bottom = -vecmax(-wave*window - (1 - window)*10)
    let above = wave gt level
    let flips = abs(above[1,n-1] - above[0,n-2]) * window[1,n-1]
    let cycles = mean(flips)*(n-1)/2
    if cycles < 1
      let dead = 1
      let cycles = 1
    end
    if top - bottom < rail/2
      let dead = 1
    end
    if rail - top > gap
      let gap = rail - top
    end
    if bottom > gap
      let gap = bottom
    end
    let ratio[k] = input_cycles/cycles
    let duty[k] = 100*mean((wave gt rail/2)*window)/share
    let k = k + 1
  end

  * division, the line farthest from 2, or 0 when a line is dead
  let div = ratio[0]
  let k = 1
  while k < 4
    if abs(ratio[k] - 2) > abs(div - 2)
      let div = ratio[k]
    end
    let k = k + 1
  end
  if dead = 1
    let div = 0
  end

  * duty, the line farthest from 25 %
  let duty_worst = duty[0]
  let k = 1
  while k < 4
    if abs(duty[k] - 25) > abs(duty_worst - 25)
      let duty_worst = duty[k]
    end
    let k = k + 1
  end

  * overlap of adjacent lines above VDD/2, per LO period
  let h0 = v({$side}_ph0) gt rail/2
  let h90 = v({$side}_ph90) gt rail/2
  let h180 = v({$side}_ph180) gt rail/2
  let h270 = v({$side}_ph270) gt rail/2
  let pairs = vector(4)
  let pairs[0] = mean(h0*h90*window)/share
  let pairs[1] = mean(h90*h180*window)/share
  let pairs[2] = mean(h180*h270*window)/share
  let pairs[3] = mean(h270*h0*window)/share
  let overlap = 100*vecmax(pairs)

  * I/Q phase from the first LO harmonic; positive when Q lags I by more than 90 degrees
  let rotor = window*(cos(2*pi*f_lo*time) - j(sin(2*pi*f_lo*time)))
  let line_i = mean(v({$side}_ph0)*rotor)
  let line_q = mean(v({$side}_ph90)*rotor)
  let turned = j(line_q)/line_i
  let phase_err = -ph(turned)*degree
  if dead = 1
    let phase_err = 180
  end

  let gate_peak = vecmax(v(xqi_{$side}.ga1)*window)
  let supply_ma[index] = -1e3*mean(i(vdd_{$side})*window)/share

  let div_{$side} = div
  let phase_err_{$side}_deg = phase_err
  let duty_{$side}_pct = duty_worst
  let overlap_{$side}_pct = overlap
  let gate_peak_{$side}_v = gate_peak
  let line_gap_{$side}_v = gap
  let lodiv_{$side}_ma = supply_ma[index]
  print div_{$side} phase_err_{$side}_deg duty_{$side}_pct overlap_{$side}_pct gate_peak_{$side}_v line_gap_{$side}_v lodiv_{$side}_ma
  let index = index + 1
end

* Current at 4.84 GHz in, interpolated between the two copies: the static part is common and
* the switching part grows in proportion to the frequency.
let lodiv_ma = supply_ma[0] + (supply_ma[1] - supply_ma[0])*(4.84 - 1.64)/(5.04 - 1.64)
print lodiv_ma
.endc
.end

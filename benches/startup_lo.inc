.include ../cells/lobuf.spice
.param lo_freq=2.42G
.param lo_start=100u
.param lo_window=100.15u

* SUPPLY, BIAS AND LO
* The LO is delayed to the supply ramp, so nothing switches during the first 100 us.
vlo_dd lo_vdd 0 pwl(0 0 {lo_start} 0 {lo_start + 2n} {vdd})
vlo_gq lo_gq 0 0.85
vlo_p lo_p_source 0 sin(0 0.447 {lo_freq} {lo_start})
vlo_n lo_n_source 0 sin(0 -0.447 {lo_freq} {lo_start})
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50

xlo_buf lo_p lo_n lo_a lo_b lo_vdd 0 lobuf

* QUAD GATE LOADS
clo_ca1 lo_a lo_ga1 250f
clo_ga1 lo_ga1 0 35f
rlo_ga1 lo_ga1 lo_gq 40k
clo_ca2 lo_a lo_ga2 250f
clo_ga2 lo_ga2 0 35f
rlo_ga2 lo_ga2 lo_gq 40k
clo_wa lo_a 0 20f
clo_cb1 lo_b lo_gb1 250f
clo_gb1 lo_gb1 0 35f
rlo_gb1 lo_gb1 lo_gq 40k
clo_cb2 lo_b lo_gb2 250f
clo_gb2 lo_gb2 0 35f
rlo_gb2 lo_gb2 lo_gq 40k
clo_wb lo_b 0 20f

* DUTY PROBES
* Each is a clipped ramp, 0 below its level and 1 above, so its average is the duty.
* The gate is sliced at its bias, which is its mean once the coupling has settled.
blo_gate_high lo_gate_high 0 v = min(max((v(lo_ga1) - v(lo_gq))/0.4 + 0.5, 0), 1)
blo_out_high lo_out_high 0 v = min(max((v(lo_a) - vdd/2)/0.4 + 0.5, 0), 1)

.save v(lo_a) v(lo_b) v(lo_ga1) v(lo_gate_high) v(lo_out_high)

* MEASURES
.meas tran lo_gate_avg avg v(lo_gate_high) from={lo_window} to={lo_window + 20/lo_freq}
.meas tran lo_duty_pct param='lo_gate_avg*100'
.meas tran lo_out_avg avg v(lo_out_high) from={lo_window} to={lo_window + 20/lo_freq}
.meas tran lo_duty_out_pct param='lo_out_avg*100'
.meas tran lo_gate_max max v(lo_ga1) from={lo_window} to={lo_window + 20/lo_freq}
.meas tran lo_gate_min min v(lo_ga1) from={lo_window} to={lo_window + 20/lo_freq}

.include ../cells/lobuf.spice
.param lo_freq=2.42G
.param lo_start=100u

* SUPPLY, BIAS AND LO
* The LO is delayed to the supply ramp, so nothing switches during the first 100 us.
vlo_dd lo_vdd 0 pwl(0 0 {lo_start} 0 {lo_start + 2n} {vdd})
vlo_gq lo_gq 0 0.85
vlo_p lo_p_source 0 sin(0 0.447 {lo_freq} {lo_start})
vlo_n lo_n_source 0 sin(0 -0.447 {lo_freq} {lo_start})
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50

xlo_buf lo_p lo_n lo_a lo_b 0 lo_vdd 0 lobuf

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

.save v(lo_a) v(lo_b) v(lo_ga1)

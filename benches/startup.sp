Start-up of the beta multiplier and the self-biased LO input stage

.param vdd=1.8

* BETA MULTIPLIER COPIES
.include startup_bias.inc

* LO BUFFER WITH FAST SUPPLY RAMP
.include startup_lo.inc

.control
set num_threads=1
tran 10n 100.3u

* BETA MULTIPLIER
* Averages start 0.1 us after the ramp ends, so copy A is read at the full supply. The IBIF
* mirror and the master branch are PMOS units of one size, so their widths give the ratio.
meas tran b_ibif_a avg i(Vb_if_a) from=100.1u to=100.3u
meas tran b_ibif_b avg i(Vb_if_b) from=100.1u to=100.3u
meas tran b_ibif_c avg i(Vb_if_c) from=100.1u to=100.3u
meas tran b_su_in avg i(Vb_su_vdd) from=100.1u to=100.3u
meas tran b_su_out avg i(Vb_su_vss) from=100.1u to=100.3u
let master_per_ibif = @m.xb_bias_a.xmp1.msky130_fd_pr__pfet_01v8[w]/@m.xb_bias_a.xmpif.msky130_fd_pr__pfet_01v8[w]
let iref_ratio = b_ibif_a/b_ibif_b
let iref_ua = b_ibif_a*master_per_ibif*1e6
let iref_kicked_ua = b_ibif_b*master_per_ibif*1e6
let iref_zero_ua = b_ibif_c*master_per_ibif*1e6
let startup_leak_pct = 100*(b_su_in - b_su_out)/(b_ibif_a*master_per_ibif)
print master_per_ibif iref_ratio iref_ua iref_kicked_ua iref_zero_ua startup_leak_pct

* LO AT A QUAD GATE
* 20 LO periods from 150 ns after the LO starts. The gate and the buffer output are each
* sliced at their own mean, and the gate's swing is held too, because a gate that sits still
* at its bias reads any duty.
let lo_from = 100.15u
let lo_to = 100.15u + 20/2.42e9
meas tran lo_gate_mean avg v(lo_ga1) from=$&lo_from to=$&lo_to
meas tran lo_gate_max max v(lo_ga1) from=$&lo_from to=$&lo_to
meas tran lo_gate_min min v(lo_ga1) from=$&lo_from to=$&lo_to
meas tran lo_out_mean avg v(lo_a) from=$&lo_from to=$&lo_to
let gate_high = v(lo_ga1) gt lo_gate_mean
let out_high = v(lo_a) gt lo_out_mean
meas tran lo_gate_avg avg gate_high from=$&lo_from to=$&lo_to
meas tran lo_out_avg avg out_high from=$&lo_from to=$&lo_to
let lo_duty_pct = 100*lo_gate_avg
let lo_duty_out_pct = 100*lo_out_avg
let lo_gate_swing_v = lo_gate_max - lo_gate_min
print lo_duty_pct lo_duty_out_pct lo_gate_swing_v
.endc
.end

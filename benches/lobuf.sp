LO buffer with the quad gate load, 0 dBm LO at 2.42 GHz

.include ../cells/lobuf.spice
.param vdd=1.8
.param flo=2.42G

* SUPPLIES
vdd vdd 0 {vdd}
vgq gq 0 1

* LO SOURCES
vlop lop_src 0 sin(0 0.447 {flo})
vlon lon_src 0 sin(0 -0.447 {flo})
rlop lop_src lop 50
rlon lon_src lon 50

xdut lop lon loa lob 0 vdd 0 lobuf

* QUAD GATE LOADS
cca1 loa ga1 250f
cga1 ga1 0 35f
rga1 ga1 gq 40k
cca2 loa ga2 250f
cga2 ga2 0 35f
rga2 ga2 gq 40k
cwa loa 0 20f
ccb1 lob gb1 250f
cgb1 gb1 0 35f
rgb1 gb1 gq 40k
ccb2 lob gb2 250f
cgb2 gb2 0 35f
rgb2 gb2 gq 40k
cwb lob 0 20f

* DUTY PROBE
* Clipped ramp of LOA around mid-rail, 0 below and 1 above, so its average is the duty.
bhigh high 0 v = min(max((v(loa) - vdd/2)/0.4 + 0.5, 0), 1)

.save v(loa) v(lob) v(ga1) v(high) i(vdd) v(xdut.ga) v(xdut.mida)
.tran 1p 60n 0 2p

* MEASURES
* The window is exactly 20 LO periods, taken after the self-bias has settled.
.param t_start=40n
.param t_end={t_start + 20/flo}
.meas tran high_avg avg v(high) from={t_start} to={t_end}
.meas tran lo_duty_pct param='high_avg*100'
* Edges are taken from the first full edge after the window opens.
.meas tran rise_lo1 when v(loa)='0.1*vdd' rise=1 td={t_start}
.meas tran rise_hi1 when v(loa)='0.9*vdd' rise=1 td={t_start}
.meas tran rise_hi2 when v(loa)='0.9*vdd' rise=2 td={t_start}
.meas tran lo_rise_ps param='(rise_hi1 > rise_lo1 ? rise_hi1 - rise_lo1 : rise_hi2 - rise_lo1)*1e12'
.meas tran fall_hi1 when v(loa)='0.9*vdd' fall=1 td={t_start}
.meas tran fall_lo1 when v(loa)='0.1*vdd' fall=1 td={t_start}
.meas tran fall_lo2 when v(loa)='0.1*vdd' fall=2 td={t_start}
.meas tran lo_fall_ps param='(fall_lo1 > fall_hi1 ? fall_lo1 - fall_hi1 : fall_lo2 - fall_hi1)*1e12'
.meas tran supply_avg avg i(vdd) from={t_start} to={t_end}
.meas tran lobuf_ma param='-supply_avg*1e3'
.meas tran lo_cross_v find v(loa) when v(loa)=v(lob) cross=1 td={t_start}
.meas tran lo_cross2_v find v(loa) when v(loa)=v(lob) cross=2 td={t_start}
.meas tran gate_max max v(ga1) from={t_start} to={t_end}
.meas tran gate_min min v(ga1) from={t_start} to={t_end}
.meas tran bias_avg avg v(xdut.ga) from={t_start} to={t_end}
.end

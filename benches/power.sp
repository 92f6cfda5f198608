Supply power of the whole mixer in each mode with the LO running

.include ../cells/lt.spice
.include ../cells/gm.spice
.include ../cells/quad.spice
.include ../cells/ifamp.spice
.include ../cells/lobuf.spice
.include ../cells/bias.spice
.include ../cells/startup.spice
.include ../cells/mixer.spice
.include balun.inc
.param vdd=1.8 alo=0.447

* LO PORTS, SHARED BY BOTH COPIES
VLOP lop_open 0 dc 0 sin(0 {alo} 2.42e9)
VLON lon_open 0 dc 0 sin(0 {-alo} 2.42e9)

* HIGH-LINEARITY COPY
VDDHL vdd_hl 0 {vdd}
VLINHL lin_hl 0 {vdd}
RLINHL lin_hl lin_en_hl 1k
RHOLDHL 0 hold_hl 1k
RLOPHL lop_open lop_hl 50
RLONHL lon_open lon_hl 50
RRFHL 0 port_hl 50
XBALHL port_hl rfp_hl rfn_hl balun
CLPHL ifp_hl 0 2p
CLNHL ifn_hl 0 2p
CBPHL ifp_hl ifp_hl_ac 10n
CBNHL ifn_hl ifn_hl_ac 10n
RLPHL ifp_hl_ac 0 1k
RLNHL ifn_hl_ac 0 1k
XHL rfp_hl rfn_hl lop_hl lon_hl ifp_hl ifn_hl lin_en_hl hold_hl vdd_hl 0 mixer

* HIGH-GAIN COPY
VDDHG vdd_hg 0 {vdd}
RLINHG 0 lin_en_hg 1k
RHOLDHG 0 hold_hg 1k
RLOPHG lop_open lop_hg 50
RLONHG lon_open lon_hg 50
RRFHG 0 port_hg 50
XBALHG port_hg rfp_hg rfn_hg balun
CLPHG ifp_hg 0 2p
CLNHG ifn_hg 0 2p
CBPHG ifp_hg ifp_hg_ac 10n
CBNHG ifn_hg ifn_hg_ac 10n
RLPHG ifp_hg_ac 0 1k
RLNHG ifn_hg_ac 0 1k
XHG rfp_hg rfn_hg lop_hg lon_hg ifp_hg ifn_hg lin_en_hg hold_hg vdd_hg 0 mixer

* The supply is read once the bias has settled after the LO starts, over 100 LO periods.
.tran 4p 341.3n 300n 4p
.meas tran i_hl avg i(vddhl) from=300n to=341.3n
.meas tran i_hg avg i(vddhg) from=300n to=341.3n
.meas tran p_hl_mw param='-i_hl*vdd*1000'
.meas tran p_hg_mw param='-i_hg*vdd*1000'
.end

Quarter-swing gate levels of iqbias against the switch threshold, operating point

.include ../cells/bias.spice
.include ../cells/startup.spice
.include ../cells/iqbias.spice
.param vdd=1.8 hold=0

* SUPPLY AND PINS
VDD vdd 0 {vdd}
VLIN lin 0 {vdd}
VHOLD hold 0 {hold*vdd}

XB lin hold igm1 igm2 vga vat vgqa vgqb vqch ibif pb nb vdd 0 bias
XS pb nb vdd 0 startup
XI pb vqch hold ibif2 vgqia vgqib vgqqa vgqqb vdd 0 iqbias

* LOADS IN PLACE OF GM'S REPLICAS AND THE IF AMPLIFIERS
RG1 igm1 0 5k
RG2 igm2 0 5k
RIF ibif 0 10k
RIF2 ibif2 0 10k

.control
op

* The coupled swing is taken as 0.94 VDD, that of the single mixer's gates.
let threshold_v = v(vqch) + @m.xb.xmnenb.msky130_fd_pr__nfet_01v8[vth]
let bound_v = threshold_v - 0.94*v(vdd)/4
let level_ia_v = v(vgqia)
let level_ib_v = v(vgqib)
let level_qa_v = v(vgqqa)
let level_qb_v = v(vgqqb)
let level_margin_v = bound_v - level_ia_v
let supply_ua = -i(vdd)*1e6
print threshold_v bound_v level_ia_v level_ib_v level_qa_v level_qb_v level_margin_v supply_ua
.endc
.end

.include ../cells/lobuf.spice

* SUPPLY, BIAS AND LO PORTS
vlo_sdd lo_sdd 0 {vdd}
vlo_sgq lo_sgq 0 1
rlo_sp lo_sp 0 50
rlo_sn lo_sn 0 50

* BUFFER WITH CHAIN A OPENED
* The inductor holds the stage-1 gate at the self-bias point, and the capacitor injects
* 1 V at the gate, so the loop gain is -v(lo_sfb).
xlo_sa lo_sp lo_sg lo_sfb lo_smida lo_sa lo_sdd 0 lo_sdd 0 lo_sdd 0 lobuf_chain
xlo_sb lo_sn lo_sgb lo_sgb lo_smidb lo_sb lo_sdd 0 lo_sdd 0 lo_sdd 0 lobuf_chain
xlo_sh lo_smida lo_smidb lo_sdd 0 lobuf_hold
clo_swa lo_smida 0 5f
clo_swb lo_smidb 0 5f
llo_break lo_sfb lo_sg 1e9
clo_inject lo_sinject lo_sg 1
vlo_inject lo_sinject 0 dc 0 ac 1

* GATE LOAD REPLICA
* A second chain biased from lo_sfb gives that node the stage-1 gate load, Miller part
* included, that the opened loop removes from it.
xlo_sr lo_srlo lo_sfb lo_srfb lo_srmid lo_sr lo_sdd 0 lo_sdd 0 lo_sdd 0 lobuf_chain
rlo_srlo lo_srlo 0 50
clo_swr lo_srmid 0 5f

* QUAD GATE LOADS
clo_sca1 lo_sa lo_sga1 250f
clo_sga1 lo_sga1 0 35f
rlo_sga1 lo_sga1 lo_sgq 40k
clo_sca2 lo_sa lo_sga2 250f
clo_sga2 lo_sga2 0 35f
rlo_sga2 lo_sga2 lo_sgq 40k
clo_swoa lo_sa 0 20f
clo_scb1 lo_sb lo_sgb1 250f
clo_sgb1 lo_sgb1 0 35f
rlo_sgb1 lo_sgb1 lo_sgq 40k
clo_scb2 lo_sb lo_sgb2 250f
clo_sgb2 lo_sgb2 0 35f
rlo_sgb2 lo_sgb2 lo_sgq 40k
clo_swob lo_sb 0 20f
clo_scr1 lo_sr lo_sgr1 250f
clo_sgr1 lo_sgr1 0 35f
rlo_sgr1 lo_sgr1 lo_sgq 40k
clo_scr2 lo_sr lo_sgr2 250f
clo_sgr2 lo_sgr2 0 35f
rlo_sgr2 lo_sgr2 lo_sgq 40k
clo_swor lo_sr 0 20f

.save v(lo_sfb) v(lo_sg)

* MEASURES
* With T = -v(lo_sfb), the phase of v(lo_sfb) at unity gain is 180 degrees plus the phase of T,
* which is the phase margin.
.meas ac lo_loop_low_db find vdb(lo_sfb) at=1k
.meas ac lo_ugf_hz when vdb(lo_sfb)=0 fall=1
.meas ac lo_phase find vp(lo_sfb) when vdb(lo_sfb)=0 fall=1
.meas ac lo_pm_deg param='lo_phase*180/3.14159265'

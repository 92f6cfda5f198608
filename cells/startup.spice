.subckt startup PB NB VDD VSS
* Junction areas: one finger of width W has ad = as = 0.29*W and pd = ps = 2*(W + 0.29).
* PB is not used. KICK sits at VDD while NB is at zero and near VSS once the loop runs.
XMPU KICK VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, 1 to 2 uA
XMSENSE KICK NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ loop NMOS unit, sinks far more than the pull-up
XMINJ VDD KICK NB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector, off with its gate below its source
CWKICK KICK VSS 5f $ wire-load estimate
.ends startup

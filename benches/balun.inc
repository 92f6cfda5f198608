* Bench balun, 1:1.41, k = 0.95, Q = 20 at 2.4 GHz on both windings
.subckt balun PORT RFP RFN
.param lp=16n
LP PORT P0 'lp'
RP P0 0 '6.2831853*2.4e9*lp/20'
LS RFP S0 '2*lp'
RS S0 RFN '6.2831853*2.4e9*2*lp/20'
KB LP LS 0.95
.ends balun

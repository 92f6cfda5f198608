* Centre-tapped input inductor, lumped, outside the drawn core.
* Each half is 25 nH with k = 0.6 between halves, so 40 nH a side in differential mode.
* Series resistance gives Q = 10 at 2.4 GHz in differential mode: 2*pi*2.4e9*40e-9/10 = 60 ohm.

.subckt lt RFP RFN VSS
L1 RFP MIDP 25n
L2 MIDN RFN 25n   $ reversed, so the halves aid in differential mode
K1 L1 L2 0.6
R1 MIDP VSS 60.3
R2 MIDN VSS 60.3
.ends lt

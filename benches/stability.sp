Loop gains of the beta multiplier and the LO self-bias

.param vdd=1.8

* BETA MULTIPLIER LOOP
.include stability_bias.inc

* LO SELF-BIAS LOOP
.include stability_lo.inc

.ac dec 40 1k 100G
.end

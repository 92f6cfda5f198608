Start-up of the beta multiplier and the self-biased LO input stage

.param vdd=1.8

* BETA MULTIPLIER COPIES
.include startup_bias.inc

* LO BUFFER WITH FAST SUPPLY RAMP
.include startup_lo.inc

.tran 10n 100.3u
.end

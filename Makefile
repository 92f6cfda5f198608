CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt,ss_cold,ff_hot
LEVELS := -45,-40,-35,-30,-25,-20,-15,-10
BAND := 0.8e9,1.2e9,1.6e9,2.0e9,2.4e9
LAYOUTS := $(wildcard layout/*.tcl)
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: check test layout layout-png signoff conv-gain model two-tone band s11-record phasors aux-sweep iip3-samples crossings-two-tone records iq-gain iq-settle iq-if-corner iq-crossings lodiv-crossings lodiv-samples clean

check: test signoff

test:
	python3 -m pytest -q tests

layout:
	@for script in $(LAYOUTS); do magic -dnull -noconsole -rcfile $(MAGICRC) $$script || exit 1; done

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/gm.gds doc/gm_layout.png
	$(PYTHON_EXE) layout/png.py build/layout/quad.gds doc/quad_layout.png

signoff: layout
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# Every simulation target depends on layout, because gm and quad are simulated extracted.
conv-gain: layout
	signoff sim signoff/mixer.toml conv_gain --corner tt

model: layout
	signoff sim signoff/mixer.toml model --corner $(CORNERS) --out build/model

# RECORDS, OUTSIDE CI
# Each run is one mode at one level and corner, one ngspice process.
two-tone: layout
	signoff sim signoff/mixer.toml two_tone --corner $(CORNERS) --at ptone=$(LEVELS) --at lin=1,0 --out build/records/two_tone

band: layout
	signoff sim signoff/mixer.toml two_tone --corner $(CORNERS) --at frf=$(BAND) --at lin=1,0 --out build/records/band

s11-record: layout
	signoff sim signoff/mixer.toml s11 --corner $(CORNERS) --out build/records/s11

# The stage's, the aux's and the back end's IM3 as phasors, and the aux tail swept about its bias
phasors: layout
	signoff sim signoff/mixer.toml phasors --corner $(CORNERS) --out build/records/phasors

aux-sweep: layout
	signoff sim signoff/mixer.toml aux_sweep --corner $(CORNERS) --out build/records/aux_sweep

# The model's LIN_EN improvement over the 20 mismatch samples of the iip2 row
iip3-samples: layout
	signoff sim signoff/mixer.toml phasors --corner tt --samples 20 --out build/records/iip3_samples
	python3 records/samples.py build/records/iip3_samples

crossings-two-tone: layout
	signoff sim signoff/design/crossings.toml two_tone --corner ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high --at lin=1,0 --out build/records/crossings

# QUADRATURE PAIR RECORDS
IQ_CROSSINGS := ss_cold_hv,ff_hot_lv,ss_rc_low,ff_rc_high,ss_hot_lv,ff_cold_hv

iq-gain: layout
	signoff sim signoff/mixer_iq.toml iq_gain --corner $(CORNERS) --out build/records/iq_gain

# Each path's gain and phase in successive IF periods after the LO starts
iq-settle: layout
	signoff sim signoff/mixer_iq.toml iq_settle --corner $(CORNERS) --out build/records/iq_settle

# Each path's gain at a 2 MHz IF beside the 20 MHz of iq_gain, one 2 MHz period as the window
iq-if-corner: layout
	signoff sim signoff/mixer_iq.toml iq_gain --corner $(CORNERS) --at frf=2.418e9 --out build/records/iq_if_corner

iq-crossings: layout
	signoff sim signoff/design/crossings_iq.toml iq_gain --corner $(IQ_CROSSINGS) --out build/records/iq_crossings

lodiv-crossings: layout
	signoff sim signoff/design/crossings_iq.toml lodiv --corner $(IQ_CROSSINGS) --out build/records/lodiv_crossings

lodiv-samples: layout
	signoff sim signoff/mixer_iq.toml lodiv --corner tt --samples 20 --out build/records/lodiv_samples

# Needs make phasors, make two-tone, make band and make s11-record first.
records:
	python3 records/plot.py
	python3 records/s11.py

clean:
	rm -rf build

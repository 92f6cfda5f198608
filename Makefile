CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt,ss_cold,ff_hot
LEVELS := -45,-40,-35,-30,-25,-20,-15,-10
BAND := 0.8e9,1.2e9,1.6e9,2.0e9,2.4e9
LAYOUTS := $(wildcard layout/*.tcl)
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: check test layout layout-png signoff conv-gain model two-tone band s11-record records dc-fit clean

check: test signoff

test:
	python3 -m pytest -q tests

layout:
	@for script in $(LAYOUTS); do magic -dnull -noconsole -rcfile $(MAGICRC) $$script || exit 1; done

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/gm.gds doc/gm_layout.png
	$(PYTHON_EXE) layout/png.py build/layout/quad.gds doc/quad_layout.png

# mixer.toml's run leaves cores idle near its end (power after the iip2 samples, then its
# faults), so the other configurations run beside it. Their output is kept in build/logs and
# printed whole after the mixer's, so each block still ends with its own verdict; a run that
# leaves no exit status counts as failed.
OTHER_CONFIGS := $(filter-out signoff/mixer.toml,$(SIGNOFF_CONFIGS))

signoff: layout
	@cat signoff/pending
	@mkdir -p build/logs && rm -f build/logs/*.rc build/logs/*.log
	@for config in $(OTHER_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc) & \
	done; \
	status=0; signoff run signoff/mixer.toml || status=1; wait; \
	for config in $(OTHER_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || { echo "signoff run $$config failed or left no exit status"; status=1; }; \
	done; \
	exit $$status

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
	signoff sim signoff/mixer.toml two_tone --corner tt --at frf=$(BAND) --at lin=1,0 --out build/records/band

s11-record: layout
	signoff sim signoff/mixer.toml s11 --corner $(CORNERS) --out build/records/s11

# Needs make model, make two-tone, make band and make s11-record first.
records:
	python3 records/plot.py
	python3 records/s11.py

dc-fit: layout
	signoff sim signoff/mixer.toml dc_fit --corner $(CORNERS) --out build/dc_fit

clean:
	rm -rf build

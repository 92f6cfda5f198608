CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt,ss_cold,ff_hot
LAYOUTS := $(wildcard layout/*.tcl)
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: check test layout layout-png signoff conv-gain two-tone dc-fit clean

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

conv-gain:
	signoff sim signoff/mixer.toml conv_gain --corner tt

two-tone:
	signoff sim signoff/mixer.toml two_tone --corner $(CORNERS) --out build/two_tone

dc-fit:
	signoff sim signoff/mixer.toml dc_fit --corner $(CORNERS) --out build/dc_fit

clean:
	rm -rf build

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt,ss_cold,ff_hot

.PHONY: check test signoff conv-gain two-tone dc-fit clean

check: test signoff

test:
	python3 -m pytest -q tests

signoff:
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

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: check conv-gain clean

check:
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

conv-gain:
	signoff sim signoff/mixer.toml conv_gain --corner tt

clean:
	rm -rf build

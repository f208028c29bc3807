# Pixel channel build

BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim event levels test unit signoff clean

all: cosim

# Build the sequencer for d_cosim
cosim: $(BUILD)/sequencer_cosim.so

$(BUILD)/sequencer_cosim.so: rtl/sequencer_cosim.v rtl/sequencer.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module sequencer_cosim ../../rtl/sequencer_cosim.v ../../rtl/sequencer.sv
	test -f $(BUILD)/cosim/sequencer_cosim.so
	cp $(BUILD)/cosim/sequencer_cosim.so $@

# Run one event sequence at typical
event: cosim
	signoff sim signoff/channel.toml event --corner tt

# Levels at the three corners and four crossings, tabulated in doc/levels.rst
LEVEL_CASES := tt:tt: slow_cold:slow_cold: fast_hot:fast_hot: \
	slow_cold_1v32:slow_cold:vdd=1.32 fast_hot_1v08:fast_hot:vdd=1.08 \
	slow_hot:slow_cold:temp=60 fast_cold:fast_hot:temp=-20

levels: cosim
	@set -e; args=""; for case in $(LEVEL_CASES); do \
		name=$${case%%:*}; rest=$${case#*:}; corner=$${rest%%:*}; at=$${rest#*:}; \
		signoff sim signoff/channel.toml levels --corner $$corner $${at:+--at $$at} \
			-j 1 --out $(BUILD)/levels/$$name; \
		args="$$args $$name=$(BUILD)/levels/$$name"; \
	done; \
	{ cat doc/levels.head; python3 benches/levels_table.py $$args ; } > $(BUILD)/levels.rst
	mv $(BUILD)/levels.rst doc/levels.rst

# Test the measurements, then sign off every configuration
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: cosim
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD) spec

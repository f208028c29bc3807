# Pixel channel build

BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim event test unit signoff clean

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

# Pixel channel build

BUILD   := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim layout extract event levels crossings test unit signoff clean

all: cosim

# Build the sequencer for d_cosim
cosim: $(BUILD)/sequencer_cosim.so

$(BUILD)/sequencer_cosim.so: rtl/sequencer_cosim.v rtl/sequencer.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module sequencer_cosim ../../rtl/sequencer_cosim.v ../../rtl/sequencer.sv
	test -f $(BUILD)/cosim/sequencer_cosim.so
	cp $(BUILD)/cosim/sequencer_cosim.so $@

# Draw the preamplifier with the kit's PCells
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(BUILD)/gds/preamp.gds

$(BUILD)/gds/preamp.gds: layout/preamp.py
	$(PYTHON_EXE) layout/preamp.py $@

# Extract the preamplifier and merge its parallel fingers for the channel benches
extract: $(BUILD)/extracted/preamp_merged.spice

$(BUILD)/extracted/preamp_merged.spice: $(BUILD)/gds/preamp.gds circuits/preamp.sp layout/merge_parallel.py layout/extract.toml
	signoff extract layout/extract.toml preamp
	python3 layout/merge_parallel.py $(BUILD)/extracted/preamp.spice $@

# Run one event sequence at typical
event: cosim
	signoff sim signoff/channel.toml event --corner tt

# Crossings of the specification's ranges, configured in crossings/
CORNERS   := tt slow_cold fast_hot
CROSSINGS := slow_cold_1v32 fast_hot_1v08 slow_hot fast_cold slow_fast_passives fast_slow_passives
CROSSING_BENCHES := levels stability_preamp preamp_cdet stability_gain stability_shaper \
	stability_diffamp stability_bias startup strobe_window linearity_500ns linearity_2us

# Levels at the three corners and the crossings, tabulated in doc/levels.rst
levels: cosim
	@set -e; args=""; for case in $(CORNERS) $(CROSSINGS); do \
		signoff sim crossings/crossings.toml levels --corner $$case -j 1 --out $(BUILD)/levels/$$case; \
		args="$$args $$case=$(BUILD)/levels/$$case"; \
	done; \
	{ cat doc/levels.head; python3 benches/levels_table.py $$args ; } > $(BUILD)/levels.rst
	mv $(BUILD)/levels.rst doc/levels.rst

# Each block's shortest bench at the crossings, tabulated in doc/crossings.rst
# A run that misses a row or fails still leaves its table, and fails the target.
crossings: cosim
	@status=0; args=""; for case in $(CROSSINGS); do \
		signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$case -j 2 \
			--out $(BUILD)/crossings/$$case || status=1; \
		args="$$args $$case=$(BUILD)/crossings/$$case"; \
	done; \
	{ cat doc/crossings.head; python3 benches/crossings_table.py $$args ; } > $(BUILD)/crossings.rst || exit 1; \
	mv $(BUILD)/crossings.rst doc/crossings.rst; exit $$status

# Test the measurements, then sign off every configuration
test: unit signoff

unit:
	python3 -m pytest -q tests

signoff: cosim layout extract
	@for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf $(BUILD) spec

# ----------------------------------------------------------------------------
# Makefile : build rules for the ISOCAN macro
# ----------------------------------------------------------------------------

PYTHON    ?= python3
BUILD     := build
CELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# Sequencer
$(BUILD)/isocan_seq.sp: rtl/isocan_seq.sv syn/isocan_seq.tcl syn/spice_pins.py
	mkdir -p $(BUILD)
	TMPDIR=/tmp BUILD=$(BUILD) yosys -q -l $(BUILD)/isocan_seq.log -c syn/isocan_seq.tcl
	$(PYTHON) syn/spice_pins.py $(BUILD)/isocan_seq.raw.sp $@ $(BUILD)/isocan_seq.json $(CELL_SPICE)

# Tests and sign-off
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test:
	$(PYTHON) -m pytest -q tests

signoff: $(BUILD)/isocan_seq.sp
	set -e; for config in $(CONFIGS); do signoff run $$config; done

check: $(BUILD)/isocan_seq.sp test signoff

clean:
	rm -f $(BUILD)/isocan_seq.*

.PHONY: test signoff check clean

# ----------------------------------------------------------------------------
# Makefile : build rules for the ISOCAN macro
# ----------------------------------------------------------------------------

PYTHON    ?= python3
BUILD     := build
VENV      := .venv
RUN       := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
KIT       := $(PDK_ROOT)/ihp-sg13g2
CELL_SPICE = $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
MAGICRC    = $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

# ============================================================================
# Python environment
# ============================================================================

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# ============================================================================
# Sequencer
# ============================================================================

$(BUILD)/isocan_seq.sp: rtl/isocan_seq.sv syn/isocan_seq.tcl syn/spice_pins.py
	mkdir -p $(BUILD)
	TMPDIR=/tmp BUILD=$(BUILD) yosys -q -l $(BUILD)/isocan_seq.log -c syn/isocan_seq.tcl
	$(PYTHON) syn/spice_pins.py $(BUILD)/isocan_seq.raw.sp $@ $(BUILD)/isocan_seq.json $(CELL_SPICE)

# ============================================================================
# Sequencer place and route
# ============================================================================

flow:
	$(PYTHON) flow/run.py $(BUILD)/flow

# ============================================================================
# Layout
# ============================================================================
LAYOUTS = $(BUILD)/layout/isocan_lna.gds $(BUILD)/layout/isocan_bias.gds

$(BUILD)/layout/%.gds: layout/%.tcl layout/gds_markers.py $(VENV)/ready
	mkdir -p $(BUILD)/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > $(BUILD)/layout/$*.magic.log 2>&1
	$(RUN) python3 layout/gds_markers.py $@

layout: $(LAYOUTS)

# Layout pictures
LAYOUT_PNG = doc/isocan_lna_layout.png doc/isocan_bias_layout.png

doc/%_layout.png: $(BUILD)/layout/%.gds doc/plot_layout.py $(VENV)/ready
	$(RUN) python3 doc/plot_layout.py $< $@

pictures: $(LAYOUT_PNG)

# ============================================================================
# Tests and sign-off
# ============================================================================

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: $(VENV)/ready
	$(RUN) python3 -m pytest -q tests

# Every configuration runs, and the target fails at the end if any failed
signoff: $(VENV)/ready $(BUILD)/isocan_seq.sp layout
	failed=""; for config in $(CONFIGS); do \
	  $(RUN) signoff run $$config || failed="$$failed $$config"; \
	done; \
	if [ -n "$$failed" ]; then echo "signoff failed:$$failed"; exit 1; fi

check: $(BUILD)/isocan_seq.sp layout test signoff

# ============================================================================
# Design records, outside CI
# ============================================================================

op: $(VENV)/ready $(BUILD)/isocan_seq.sp
	$(RUN) python3 benches/op_table.py doc/op.md

crossings: $(VENV)/ready $(BUILD)/isocan_seq.sp layout
	$(RUN) python3 benches/crossings.py doc/crossings.md

# Behavioural model at every corner, its two-port as Touchstone in build/model
MODEL_CORNERS = tt ss_cold ss_hot ff_cold ff_hot

model: $(VENV)/ready $(BUILD)/isocan_seq.sp layout
	set -e; for corner in $(MODEL_CORNERS); do \
	  $(RUN) signoff sim signoff/isocan.toml model --corner $$corner --samples 0 -j 1 --out $(BUILD)/model/$$corner; \
	  cp $(BUILD)/model/$$corner/spec/model/$$corner/isocan_$$corner.s2p $(BUILD)/model/; \
	done

# Datasheet plots from a finished sign-off run, which this target never starts
DATASHEET_RUN ?= $(BUILD)/signoff/isocan

datasheet: $(VENV)/ready
	$(RUN) python3 doc/datasheet_plots.py $(DATASHEET_RUN) doc
	$(RUN) python3 doc/datasheet_tables.py $(DATASHEET_RUN) doc/datasheet.md README.md

clean:
	rm -rf $(BUILD)/isocan_seq.* $(BUILD)/layout $(BUILD)/flow $(BUILD)/model

.PHONY: flow layout pictures test signoff check op crossings model datasheet clean

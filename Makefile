# ==============================================================================
# Makefile   Tobilo build, tests and recorded sweeps
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := bias aon gm ilo_a2p ilo_bp xorpd
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists rtl rtl-sim test signoff clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

$(BUILD)/xschem/ilo_a2p.spice $(BUILD)/xschem/ilo_bp.spice: $(wildcard cells/ilo_side.*) $(wildcard cells/ilo_osc.*)

# xschem exits 0 even when it writes nothing, so the rule checks its output.
$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	    -o $(abspath $(@D)) -N $*.spice $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(BUILD)/xschem/$*.log)"; exit 1; }

# ------------------------------------------------------------------------------
# Wake sequencer
# ------------------------------------------------------------------------------

RTL      := rtl/wake_sequencer.sv
SYNTH    := flow/synth/synth.tcl
TO_SPICE := flow/synth/netlist_to_spice.py

rtl: $(BUILD)/rtl/wake_sequencer.spice

# abc writes its scratch files under TMPDIR.
$(BUILD)/rtl/wake_sequencer.json: $(RTL) $(SYNTH)
	@mkdir -p $(@D)
	@rm -f $@
	TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/yosys.log -c $(SYNTH)

$(BUILD)/rtl/wake_sequencer.spice: $(BUILD)/rtl/wake_sequencer.json $(TO_SPICE)
	$(PYTHON) $(TO_SPICE) $< $@ --top wake_sequencer --ports clk,rst_n,lock_en,ready

rtl-sim: $(RTL) rtl/wake_sequencer_smoke.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/smoke.vvp $^
	vvp -n $(BUILD)/rtl/smoke.vvp

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/tobilo.toml

clean:
	rm -rf $(BUILD)

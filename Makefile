# ==============================================================================
# Makefile   Tobilo build, tests and recorded sweeps
# ==============================================================================

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD    := build
CELLS    := bias aon gm ilo_a2p ilo_bp xorpd
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists rtl test signoff clean

all: netlists rtl

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 even when it writes nothing, so the rule checks its output.
$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $*.spice $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(BUILD)/xschem/$*.log)"; exit 1; }

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/tobilo.toml

clean:
	rm -rf $(BUILD)

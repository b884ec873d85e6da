# ==============================================================================
# Makefile   Tobilo build, tests and recorded sweeps
# ==============================================================================

PDK_ROOT ?= /opt/pdk
BUILD    := build
VENV     := $(BUILD)/venv
PYTHON   ?= $(CURDIR)/$(VENV)/bin/python3
# The benches' post scripts call python3, which must be the venv's.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := bias aon gm ilo_a2p ilo_bp xorpd
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: offset all venv netlists rtl test signoff clean

all: venv netlists rtl layout

# ------------------------------------------------------------------------------
# Python packages, in a venv of the system interpreter (pyenv shims need HOME)
# ------------------------------------------------------------------------------

SYSTEM_PYTHON := $(firstword $(wildcard /usr/bin/python3) python3)

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

netlists: $(NETLISTS)

$(BUILD)/xschem/ilo_a2p.spice $(BUILD)/xschem/ilo_bp.spice: $(wildcard cells/ilo_side.*) $(wildcard cells/ilo_osc.*)
$(BUILD)/xschem/bias.spice: $(wildcard cells/tob_*)

# xschem exits 0 even when it writes nothing, so the rule checks its output.
$(BUILD)/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	    -o $(abspath $(@D)) -N $*.spice $< > $(BUILD)/xschem/$*.log 2>&1
	@grep -qi '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(BUILD)/xschem/$*.log)"; exit 1; }

# ------------------------------------------------------------------------------
# Layout of ilo_bp
# ------------------------------------------------------------------------------

.PHONY: layout

layout: $(BUILD)/gds/ilo_bp.gds

$(BUILD)/gds/ilo_bp.gds: layout/ilo_bp.py
	@mkdir -p $(@D)
	@rm -f $@
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< -rd gds=$@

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

$(BUILD)/rtl/wake_sequencer.spice: $(BUILD)/rtl/wake_sequencer.json $(TO_SPICE) $(VENV)/.installed
	$(PYTHON) $(TO_SPICE) $< $@ --top wake_sequencer --ports clk,rst_n,lock_en,ready

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/tobilo.toml

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

TONE_FIGURES   := mod_2500_pts
TONE_LINES     := $(subst $(eval) ,|,$(TONE_FIGURES))
RULE           := ==============================================================================
TONE50_CORNERS := slow fast
TONE50         := $(TONE50_CORNERS:%=sweep-tone50-%)

.PHONY: tone sweep-tone50 $(TONE50) speed

# A figure printed as none, or not at all, fails the job.
tone: all
	@mkdir -p $(BUILD)/jobs
	@echo "signoff sim signoff/tobilo.toml tone --corner tt > $(BUILD)/jobs/tone.log"
	@signoff sim signoff/tobilo.toml tone --corner tt > $(BUILD)/jobs/tone.log 2>&1; status=$$?; \
	 grep -E '$(TONE_LINES)' $(BUILD)/jobs/tone.log; \
	 [ $$status -eq 0 ] || { cat $(BUILD)/jobs/tone.log; echo "tone: signoff sim exited $$status"; exit $$status; }; \
	 for figure in $(TONE_FIGURES); do \
	     grep -Eq "(^|[ ,])$$figure=[-+.0-9]" $(BUILD)/jobs/tone.log || { echo "tone: no value of $$figure"; exit 1; }; \
	 done

# Each corner records its output and exit status, failed or not; the sweep fails after both.
sweep-tone50: $(TONE50)
	@status=0; for corner in $(TONE50_CORNERS); do \
	     echo "tone50_$$corner: $$(tail -n 1 runs/tone50_$$corner.txt)"; \
	     [ "$$(tail -n 1 runs/tone50_$$corner.txt)" = "exit status 0" ] || status=1; \
	 done; exit $$status

$(TONE50): sweep-tone50-%: all
	@mkdir -p runs $(BUILD)/jobs
	@command="signoff sim signoff/tobilo.toml tone --corner $* --at amp=0.05 --out $(BUILD)/signoff/tone50_$*"; \
	 echo "$$command"; \
	 $$command > $(BUILD)/jobs/tone50_$*.log 2>&1; status=$$?; \
	 { echo "# $(RULE)"; \
	   echo "# tone50_$*.txt   Tone bench at 50 mV amplitude, $* corner"; \
	   echo "# $(RULE)"; \
	   echo; \
	   echo "$$command"; \
	   echo; \
	   cat $(BUILD)/jobs/tone50_$*.log; \
	   echo; \
	   echo "exit status $$status"; } > runs/tone50_$*.txt; \
	 cat runs/tone50_$*.txt

# ------------------------------------------------------------------------------
# Sweeps too long for CI: one bench at one corner, recorded in runs/
# ------------------------------------------------------------------------------
# make sweep-static-tt, sweep-wake-slow, ...: signoff sim on benches/sweeps.toml,
# its output and exit status written to runs/BENCH_CORNER.txt, failed or not.

SWEEP_CONFIG := benches/sweeps.toml

# $(call record_sim,CONFIG,BENCH-CORNER,RECORD): one signoff sim run, recorded
define record_sim
	@mkdir -p runs $(BUILD)/jobs
	@bench=$$(echo $(2) | sed 's/-[^-]*$$//'); corner=$$(echo $(2) | sed 's/.*-//'); \
	 record=$(3); \
	 command="signoff sim $(1) $$bench --corner $$corner --samples 0 --out $(BUILD)/signoff/sweep_$(2)"; \
	 echo "$$command"; \
	 $$command > $(BUILD)/jobs/sweep_$(2).log 2>&1; status=$$?; \
	 { echo "# $(RULE)"; \
	   echo "# $$(basename $$record)   $$bench bench at the $$corner corner, written by make $@"; \
	   echo "# $(RULE)"; \
	   echo; \
	   echo "$$command"; \
	   echo; \
	   cat $(BUILD)/jobs/sweep_$(2).log; \
	   echo; \
	   echo "exit status $$status"; } > $$record; \
	 tail -n 4 $$record
endef

sweep-%: all
	$(call record_sim,$(SWEEP_CONFIG),$*,runs/$$bench"_"$$corner.txt)

# ------------------------------------------------------------------------------
# Offset sigma: the static deck's 40 fixed-seed mismatch samples at tt,
# recorded in runs/offset_tt.txt, and each sample's duty in runs/offset_tt_duty.csv
# ------------------------------------------------------------------------------

offset: all
	@mkdir -p runs $(BUILD)/jobs
	@command="signoff sim $(SWEEP_CONFIG) static --corner tt --samples 40 --out $(BUILD)/signoff/offset"; \
	 echo "$$command"; \
	 $$command > $(BUILD)/jobs/offset.log 2>&1; status=$$?; \
	 { echo "# $(RULE)"; \
	   echo "# offset_tt.txt   static bench, 40 mismatch samples at tt, written by make offset"; \
	   echo "# $(RULE)"; \
	   echo; \
	   echo "$$command"; \
	   echo; \
	   cat $(BUILD)/jobs/offset.log; \
	   echo; \
	   echo "exit status $$status"; } > runs/offset_tt.txt; \
	 tail -n 4 runs/offset_tt.txt; \
	 $(PYTHON) doc/figures.py offset-table $(BUILD)/signoff/offset/spec/static \
	    --source "make offset (signoff sim of the static bench, 40 fixed-seed mismatch samples at tt, schematic with extracted ilo_bp; runs/offset_tt.txt)" \
	    --out runs/offset_tt_duty.csv

# ------------------------------------------------------------------------------
# Model frequency response at one corner, recorded in runs/
# ------------------------------------------------------------------------------
# The model bench at that corner, then the model's sweep from the parameters
# that its block runs printed. The CSV is written even when the bench's core
# run fails, and the target then fails.

MODEL_RESPONSE := $(foreach corner,tt slow fast,model-response-$(corner))
.PHONY: $(MODEL_RESPONSE)

$(MODEL_RESPONSE): model-response-%: all
	@mkdir -p runs $(BUILD)/jobs
	@signoff sim signoff/tobilo.toml model --corner $* --samples 0 --out $(BUILD)/signoff/model_$* \
	    > $(BUILD)/jobs/model_$*.log 2>&1; status=$$?; cat $(BUILD)/jobs/model_$*.log; \
	 $(PYTHON) model/response.py $(BUILD)/signoff/model_$*/spec/model/$*/command.log \
	    --out runs/model_response_$*.csv --work $(BUILD)/model_response_$* || exit 1; \
	 [ $$status -eq 0 ] || { echo "model-response-$*: the model bench exited $$status"; exit $$status; }

# ------------------------------------------------------------------------------
# Crossed corners: each block's shortest bench and the core's static deck,
# recorded in runs/crossed/
# ------------------------------------------------------------------------------
# A failed run is recorded like a passed one, and the next case runs.

CROSSED_CONFIG  := benches/crossed.toml
CROSSED_CORNERS := ss_high ff_low ff_cold ff_capw ss_capb
CROSSED_BENCHES := bias_ratio gm_gain xorpd_duty xorpd_iso aon_seq aon_wake ilo_bp_ratio ilo_a2p_ratio static
CROSSED         := $(foreach b,$(CROSSED_BENCHES),$(CROSSED_CORNERS:%=crossed-$(b)-%))

.PHONY: crossed $(CROSSED)

crossed: $(CROSSED)

$(CROSSED): crossed-%: all
	@mkdir -p runs/crossed
	$(call record_sim,$(CROSSED_CONFIG),$*,runs/crossed/$$bench"_"$$corner.txt)

# ------------------------------------------------------------------------------
# CPU cost of a lock period, recorded in runs/speed.txt
# ------------------------------------------------------------------------------
# The core deck (static) and the whole macro (power) at every corner, full
# length, then the projected CPU total of signoff/tobilo.toml.

speed: all
	@mkdir -p runs $(BUILD)/jobs
	@$(PYTHON) benches/speed.py --config signoff/tobilo.toml > $(BUILD)/jobs/speed.log 2>&1; status=$$?; \
	 { echo "# $(RULE)"; \
	   echo "# speed.txt   CPU seconds per lock period, written by make speed"; \
	   echo "# $(RULE)"; \
	   echo; \
	   echo "$(PYTHON) benches/speed.py --config signoff/tobilo.toml  ($$(date -u +%Y-%m-%d), $$(nproc) cores)"; \
	   echo; \
	   cat $(BUILD)/jobs/speed.log; \
	   echo; \
	   echo "exit status $$status"; } > runs/speed.txt; \
	 cat runs/speed.txt

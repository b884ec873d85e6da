# ==============================================================================
# synth.tcl   Maps wake_sequencer onto the sg13g2 standard cells
# ==============================================================================

yosys -import

set liberty  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out      build/rtl
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

set exclude {}
foreach cell $dont_use {
  lappend exclude -dont_use $cell
}

# ------------------------------------------------------------------------------
# Read and elaborate
# ------------------------------------------------------------------------------

read_liberty -lib $liberty
read_slang rtl/wake_sequencer.sv --top wake_sequencer
hierarchy -check -top wake_sequencer
synth -top wake_sequencer -flatten
select -assert-none t:\$_DLATCH* t:\$_SR_* t:\$dlatch* t:\$sr

# ------------------------------------------------------------------------------
# Map
# ------------------------------------------------------------------------------

dfflibmap -liberty $liberty {*}$exclude
abc -liberty $liberty {*}$exclude
opt -purge
clean -purge
check -assert -mapped
select -assert-none t:\$*

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

tee -o $out/wake_sequencer.stat stat -liberty $liberty
write_json $out/wake_sequencer.json
write_verilog -noattr $out/wake_sequencer.v

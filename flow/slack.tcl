# ==============================================================================
# slack.tcl   Routed slack of wake_sequencer at one corner
# ==============================================================================

foreach variable {LIBERTY ODB SDC SPEF REPORT} {
  if {![info exists ::env($variable)] || $::env($variable) eq ""} {
    error "slack.tcl needs $variable in the environment"
  }
}

# OpenSTA's own capture swallows errors, which would pass an empty report.
proc captured {body} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $body} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    error $message
  }
  return $text
}

# ------------------------------------------------------------------------------
# Design at one corner
# ------------------------------------------------------------------------------

foreach liberty $::env(LIBERTY) {
  read_liberty $liberty
}
read_db  $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

set sta_recovery_removal_checks_enabled 1

# ------------------------------------------------------------------------------
# Constraints and annotation
# ------------------------------------------------------------------------------

# An unclocked register or an unconstrained endpoint would hide its slack.
set text [captured { check_setup -verbose }]
if {[string trim $text] ne ""} {
  error "check_setup reported:\n$text"
}

# A driver with no load (a clock-tree dummy load) has no SPEF net, and is the
# only kind allowed to stay unannotated.
set text [captured { report_parasitic_annotation -report_unannotated }]
foreach word [split $text] {
  set pin [get_pins -quiet $word]
  if {$pin eq ""} {
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if {$net ne "NULL" && [llength [get_pins -quiet -of_objects $net]] > 1} {
    error "net [get_full_name $net] has no routed parasitics"
  }
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

set report [open $::env(REPORT) w]
foreach delay {max min} {
  puts $report [captured {
    report_checks -path_delay $delay -group_path_count 3 \
      -format full_clock_expanded -fields {slew cap fanout} -digits 3
  }]
}
puts $report [captured {
  report_check_types -max_slew -max_capacitance -max_fanout -violators
}]
close $report

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set setup [worst_slack -max]
set hold  [worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e20} {
    error "no constrained path, worst slack $slack"
  }
}
set electrical [expr {
  [sta::max_slew_violation_count] +
  [sta::max_capacitance_violation_count] +
  [sta::max_fanout_violation_count]
}]

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "electrical_violations = $electrical"

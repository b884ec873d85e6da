# ==============================================================================
# routed.tcl   Antenna and open-net counts of the routed design
# ==============================================================================

if {![info exists ::env(ODB)] || $::env(ODB) eq ""} {
  error "routed.tcl needs ODB in the environment"
}
read_db $::env(ODB)

# ------------------------------------------------------------------------------
# Antennas
# ------------------------------------------------------------------------------

set antenna_nets [check_antennas]

# ------------------------------------------------------------------------------
# Unrouted signal nets
# ------------------------------------------------------------------------------

set signal_nets   0
set unrouted_nets 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} {
    continue
  }
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals < 2} {
    continue
  }
  incr signal_nets
  if {[$net getWire] eq "NULL"} {
    incr unrouted_nets
    puts "unrouted net [$net getName]"
  }
}
if {$signal_nets == 0} {
  error "the design has no signal net"
}

puts "antenna_nets = $antenna_nets"
puts "unrouted_nets = $unrouted_nets"

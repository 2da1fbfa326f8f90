# One corner alone on the routed design: its Liberty, 6_final.odb, the
# extracted 6_final.spef and the design's SDC (with its 5% derate). Writes
# $RPT: the worst setup and hold slack (recovery and removal of the
# asynchronous reset included) and the count of unrouted nets. Any error
# stops openroad with a non-zero exit, which run_flow.sh checks.
foreach v {CORNER CORNER_LIB ODB SPEF SDC RPT} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { error "slack.tcl: $v is not set" }
}
foreach f [list $::env(CORNER_LIB) $::env(ODB) $::env(SPEF) $::env(SDC)] {
  if {![file readable $f]} { error "slack.tcl: $f is missing" }
}

read_liberty $::env(CORNER_LIB)
read_db $::env(ODB)
# A clock whose port is missing would become a virtual clock and time nothing.
foreach clk_port {refclk div16} {
  if {[llength [get_ports -quiet $clk_port]] != 1} { error "slack.tcl: no port $clk_port" }
}
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
# The asynchronous reset's release is timed too.
set sta_recovery_removal_checks_enabled 1

# Nets with two or more pins and no wire: routing left them open.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  set type [$net getSigType]
  if {$type ne "SIGNAL" && $type ne "CLOCK"} { continue }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}

set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
set fh [open $::env(RPT) w]
puts $fh "corner $::env(CORNER)"
puts $fh "liberty [file tail $::env(CORNER_LIB)]"
puts $fh "setup_slack_ns [format %.4f $setup]"
puts $fh "hold_slack_ns [format %.4f $hold]"
puts $fh "unrouted_nets $unrouted"
close $fh

# The worst paths, for a reader of the log.
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

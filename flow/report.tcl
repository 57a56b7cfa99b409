set report [open $::env(REPORTS_DIR)/6_modalyn_flow.rpt w]
puts $report "time_unit [sta::unit_scale_abbrev_suffix time]"

# worst slack by corner
foreach corner $::env(CORNERS) {
    puts $report "setup_slack $corner [sta::worst_slack -max -corner $corner]"
    puts $report "hold_slack $corner [sta::worst_slack -min -corner $corner]"
}

# a net with two or more pins and no wire has not been routed
set signal_nets 0
set unrouted_nets 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    incr signal_nets
    if {[$net getWire] eq "NULL"} {
        incr unrouted_nets
    }
}
puts $report "signal_nets $signal_nets"
puts $report "unrouted_nets $unrouted_nets"
close $report

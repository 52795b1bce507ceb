# Sign-off figures of the routed trim_reg, run inside the ORFS environment (make run)

# Corners, routed database and its parasitics
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]

set lines {}
foreach corner {slow fast} {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    if {$setup > 1e6 || $hold > 1e6} {
        error "no timed path at the $corner corner"
    }
    puts "$corner corner: setup slack $setup ns, hold slack $hold ns"
    report_checks -path_delay min_max -corner $corner -format full_clock_expanded
    lappend lines [format "slack_%s_ns = %.4f" $corner [expr {min($setup, $hold)}]]
}

# Violations: the router's DRC, the KLayout deck's on the final GDS, antennas, unrouted nets
proc count_in {file pattern} {
    if {![file exists $file]} {
        error "no report $file"
    }
    set handle [open $file]
    set count [regexp -all -line $pattern [read $handle]]
    close $handle
    return $count
}
set drc [count_in $::env(REPORTS_DIR)/5_route_drc.rpt {^\s*violation type}]
set klayout [count_in $::env(REPORTS_DIR)/6_drc.lyrdb {<item>}]
set antennas [check_antennas]
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} { continue }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "violations: routing DRC $drc, KLayout DRC $klayout, antenna $antennas, unrouted nets $unrouted"
lappend lines "violations = [expr {$drc + $klayout + $antennas + $unrouted}]"

set handle [open $::env(FIGURES) w]
puts $handle [join $lines "\n"]
close $handle

# Routing and timing figures of the routed sequencer at both Liberty corners

set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Route violations
# The detailed router leaves its last violations as DRC markers in the database.
# A signal net without wires counts too, since an open net leaves no marker.
set block [ord::get_db_block]
set markers [$block findMarkerCategory DRC]
if { $markers == "NULL" } {
    error "6_final.odb holds no detailed-route markers"
}
set violations [$markers getMarkerCount]
foreach net [$block getNets] {
    if { [$net getSigType] in {POWER GROUND} } {
        continue
    }
    if { [llength [$net getITerms]] + [llength [$net getBTerms]] > 1 && [$net getWire] == "NULL" } {
        puts "unrouted net [$net getName]"
        incr violations
    }
}

# Worst slack over both corners
set setup_slack 1e30
set hold_slack 1e30
foreach corner {slow fast} {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    set setup_slack [expr { min($setup_slack, $setup) }]
    set hold_slack [expr { min($hold_slack, $hold) }]
}
if { $setup_slack > 1e3 || $hold_slack > 1e3 } {
    error "no constrained path"
}

# Derate as applied
# The worst paths are timed again with the derate lifted, and the ratio of arrivals is taken.
proc worst_arrival { delay corner } {
    set path_end [lindex [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1] 0]
    if { $path_end == "" } {
        error "no $delay path at $corner"
    }
    return [$path_end data_arrival_time]
}
set late [worst_arrival max slow]
set early [worst_arrival min fast]
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set late_pct [expr { 100.0 * ($late / [worst_arrival max slow] - 1.0) }]
set early_pct [expr { 100.0 * (1.0 - $early / [worst_arrival min fast]) }]

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" $setup_slack]
puts [format "hold_slack_ns = %.3f" $hold_slack]
puts [format "derate_pct = %.2f" [expr { min($late_pct, $early_pct) }]]

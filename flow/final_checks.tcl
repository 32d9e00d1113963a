# LOAD
define_corners slow fast
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(BLOCK_SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK
proc figure {name value} {
    puts "figure $name $value"
}
figure setup_slack_ns [sta::worst_slack -max -corner slow]
figure hold_slack_ns [sta::worst_slack -min -corner fast]
figure setup_slack_fast_ns [sta::worst_slack -max -corner fast]
figure hold_slack_slow_ns [sta::worst_slack -min -corner slow]
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

# CLOCK CROSSINGS
# Every path between the clocks must end at the first flop of a synchroniser or at count_q.
set crossing_pattern {^(gate_sync\[0\]|osc_reset\[[01]\]|ack_sync\[0\]|ready_sync\[0\]|count_q\[[0-9]+\])\$}
set crossings 0
set crossings_other 0
foreach {from to} {clk_ref osc_clk osc_clk clk_ref} {
    foreach end [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] \
                     -path_delay max -group_path_count 10000 -endpoint_path_count 1] {
        set pin [get_full_name [[$end path] pin]]
        incr crossings
        if {![regexp $crossing_pattern $pin]} {
            incr crossings_other
            puts "crossing outside a synchroniser: $from to $to at $pin"
        }
        puts "crossing $from $to $pin slack [format %.3f [expr {[$end slack] * 1e9}]] ns"
    }
}
figure crossing_endpoints $crossings
figure crossing_endpoints_other $crossings_other

# ELECTRICAL
# The fanout count crashes openroad unless a fanout report has run first in the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure slew_violations [sta::max_slew_violation_count]
figure cap_violations [sta::max_capacitance_violation_count]
figure fanout_violations [sta::max_fanout_violation_count]
figure antenna_violations [check_antennas]

# SIZE
set block [ord::get_db_block]
set cells 0
set area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ne "CORE" || [string match sg13g2_fill_* [$master getName]]} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set core [$block getCoreArea]
figure cells $cells
figure core_utilisation_pct [expr {100.0 * $area / ([$core dx] * [$core dy])}]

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

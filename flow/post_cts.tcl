# Port budgets count from the tree's mean arrival, so the SDC is read again once the tree
# exists, and timing is repaired here in place of the stock repair.
set ::clock_tree_built 1
source $::env(BLOCK_SDC_FILE)

# The SDC's loads count only once parasitics are estimated again.
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

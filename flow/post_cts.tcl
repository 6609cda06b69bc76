# port budgets after the tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# A set_load after the parasitics is timed wrongly until they are made again, so the estimate is repeated.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose

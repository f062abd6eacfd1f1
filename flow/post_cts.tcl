# port budgets count from the built tree
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
# loads set after the parasitics are timed only once these are estimated again
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose

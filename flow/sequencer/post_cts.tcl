# The port budgets count from the tree's mean arrival, which exists only now,
# so the constraints are read again before the timing repair that the flow skipped.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

# Timing repair after the clock tree

# Repair here instead of in the stock step, so that the port budgets are
# applied with the propagated clock of the built tree.
set ::clock_tree_built 1
read_sdc $::env(BEAM_SDC)
repair_timing_helper
detailed_placement

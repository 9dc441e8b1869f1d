# The flow's own repair after the tree is skipped. Timing is repaired here against the propagated clock.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement

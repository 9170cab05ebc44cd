# Timing repair on the built tree

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# The SDC sets the port loads again, and OpenSTA times a load set after the
# parasitics wrongly until they are estimated again.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose

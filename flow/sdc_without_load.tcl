# The sequencer's constraints read without their output load, for the views and their check
#
# The constraints' 0.02 pF on every output sizes the flow's output buffers. A set_load that follows
# the constraints does not lower that load in OpenROAD (seen with 0.001 pF and 0 on busy), so
# set_load is held off while they are read, and the caller sets the load it needs.

rename set_load sequencer_set_load
proc set_load {args} {}
source $::env(SEQUENCER_SDC)
rename set_load {}
rename sequencer_set_load set_load

# Liberty abstract of the routed sequencer at one corner of the flow
#
# write_timing_model takes each clk-to-output delay as the largest arrival over every corner that
# is loaded, and the nominal voltage and temperature from the first library read, so each corner is
# written in a run of its own, with that corner's library alone. Its clk-to-output delay includes
# any load set on an output, and its table adds the chip's load to that delay, so the constraints
# are read without their output load (flow/sdc_without_load.tcl).

set folder $::env(TIMING_MODEL_DIR)
set corner $::env(TIMING_MODEL_CORNER)
file mkdir $folder

foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source [file dirname [info script]]/../flow/sdc_without_load.tcl

write_timing_model -library_name sequencer_$corner -cell_name sequencer $folder/sequencer_$corner.lib

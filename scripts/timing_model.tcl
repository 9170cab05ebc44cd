# Liberty abstract of the routed sequencer at every corner of the flow

set folder $::env(TIMING_MODEL_DIR)
file mkdir $folder

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

foreach corner $::env(CORNERS) {
    write_timing_model -scene $corner -library_name sequencer_$corner -cell_name sequencer \
        $folder/sequencer_$corner.lib
}

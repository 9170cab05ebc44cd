# Routed sequencer read back at every corner of the flow

set figures $::env(SEQUENCER_FIGURES)
file mkdir $figures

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
write_sdc -no_timestamp $figures/applied.sdc

foreach corner $::env(CORNERS) {
    report_checks -path_delay max -scenes $corner -format full_clock -digits 4 > $figures/setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -format full_clock -digits 4 > $figures/hold_$corner.rpt
}

drt::check_drc -output_file $figures/drc.rpt

# The routed sequencer at one corner of the flow, read alone: the arrival of each edge of busy and
# valid after clk's rising edge, for the macro's views to be compared with. The views' timing model
# leaves out the constraints' port delays and on-chip derating, so the derating is set to 1 here, and
# both outputs carry the load at which the comparison reads the views, in place of the constraints'.

set corner $::env(VIEWS_CORNER)
set folder $::env(VIEWS_REPORTS)
file mkdir $folder

set libraries $::env([string toupper $corner]_LIB_FILES)
foreach library $libraries {
    read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source [file dirname [info script]]/../sdc_without_load.tcl
set_timing_derate -early 1.0
set_timing_derate -late 1.0
set_load $::env(VIEWS_LOAD_PF) [get_ports {busy valid}]

set file [open $folder/libraries.txt w]
puts $file [join $libraries "\n"]
close $file
foreach port {busy valid} {
    foreach edge {rise fall} {
        report_checks -path_delay max -from [get_clocks clk] -${edge}_to [get_ports $port] -format full \
            -digits 4 > $folder/${port}_${edge}.rpt
    }
}

# Routed chip top read back at every corner of the flow

set figures $::env(CHIP_TOP_FIGURES)
file mkdir $figures

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(RESULTS_DIR)/6_final.sdc
write_sdc -no_timestamp $figures/applied.sdc

# Timing
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -scenes $corner -format full_clock -digits 4 > $figures/setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -format full_clock -digits 4 > $figures/hold_$corner.rpt
}

# Routing
drt::check_drc -output_file $figures/drc.rpt
set antenna_nets [check_antennas -report_file $figures/antenna.rpt]

# Macro outline and pins, the net on each supply pin, and the grid
# check_power_grid fails on a net with a floating shape or with an instance
# pin, the macro's included, that the grid does not reach.
set block [ord::get_db_block]
set column [$block findInst column]
set outline [$column getBBox]
if {[$column getOrient] ne "R0"} {
    utl::error FLW 904 "the column is placed [$column getOrient], the pin list assumes R0"
}
lassign [$column getOrigin] origin_x origin_y
proc um {value} {
    return [ord::dbu_to_microns $value]
}

set file [open $figures/macro.txt w]
puts $file "outline [um [$outline xMin]] [um [$outline yMin]] [um [$outline xMax]] [um [$outline yMax]]"
foreach iterm [$column getITerms] {
    set mterm [$iterm getMTerm]
    set net [$iterm getNet]
    set net_name [expr {$net eq "NULL" ? "-" : [$net getName]}]
    foreach mpin [$mterm getMPins] {
        foreach box [$mpin getGeometry] {
            puts $file "pin [$mterm getName] $net_name [[$box getTechLayer] getName]\
                [um [expr {[$box xMin] + $origin_x}]] [um [expr {[$box yMin] + $origin_y}]]\
                [um [expr {[$box xMax] + $origin_x}]] [um [expr {[$box yMax] + $origin_y}]]"
        }
    }
    if {[$mterm getSigType] in {POWER GROUND}} {
        puts $file "supply [$mterm getName] $net_name"
    }
}
foreach net {VDD VSS} {
    set status [expr {[catch {check_power_grid -net $net}] ? "failed" : "connected"}]
    puts $file "grid $net $status"
}
puts $file "antenna_nets $antenna_nets"
close $file

# Pins of the chip top, each facing its macro pin

set block [ord::get_db_block]
set die [$block getDieArea]
set right [ord::dbu_to_microns [$die xMax]]
set top [ord::dbu_to_microns [$die yMax]]

# Clock, reset, request and status by the bottom edge, left of the macro's
# own logic pins so that the flops sit between
set x 40.25
foreach pin {clk rst_n wake_req valid busy} {
    place_pin -pin_name $pin -layer met2 -location [list $x 0.0] -pin_size {0.28 0.8} -force_to_die_boundary
    set x [expr {$x + 2.76}]
}

# Analog pins
# pd rows are 15 um apart on the macro's right edge. The references enter its
# top edge and out leaves its bottom edge, both on met2 at the die's edge.
# Each pin takes the met3 track nearest to its row.
for {set row 0} {$row < 16} {incr row} {
    set y [expr {0.34 + 0.68 * round((359.89 + 15.0 * $row - 0.34) / 0.68)}]
    place_pin -pin_name "pd\[$row\]" -layer met3 -location [list $right $y] -pin_size {0.8 0.3} -force_to_die_boundary
}
foreach {pin x} {vrdrl 67.85 vrdrh 69.23 vrst 70.61} {
    place_pin -pin_name $pin -layer met2 -location [list $x $top] -pin_size {0.28 0.8} -force_to_die_boundary
}
place_pin -pin_name out -layer met2 -location {151.11 0.0} -pin_size {0.28 0.8} -force_to_die_boundary

# Pins of the sequencer block, all on met2

# The strobes leave by the top edge toward the column's shifters, left to
# right in the order that the shifters' inputs take, three met2 tracks apart.
set top [ord::dbu_to_microns [[[ord::get_db_block] getDieArea] yMax]]
set strobes {en cl rz rr rs s2 s1 rdr}
for {set row 0} {$row < 16} {incr row} {
    lappend strobes "sel\[$row\]"
}

set x 2.99
foreach pin $strobes {
    place_pin -pin_name $pin -layer met2 -location [list $x $top] -pin_size {0.28 0.8} -force_to_die_boundary
    set x [expr {$x + 1.38}]
}

# Clock, reset, request and status by the bottom edge
set x 24.15
foreach pin {clk rst_n wake_req valid busy} {
    place_pin -pin_name $pin -layer met2 -location [list $x 0.0] -pin_size {0.28 0.8} -force_to_die_boundary
    set x [expr {$x + 4.14}]
}

# Supply taps of the macro
# The macro's vddl and vss pins are met3 bars that end at its top edge, inside
# an obstruction on every layer, so the grid cannot reach them from above. Each
# bar is carried up on met3 to the first met5 stripe of its net beyond the
# macro and dropped there through a via stack.

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set met3 [$tech findLayer met3]
set met4 [$tech findLayer met4]
set met5 [$tech findLayer met5]
set via34 [$tech findVia M3M4_PR]
set via45 [$tech findVia M4M5_PR]
set column [$block findInst column]
set pad [ord::microns_to_dbu 0.6]

foreach {pin net_name} {vddl VDD vss VSS} {
    set net [$block findNet $net_name]
    set bar [[$column findITerm $pin] getBBox]
    set x [expr {([$bar xMin] + [$bar xMax]) / 2}]

    # Nearest stripe above the bar
    set stripe {}
    foreach wire [$net getSWires] {
        foreach box [$wire getWires] {
            if {[$box getTechLayer] ne $met5 || [$box yMin] < [$bar yMax]} continue
            if {[$box xMin] > $x || [$box xMax] < $x} continue
            if {$stripe eq {} || [$box yMin] < [$stripe yMin]} {
                set stripe $box
            }
        }
    }
    if {$stripe eq {}} {
        utl::error FLW 901 "no met5 stripe of $net_name above the macro's $pin pin"
    }
    set y [expr {([$stripe yMin] + [$stripe yMax]) / 2}]

    # Bar extension and via stack
    set tap [odb::dbSWire_create $net ROUTED]
    odb::dbSBox_create $tap $met3 [$bar xMin] [$bar yMax] [$bar xMax] [$stripe yMax] STRIPE
    odb::dbSBox_create $tap $met4 [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}] STRIPE
    odb::dbSBox_create $tap $via34 $x $y STRIPE
    odb::dbSBox_create $tap $via45 $x $y STRIPE
    utl::info FLW 902 "macro pin $pin tapped to $net_name at [ord::dbu_to_microns $y] um"
}

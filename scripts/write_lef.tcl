# Magic batch script for the macro's LEF abstract, run by write_lef.py

set gds $::env(LEF_GDS)
set cell $::env(LEF_CELL)
set table $::env(LEF_PINS)
set lef $::env(LEF_OUT)

gds read $gds
load $cell
select top cell
port makeall

# Port class and use from the pin table
set classes {input input output output inout bidirectional}
set handle [open $table r]
while {[gets $handle line] >= 0} {
    if {[string match "#*" $line] || [string trim $line] eq ""} {
        continue
    }
    lassign [split $line "\t"] name direction use side
    port $name class [dict get $classes $direction]
    port $name use $use
}
close $handle

lef write $lef -hide
quit -noprompt

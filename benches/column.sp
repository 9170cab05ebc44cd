* burstpixelcolumn column bench: one wake, sixteen rows from 1 pA to 1 uA, back to sleep
.include column_fixture.sp
.param vdd=5 vddl=1.8 vrst=4.5 vrdrl=2.2 twake=1u dark=0

* photocurrents from 1 pA to 1 uA in 0.4-decade steps, row 0 darkest
Iph0 pd0 phgnd {1p*(1-dark)}
Iph1 pd1 phgnd {1p*10**0.4}
Iph2 pd2 phgnd {1p*10**0.8}
Iph3 pd3 phgnd {1p*10**1.2}
Iph4 pd4 phgnd {1p*10**1.6}
Iph5 pd5 phgnd {1p*10**2.0}
Iph6 pd6 phgnd {1p*10**2.4}
Iph7 pd7 phgnd {1p*10**2.8}
Iph8 pd8 phgnd {1p*10**3.2}
Iph9 pd9 phgnd {1p*10**3.6}
Iph10 pd10 phgnd {1p*10**4.0}
Iph11 pd11 phgnd {1p*10**4.4}
Iph12 pd12 phgnd {1p*10**4.8}
Iph13 pd13 phgnd {1p*10**5.2}
Iph14 pd14 phgnd {1p*10**5.6}
Iph15 pd15 phgnd {1p*10**6.0}

* sample capacitors and the OTA input start empty
* The wake bench starts them at vdd as well, and reads the checkerboard and the uniform images.
.ic v(xcolumn.xcore.xsampler.cs)=0 v(xcolumn.xcore.xsampler.cr)=0 v(xcolumn.xcore.ota_in)=0

.control
set wr_vecnames
set wr_singlescale
save out valid busy en wake_req rdr vrdrl vddl xcolumn.xcore.xsampler.cs vdd#branch vrdrh#branch vrdrl#branch vrst#branch vph#branch
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

tran 5n 34u
let isupply = -(i(vdd) + i(vrdrh) + i(vrdrl) + i(vrst)) - i(vph)
let cs = v(xcolumn.xcore.xsampler.cs)
linearize out valid busy en wake_req rdr vrdrl vddl isupply cs pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata column_ramp.dat out valid busy en wake_req rdr vrdrl vddl isupply cs pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

* row 0 dark, up to the close of its valid window
alterparam dark=1
reset
tran 5n 6u
linearize out valid wake_req vrdrl vddl pd0
wrdata column_dark.dat out valid wake_req vrdrl vddl pd0
.endc
.end

* burstpixelcolumn column bench: one wake, sixteen rows from 1 pA to 1 uA, back to sleep
.include column_fixture.sp
.param vdd=5 vddl=1.8 vrst=4.5 vrdrl=2.2 twake=1u ichigh=0 dark=0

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

* sample capacitors and the OTA input start at a rail
.ic v(xcore.xsampler.cs)={ichigh*vdd} v(xcore.xsampler.cr)={ichigh*vdd} v(xcore.ota_in)={ichigh*vdd}

.control
set wr_vecnames
set wr_singlescale
save out valid busy en wake_req rdr vrdrl vddl xcore.xsampler.cs vdd#branch vrdrh#branch vrdrl#branch vrst#branch vph#branch

* Cs, Cr and ota_in from 0 V
tran 5n 34u
let isupply = -(i(vdd) + i(vrdrh) + i(vrdrl) + i(vrst)) - i(vph)
let cs = v(xcore.xsampler.cs)
linearize out valid busy en wake_req rdr vrdrl vddl isupply cs
wrdata column_ic0.dat out valid busy en wake_req rdr vrdrl vddl isupply cs

* from vdd
alterparam ichigh=1
reset
tran 5n 34u
let isupply = -(i(vdd) + i(vrdrh) + i(vrdrl) + i(vrst)) - i(vph)
let cs = v(xcore.xsampler.cs)
linearize out valid busy en wake_req rdr vrdrl vddl isupply cs
wrdata column_icvdd.dat out valid busy en wake_req rdr vrdrl vddl isupply cs

* row 0 dark
alterparam ichigh=0
alterparam dark=1
reset
tran 5n 34u
let isupply = -(i(vdd) + i(vrdrh) + i(vrdrl) + i(vrst)) - i(vph)
let cs = v(xcore.xsampler.cs)
linearize out valid busy en wake_req rdr vrdrl vddl isupply cs
wrdata column_dark.dat out valid busy en wake_req rdr vrdrl vddl isupply cs
.endc
.end

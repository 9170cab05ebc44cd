* burstpixelcolumn column bench: one wake, sixteen rows from 1 pA to 1 uA, back to sleep, and a checkerboard
.include column_fixture.sp
.param vdd=5 vddl=1.8 vrst=4.5 vrdrl=2.2 twake=1u ichigh=0 dark=0 ramp=1 ieven=1p iodd=1u

* photocurrents from 1 pA to 1 uA in 0.4-decade steps, row 0 darkest, or with ramp=0 ieven and iodd
* in alternate rows
Iph0 pd0 phgnd {ramp ? 1p*(1-dark) : ieven}
Iph1 pd1 phgnd {ramp ? 1p*10**0.4 : iodd}
Iph2 pd2 phgnd {ramp ? 1p*10**0.8 : ieven}
Iph3 pd3 phgnd {ramp ? 1p*10**1.2 : iodd}
Iph4 pd4 phgnd {ramp ? 1p*10**1.6 : ieven}
Iph5 pd5 phgnd {ramp ? 1p*10**2.0 : iodd}
Iph6 pd6 phgnd {ramp ? 1p*10**2.4 : ieven}
Iph7 pd7 phgnd {ramp ? 1p*10**2.8 : iodd}
Iph8 pd8 phgnd {ramp ? 1p*10**3.2 : ieven}
Iph9 pd9 phgnd {ramp ? 1p*10**3.6 : iodd}
Iph10 pd10 phgnd {ramp ? 1p*10**4.0 : ieven}
Iph11 pd11 phgnd {ramp ? 1p*10**4.4 : iodd}
Iph12 pd12 phgnd {ramp ? 1p*10**4.8 : ieven}
Iph13 pd13 phgnd {ramp ? 1p*10**5.2 : iodd}
Iph14 pd14 phgnd {ramp ? 1p*10**5.6 : ieven}
Iph15 pd15 phgnd {ramp ? 1p*10**6.0 : iodd}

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

* row 0 dark, up to the close of its valid window
alterparam ichigh=0
alterparam dark=1
reset
tran 5n 6u
let isupply = -(i(vdd) + i(vrdrh) + i(vrdrl) + i(vrst)) - i(vph)
let cs = v(xcore.xsampler.cs)
linearize out valid busy en wake_req rdr vrdrl vddl isupply cs
wrdata column_dark.dat out valid busy en wake_req rdr vrdrl vddl isupply cs

* checkerboard, row 0 at 1 pA, then uniform reads at 1 pA and at 1 uA
* These three stop once row 15's valid window has closed.
alterparam dark=0
alterparam ramp=0
reset
tran 5n 32.8u
linearize out valid vrdrl vddl
wrdata column_checker.dat out valid vrdrl vddl

alterparam iodd=1p
reset
tran 5n 32.8u
linearize out valid vrdrl vddl
wrdata column_uniform_1p.dat out valid vrdrl vddl

alterparam ieven=1u
alterparam iodd=1u
reset
tran 5n 32.8u
linearize out valid vrdrl vddl
wrdata column_uniform_1u.dat out valid vrdrl vddl
.endc
.end

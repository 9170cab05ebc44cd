* burstpixelcolumn mismatch bench: one column at 1 pA, 1 nA and 1 uA, signal and corrected samples
.include column_fixture.sp
.param vdd=5 vddl=1.8 vrst=4.5 vrdrl=2.2 twake=0.4u iph=1p
.param mc_mm_switch=1

Iph0 pd0 phgnd {iph}
Iph1 pd1 phgnd {iph}
Iph2 pd2 phgnd {iph}
Iph3 pd3 phgnd {iph}
Iph4 pd4 phgnd {iph}
Iph5 pd5 phgnd {iph}
Iph6 pd6 phgnd {iph}
Iph7 pd7 phgnd {iph}
Iph8 pd8 phgnd {iph}
Iph9 pd9 phgnd {iph}
Iph10 pd10 phgnd {iph}
Iph11 pd11 phgnd {iph}
Iph12 pd12 phgnd {iph}
Iph13 pd13 phgnd {iph}
Iph14 pd14 phgnd {iph}
Iph15 pd15 phgnd {iph}

* sample capacitors and the OTA input start empty
* In sleep they float on leakage alone, and in one mismatch sample at ss_cold the operating point
* then failed and fell back to a transient start that left every 1 pA sense node 0.17 V low.
.ic v(xcolumn.xcore.xsampler.cs)=0 v(xcolumn.xcore.xsampler.cr)=0 v(xcolumn.xcore.ota_in)=0

* Every transient stops once row 15's valid window has closed.
.control
set wr_vecnames
set wr_singlescale
save out valid wake_req rdr vrdrl vddl xcolumn.xcore.xsampler.cs
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

tran 5n 32.4u
let cs = v(xcolumn.xcore.xsampler.cs)
linearize out valid wake_req rdr vrdrl vddl cs pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata mc_1p.dat out valid wake_req rdr vrdrl vddl cs pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

alterparam iph=1n
reset
tran 5n 32.4u
let cs = v(xcolumn.xcore.xsampler.cs)
linearize out valid wake_req rdr vrdrl vddl cs pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata mc_1n.dat out valid wake_req rdr vrdrl vddl cs pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

alterparam iph=1u
reset
tran 5n 32.4u
let cs = v(xcolumn.xcore.xsampler.cs)
linearize out valid wake_req rdr vrdrl vddl cs pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata mc_1u.dat out valid wake_req rdr vrdrl vddl cs pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
.endc
.end

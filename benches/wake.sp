* burstpixelcolumn wake bench: from power-down to the first valid sample with every pixel at 1 nA, 1 pA and 1 uA, and a checkerboard
.include column_fixture.sp
.param vdd=5 vddl=1.8 vrst=4.5 vrdrl=2.2 twake=1u ichigh=1 ieven=1n iodd=1n

* ieven in the even rows, iodd in the odd ones
Iph0 pd0 phgnd {ieven}
Iph1 pd1 phgnd {iodd}
Iph2 pd2 phgnd {ieven}
Iph3 pd3 phgnd {iodd}
Iph4 pd4 phgnd {ieven}
Iph5 pd5 phgnd {iodd}
Iph6 pd6 phgnd {ieven}
Iph7 pd7 phgnd {iodd}
Iph8 pd8 phgnd {ieven}
Iph9 pd9 phgnd {iodd}
Iph10 pd10 phgnd {ieven}
Iph11 pd11 phgnd {iodd}
Iph12 pd12 phgnd {ieven}
Iph13 pd13 phgnd {iodd}
Iph14 pd14 phgnd {ieven}
Iph15 pd15 phgnd {iodd}

* sample capacitors and the OTA input start at a rail
.ic v(xcolumn.xcore.xsampler.cs)={ichigh*vdd} v(xcolumn.xcore.xsampler.cr)={ichigh*vdd} v(xcolumn.xcore.ota_in)={ichigh*vdd}

* The reads after the first stop once row 15's valid window has closed.
.control
set wr_vecnames
set wr_singlescale
save out valid wake_req vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

* 1 nA, Cs, Cr and ota_in from vdd
tran 5n 33u
linearize out valid wake_req vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata wake_uniform_1n.dat out valid wake_req vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

* 1 pA from 0 V, where a kick onto a sense node before s1 has not decayed
alterparam ichigh=0
alterparam ieven=1p
alterparam iodd=1p
reset
tran 5n 32.8u
linearize out valid wake_req vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata wake_uniform_1p.dat out valid wake_req vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

* checkerboard, row 0 at 1 pA
alterparam iodd=1u
reset
tran 5n 32.8u
linearize out valid wake_req vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata wake_checker.dat out valid wake_req vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

* 1 uA, where row 0's Cr starts furthest from its reference level
alterparam ieven=1u
reset
tran 5n 32.8u
linearize out valid wake_req vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata wake_uniform_1u.dat out valid wake_req vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
.endc
.end

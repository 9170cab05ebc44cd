* burstpixelcolumn wake bench: from power-down to the first valid sample, every pixel at 1 nA, then at 1 pA
.include column_fixture.sp
.param vdd=5 vddl=1.8 vrst=4.5 vrdrl=2.2 twake=1u ichigh=0 iph=1n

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

* sample capacitors and the OTA input start at a rail
.ic v(xcore.xsampler.cs)={ichigh*vdd} v(xcore.xsampler.cr)={ichigh*vdd} v(xcore.ota_in)={ichigh*vdd}

.control
set wr_vecnames
set wr_singlescale
save out valid wake_req vrdrl vddl

* Cs, Cr and ota_in from 0 V
tran 5n 33u
linearize out valid wake_req vrdrl vddl
wrdata wake_ic0.dat out valid wake_req vrdrl vddl

* from vdd
alterparam ichigh=1
reset
tran 5n 33u
linearize out valid wake_req vrdrl vddl
wrdata wake_icvdd.dat out valid wake_req vrdrl vddl

* every pixel at 1 pA, where a kick onto a sense node before s1 has not decayed
alterparam ichigh=0
alterparam iph=1p
reset
tran 5n 33u
linearize out valid wake_req vrdrl vddl
wrdata wake_1p.dat out valid wake_req vrdrl vddl
.endc
.end

* burstpixelcolumn wake bench: from power-down to the first valid sample, every pixel at 1 nA
.include column_fixture.sp
.param vdd=5 vddl=1.8 vrst=4.5 vrdrl=2.2 twake=1u ichigh=0

Iph0 pd0 phgnd 1n
Iph1 pd1 phgnd 1n
Iph2 pd2 phgnd 1n
Iph3 pd3 phgnd 1n
Iph4 pd4 phgnd 1n
Iph5 pd5 phgnd 1n
Iph6 pd6 phgnd 1n
Iph7 pd7 phgnd 1n
Iph8 pd8 phgnd 1n
Iph9 pd9 phgnd 1n
Iph10 pd10 phgnd 1n
Iph11 pd11 phgnd 1n
Iph12 pd12 phgnd 1n
Iph13 pd13 phgnd 1n
Iph14 pd14 phgnd 1n
Iph15 pd15 phgnd 1n

* sample capacitors and the OTA input start at a rail
.ic v(xcol.xcore.xsampler.cs)={ichigh*vdd} v(xcol.xcore.xsampler.cr)={ichigh*vdd} v(xcol.xcore.ota_in)={ichigh*vdd}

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
.endc
.end

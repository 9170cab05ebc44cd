* burstpixelcolumn drawn-column bench: row 0 at 1 pA and row 1 at 1 uA through the whole column, up to row 1's window
.include column_fixture.sp
.param vdd=5 vddl=1.8 vrst=4.5 vrdrl=2.2 twake=1u

Iph0 pd0 phgnd {1p}
Iph1 pd1 phgnd {1u}
Iph2 pd2 phgnd {1n}
Iph3 pd3 phgnd {1n}
Iph4 pd4 phgnd {1n}
Iph5 pd5 phgnd {1n}
Iph6 pd6 phgnd {1n}
Iph7 pd7 phgnd {1n}
Iph8 pd8 phgnd {1n}
Iph9 pd9 phgnd {1n}
Iph10 pd10 phgnd {1n}
Iph11 pd11 phgnd {1n}
Iph12 pd12 phgnd {1n}
Iph13 pd13 phgnd {1n}
Iph14 pd14 phgnd {1n}
Iph15 pd15 phgnd {1n}

.ic v(xcolumn.xcore.xsampler.cs)=0 v(xcolumn.xcore.xsampler.cr)=0 v(xcolumn.xcore.ota_in)=0

* The run ends once row 1's valid window has closed.
.control
set wr_vecnames
set wr_singlescale
save out valid wake_req vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
tran 5n 7.6u
linearize out valid wake_req vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata column_swing.dat out valid wake_req vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
.endc
.end

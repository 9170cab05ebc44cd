* burstpixelcolumn model bench: one burst of the whole column, eleven rows for the fit and the five check photocurrents between them
.include column_fixture.sp
* vdd, vddl and the other corner parameters come from the corner's header alone
.param vrst=4.5 vrdrl=2.2 twake=1u

* rows in photocurrent order, so that each row follows a dimmer one as in an image ramp
* The check rows (3 pA, 50 pA, 2 nA, 70 nA and 600 nA) lie at least 0.2 decades from every fit row.
.param i0=1e-12 i1=3e-12 i2=1e-11 i3=2.51e-11 i4=5e-11 i5=1e-10 i6=3.16e-10 i7=1e-09 i8=2e-09 i9=5.01e-09 i10=1.58e-08 i11=3.16e-08 i12=7e-08 i13=2e-07 i14=6e-07 i15=1e-06

Iph0 pd0 phgnd {i0}
Iph1 pd1 phgnd {i1}
Iph2 pd2 phgnd {i2}
Iph3 pd3 phgnd {i3}
Iph4 pd4 phgnd {i4}
Iph5 pd5 phgnd {i5}
Iph6 pd6 phgnd {i6}
Iph7 pd7 phgnd {i7}
Iph8 pd8 phgnd {i8}
Iph9 pd9 phgnd {i9}
Iph10 pd10 phgnd {i10}
Iph11 pd11 phgnd {i11}
Iph12 pd12 phgnd {i12}
Iph13 pd13 phgnd {i13}
Iph14 pd14 phgnd {i14}
Iph15 pd15 phgnd {i15}

* sample capacitors and the OTA input start empty
.ic v(xcolumn.xcore.xsampler.cs)=0 v(xcolumn.xcore.xsampler.cr)=0 v(xcolumn.xcore.ota_in)=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save out valid wake_req en rdr vrst vrdrh vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 vdd#branch vddl#branch vrdrh#branch vrdrl#branch vrst#branch vph#branch
tran 5n 34u
let isupply = -(i(vdd) + i(vrdrh) + i(vrdrl) + i(vrst)) - i(vph)
* The shifters draw vddl in spikes shorter than the 5 ns grid, so their charge is integrated before the grid is laid.
let vddl_charge = integ(-i(vddl))
linearize out valid wake_req en rdr vrst vrdrh vrdrl vddl isupply vddl_charge pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata model_burst.dat out valid wake_req en rdr vrst vrdrh vrdrl vddl isupply vddl_charge pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

* power-down: dark, reset released, no request
* A microsecond after a burst the column still draws many times its power-down current, because its floating
* nodes settle only by leakage, so power-down is taken from a run of its own that never wakes.
alterparam twake=1
alterparam i0=0
alterparam i1=0
alterparam i2=0
alterparam i3=0
alterparam i4=0
alterparam i5=0
alterparam i6=0
alterparam i7=0
alterparam i8=0
alterparam i9=0
alterparam i10=0
alterparam i11=0
alterparam i12=0
alterparam i13=0
alterparam i14=0
alterparam i15=0
reset
tran 5n 4u
let sleep_vdd = i(vdd)
let sleep_vddl = i(vddl)
let sleep_vrst = i(vrst)
let sleep_vrdrh = i(vrdrh)
let sleep_vrdrl = i(vrdrl)
wrdata model_sleep.dat out vddl wake_req en sleep_vdd sleep_vddl sleep_vrst sleep_vrdrh sleep_vrdrl
.endc
.end

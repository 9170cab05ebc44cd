* burstpixelcolumn model bench: the whole column read at sixteen photocurrents for the fit, then at
* the five check photocurrents, which the fit does not use
.include column_fixture.sp
* vdd, vddl and the other corner parameters come from the corner's header alone
.param vrst=4.5 vrdrl=2.2 twake=1u

* fit set, 1 pA to 1 uA in 0.4-decade steps, row 0 darkest
.param i0=1.0000e-12 i1=2.5119e-12 i2=6.3096e-12 i3=1.5849e-11 i4=3.9811e-11 i5=1.0000e-10 i6=2.5119e-10 i7=6.3096e-10
.param i8=1.5849e-09 i9=3.9811e-09 i10=1.0000e-08 i11=2.5119e-08 i12=6.3096e-08 i13=1.5849e-07 i14=3.9811e-07 i15=1.0000e-06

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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save out valid wake_req en rdr vrdrl vddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 vdd#branch vrdrh#branch vrdrl#branch vrst#branch vph#branch
tran 5n 34u
let isupply = -(i(vdd) + i(vrdrh) + i(vrdrl) + i(vrst)) - i(vph)
linearize out valid wake_req en rdr vrdrl vddl isupply pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata model_fit.dat out valid wake_req en rdr vrdrl vddl isupply pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15

* check set, each of the five in three row positions and 3 pA once more at row 15
alterparam i0=3e-12
alterparam i1=50e-12
alterparam i2=2e-9
alterparam i3=70e-9
alterparam i4=600e-9
alterparam i5=600e-9
alterparam i6=70e-9
alterparam i7=2e-9
alterparam i8=50e-12
alterparam i9=3e-12
alterparam i10=3e-12
alterparam i11=50e-12
alterparam i12=2e-9
alterparam i13=70e-9
alterparam i14=600e-9
alterparam i15=3e-12
reset
tran 5n 34u
let isupply = -(i(vdd) + i(vrdrh) + i(vrdrl) + i(vrst)) - i(vph)
linearize out valid wake_req en rdr vrdrl vddl isupply pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata model_check.dat out valid wake_req en rdr vrdrl vddl isupply pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
.endc
.end

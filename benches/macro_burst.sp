* burstpixelcolumn macro burst: the extracted macro through one whole burst and back to sleep
.include macro_fixture.sp
.param vdd=5 vddl=1.8 vrst=4.5 vrdrl=2.2 twake=1u

.control
set wr_vecnames
set wr_singlescale
save out valid busy wake_req vrdrl vddl vddl#branch pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
tran 5n 34u
* charge drawn from vddl, integrated on the simulator's own time points: the clock-edge spikes are
* narrower than the 5 ns to which the waveforms are resampled
let qvddl = integ(vddl#branch)
linearize out valid busy wake_req vrdrl vddl qvddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
wrdata macro_burst.dat out valid busy wake_req vrdrl vddl qvddl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
.endc
.end

* burstpixelcolumn model bench, the sequencer alone on kit cells: its vddl current in sleep and in the start of a burst
* vddl and the other corner parameters come from the corner's header alone
.param twake=1u
* The sequencer's kit cells switch within a tenth of a nanosecond of each other. With the default
* truncation-error tolerance, or with trtol=1 and the trapezoidal rule at ff_hot, the solver takes
* 0.1 to 0.2 ns steps across a gated-clock edge and a flip-flop's output flips on its falling edge,
* so the counter skips a cycle. Gear integration with trtol=1 steps through those edges correctly
* (design notes).
.option klu trtol=1 method=gear

Vddl vddl 0 {vddl}

* same clock, reset and request as the column fixture, each through a source resistance
Vclk clk_src 0 PULSE(0 {vddl} 50n 2n 2n 48n 100n)
Rclk clk_src clk 100
Vrst_n rst_src 0 PWL(0 0 300n 0 302n {vddl})
Rrst_n rst_src rst_n 100
Vwake wake_src 0 PWL(0 0 {twake} 0 {twake+2n} {vddl} {twake+1u} {vddl} {twake+1u+2n} 0)
Rwake wake_src wake_req 100

Xseq clk rst_n wake_req en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 rdr s1 s2 rs rr rz cl valid busy vddl 0 $SEQUENCER

* shifter inputs and their wiring
Cen en 0 20f
Csel0 sel0 0 20f
Csel1 sel1 0 20f
Csel2 sel2 0 20f
Csel3 sel3 0 20f
Csel4 sel4 0 20f
Csel5 sel5 0 20f
Csel6 sel6 0 20f
Csel7 sel7 0 20f
Csel8 sel8 0 20f
Csel9 sel9 0 20f
Csel10 sel10 0 20f
Csel11 sel11 0 20f
Csel12 sel12 0 20f
Csel13 sel13 0 20f
Csel14 sel14 0 20f
Csel15 sel15 0 20f
Crdr rdr 0 20f
Cs1 s1 0 20f
Cs2 s2 0 20f
Crs rs 0 20f
Crr rr 0 20f
Crz rz 0 20f
Ccl cl 0 20f
Cvalid valid 0 20f
Cbusy busy 0 20f

* The run ends just after row 1's rdr rises, so that it holds the settling period and one whole row period.
* The current is kept at every time point, because its spikes are shorter than any fixed step.
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save vddl rst_n wake_req en rdr vddl#branch
tran 5n 6u
let ilogic = -i(vddl)
wrdata model_logic.dat vddl rst_n wake_req en rdr ilogic
.endc
.end

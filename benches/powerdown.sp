* burstpixelcolumn power-down bench: the extracted macro dark, clock stopped and running
.include ../cells/pixel.sp
.include ../cells/column_sink.sp
.include ../cells/sampler.sp
.include ../cells/ota.sp
.include ../cells/clamp.sp
.include ../cells/bias.sp
.include ../cells/level_shifter.sp
.include ../cells/rdr_driver.sp
.include ../cells/driver.sp
.include ../cells/row_slice.sp
.include ../cells/core.sp
.include ../cells/column.sp
.include ../cells/burstpixelcolumn.sp
.param vdd=5.5 vddl=1.98 vrst=4.5 vrdrl=2.2 clock_runs=0 clock_edge=0.2n
* The sequencer's kit cells switch within a tenth of a nanosecond of each other. With the default
* truncation-error tolerance, or with trtol=1 and the trapezoidal rule at ff_hot, the solver takes
* 0.1 to 0.2 ns steps across a gated-clock edge and a flip-flop's output flips on its falling edge,
* so the counter skips a cycle. Gear integration with trtol=1 steps through those edges correctly
* (design notes).
.option klu trtol=1 method=gear

* supplies and fixed levels
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vrst vrst 0 {vrst}
Vrdrh vrdrh 0 {vdd}
Vrdrl vrdrl 0 {vrdrl}

* clock stopped low (the second run lets it run), reset released at 0.5 us, no request
* clk's edges: 0.2 ns as from a buf_2 of the chip's clock tree (the driving cell of the sequencer's
* constraints), or 2 ns for a slow clock net, through which the clock gate's input stage conducts
Vclk clk_src 0 PULSE(0 {vddl*clock_runs} 50n {clock_edge} {clock_edge} {50n-clock_edge} 100n)
Rclk clk_src clk 100
Vrst_n rst_src 0 PWL(0 0 0.5u 0 0.502u {vddl})
Rrst_n rst_src rst_n 100
Vwake wake_src 0 0
Rwake wake_src wake_req 100

Xmacro vdd 0 vddl vrst vrdrh vrdrl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 out clk rst_n wake_req valid busy burstpixelcolumn
Cout out 0 0.5p

* The clamp node, the OTA output and out float in sleep, where only leakage sets them. Without a
* starting level the operating point failed in two mismatch samples at ss_cold and fell back to a
* transient start. Each burst drives them before they are read. The column line is left free,
* because released from 0 V it leaks upward at ff_hot and kicks row 0's sense node by 0.07 mV.
.ic v(xmacro.xcolumn.xcore.hold)=0 v(xmacro.xcolumn.xcore.drive)=0 v(out)=0
Cvalid valid 0 20f
Cbusy busy 0 20f

* dark photodiodes: junction capacitance only
Cpd0 pd0 0 35f
Cpd1 pd1 0 35f
Cpd2 pd2 0 35f
Cpd3 pd3 0 35f
Cpd4 pd4 0 35f
Cpd5 pd5 0 35f
Cpd6 pd6 0 35f
Cpd7 pd7 0 35f
Cpd8 pd8 0 35f
Cpd9 pd9 0 35f
Cpd10 pd10 0 35f
Cpd11 pd11 0 35f
Cpd12 pd12 0 35f
Cpd13 pd13 0 35f
Cpd14 pd14 0 35f
Cpd15 pd15 0 35f

.control
save vdd#branch vddl#branch vrst#branch vrdrh#branch vrdrl#branch pd0 pd15
tran 5n 4u

* DC start: the dark sense nodes, the slowest nodes of the column, stay put before reset is released
let window = (time ge 0.1u) * (time le 0.45u)
let drift0 = vecmax(abs(v(pd0) - mean(v(pd0)*window)/mean(window))*window)
let drift15 = vecmax(abs(v(pd15) - mean(v(pd15)*window)/mean(window))*window)
let start_drift_mv = 1000*((drift0 + drift15 + abs(drift0 - drift15))/2)
* Each supply is averaged on its own and counted by magnitude, because vrdrl sinks what leaks
* from vrdrh through the RDR drivers.
meas tran i_vdd avg i(vdd) from=3u to=4u
meas tran i_vddl avg i(vddl) from=3u to=4u
meas tran i_vrst avg i(vrst) from=3u to=4u
meas tran i_vrdrh avg i(vrdrh) from=3u to=4u
meas tran i_vrdrl avg i(vrdrl) from=3u to=4u
let current_na = 1e9 * (abs(i_vdd) + abs(i_vddl) + abs(i_vrst) + abs(i_vrdrh) + abs(i_vrdrl))
print current_na
print start_drift_mv

* the same sleep with the 10 MHz clock running, which the sequencer's own clock gate holds back
alterparam clock_runs=1
reset
tran 5n 4u
meas tran clock_vdd avg i(vdd) from=3u to=4u
meas tran clock_vddl avg i(vddl) from=3u to=4u
meas tran clock_vrst avg i(vrst) from=3u to=4u
meas tran clock_vrdrh avg i(vrdrh) from=3u to=4u
meas tran clock_vrdrl avg i(vrdrl) from=3u to=4u
let sleep_clock_vddl_na = 1e9*abs(clock_vddl)
let sleep_clock_current_na = 1e9 * (abs(clock_vdd) + abs(clock_vddl) + abs(clock_vrst) + abs(clock_vrdrh) + abs(clock_vrdrl))
print sleep_clock_vddl_na
print sleep_clock_current_na

* and with 2 ns clock edges
alterparam clock_edge=2n
reset
tran 5n 4u
meas tran slow_vdd avg i(vdd) from=3u to=4u
meas tran slow_vddl avg i(vddl) from=3u to=4u
meas tran slow_vrst avg i(vrst) from=3u to=4u
meas tran slow_vrdrh avg i(vrdrh) from=3u to=4u
meas tran slow_vrdrl avg i(vrdrl) from=3u to=4u
let sleep_slow_clock_vddl_na = 1e9*abs(slow_vddl)
let sleep_slow_clock_current_na = 1e9 * (abs(slow_vdd) + abs(slow_vddl) + abs(slow_vrst) + abs(slow_vrdrh) + abs(slow_vrdrl))
print sleep_slow_clock_vddl_na
print sleep_slow_clock_current_na
.endc
.end

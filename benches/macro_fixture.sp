* Macro fixture: the extracted macro with its sequencer on the kit's cells, the sources and the photodiodes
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
.param vdd=5 vddl=1.8 vrst=4.5 vrdrl=2.2 twake=1u
* The sequencer's kit cells switch within a tenth of a nanosecond of each other. With the default
* truncation-error tolerance, or with trtol=1 and the trapezoidal rule at ff_hot, the solver takes
* 0.1 to 0.2 ns steps across a gated-clock edge and a flip-flop's output flips on its falling edge,
* so the counter skips a cycle. Gear integration with trtol=1 steps through those edges correctly
* (design notes).
.option klu trtol=1 method=gear

* supplies, and the fixed levels through the largest source impedance that the datasheet allows
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vrst vrst_source 0 {vrst}
Rrst vrst_source vrst 1k
Vrdrh vrdrh 0 {vdd}
Vrdrl vrdrl_source 0 {vrdrl}
Rrdrl vrdrl_source vrdrl 1k

* 10 MHz clock, reset and a request held for 1 us, each through a source resistance
Vclk clk_src 0 PULSE(0 {vddl} 50n 2n 2n 48n 100n)
Rclk clk_src clk 100
Vrst_n rst_src 0 PWL(0 0 300n 0 302n {vddl})
Rrst_n rst_src rst_n 100
Vwake wake_src 0 PWL(0 0 {twake} 0 {twake+2n} {vddl} {twake+1u} {vddl} {twake+1u+2n} 0)
Rwake wake_src wake_req 100

Xmacro vdd 0 vddl vrst vrdrh vrdrl pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 out clk rst_n wake_req valid busy burstpixelcolumn
Cout out 0 0.5p
Cvalid valid 0 20f
Cbusy busy 0 20f

* The clamp node, the OTA output and out float in sleep, where only leakage sets them.
.ic v(xmacro.xcolumn.xcore.hold)=0 v(xmacro.xcolumn.xcore.drive)=0 v(out)=0

* row 0 at 1 pA, row 1 at 1 uA, rows 2 to 15 in photocurrent order between them
Iph0 pd0 phgnd {1p}
Iph1 pd1 phgnd {1u}
Iph2 pd2 phgnd {2.51e-12}
Iph3 pd3 phgnd {6.54e-12}
Iph4 pd4 phgnd {1.7e-11}
Iph5 pd5 phgnd {4.43e-11}
Iph6 pd6 phgnd {1.15e-10}
Iph7 pd7 phgnd {3e-10}
Iph8 pd8 phgnd {7.8e-10}
Iph9 pd9 phgnd {2.03e-09}
Iph10 pd10 phgnd {5.29e-09}
Iph11 pd11 phgnd {1.38e-08}
Iph12 pd12 phgnd {3.58e-08}
Iph13 pd13 phgnd {9.32e-08}
Iph14 pd14 phgnd {2.42e-07}
Iph15 pd15 phgnd {6.31e-07}
Vph phgnd 0 0

* photodiode junctions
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

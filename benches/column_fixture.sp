* Column fixture shared by the column, wake and mc benches: supplies, clock, reset, request,
* the co-simulated sequencer, the column, a sampling load on out and the photodiode capacitances.
* The including deck adds the photocurrents, from pdN to phgnd.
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
.include sequencer_io.sp

* KLU cuts a burst's CPU time by about a seventh, with out within a microvolt of the default solver
.option klu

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

* sequencer and column
Xseq clk rst_n wake_req en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 rdr s1 s2 rs rr rz cl valid busy vddl 0 sequencer_io
Xcolumn vdd 0 vddl vrst vrdrh vrdrl en rdr s1 s2 rs rr rz cl out
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 column
Cout out 0 0.5p

* The clamp node, the OTA output and out float in sleep, where only leakage sets them. Without a
* starting level the operating point failed in two mismatch samples at ss_cold and fell back to a
* transient start. Each burst drives them before they are read. The column line is left free,
* because released from 0 V it leaks upward at ff_hot and kicks row 0's sense node by 0.07 mV.
.ic v(xcolumn.xcore.hold)=0 v(xcolumn.xcore.drive)=0 v(out)=0

* photodiode junctions; the photocurrents return through Vph so that they can be taken out of the supply current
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
Vph phgnd 0 0

* burstpixelcolumn swing bench: rows at 1 pA and 1 uA through the readout, and out with a sampling load
.include ../cells/pixel.sp
.include ../cells/column_sink.sp
.include ../cells/sampler.sp
.include ../cells/ota.sp
.include ../cells/clamp.sp
.include ../cells/driver.sp
.include ../cells/bias.sp
.include ../cells/level_shifter.sp
.include ../cells/rdr_driver.sp
.include ../cells/core.sp
.include sequencer_io.sp
.param vdd=5 vddl=1.8 vrst=4.5 vrdrl=2.2 twake=0.4u cload=1e-18 precharge_high=0
.option klu

* supplies and fixed levels
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vrst vrst 0 {vrst}
Vrdrh vrdrh 0 {vdd}
Vrdrl vrdrl 0 {vrdrl}
Vpre vpre 0 {precharge_high*vdd}

* clock, reset and request, each through a source resistance
Vclk clk_src 0 PULSE(0 {vddl} 50n 2n 2n 48n 100n)
Rclk clk_src clk 100
Vrst_n rst_src 0 PWL(0 0 300n 0 302n {vddl})
Rrst_n rst_src rst_n 100
Vwake wake_src 0 PWL(0 0 {twake} 0 {twake+2n} {vddl} {twake+1u} {vddl} {twake+1u+2n} 0)
Rwake wake_src wake_req 100

* The sequencer runs the whole burst, but only rows 0 and 1 have pixels, and the run ends once
* row 1's valid window has closed.
Xseq clk rst_n wake_req en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rdr s1 s2 rs rr rz cl valid busy vddl 0 sequencer_io

* shifters, RDR drivers, bias and sink as in the column
Xls_en en en_h en_hb vddl vdd 0 level_shifter
Xls_rdr rdr rdr_h rdr_hb vddl vdd 0 level_shifter
Xls_s1 s1 s1_h s1_hb vddl vdd 0 level_shifter
Xls_s2 s2 s2_h s2_hb vddl vdd 0 level_shifter
Xls_rs rs rs_h rs_hb vddl vdd 0 level_shifter
Xls_rr rr rr_h rr_hb vddl vdd 0 level_shifter
Xls_rz rz rz_h rz_hb vddl vdd 0 level_shifter
Xls_cl cl cl_h cl_hb vddl vdd 0 level_shifter
Xls_sel0 sel0 sel_h0 sel_hb0 vddl vdd 0 level_shifter
Xls_sel1 sel1 sel_h1 sel_hb1 vddl vdd 0 level_shifter
Xrdr0 sel_h0 rdr_h line0 vrdrh vrdrl 0 rdr_driver
Xrdr1 sel_h1 rdr_h line1 vrdrh vrdrl 0 rdr_driver
Xbias en_h en_hb iref_sink iref_ota iref_driver vdd 0 bias
Xsink col iref_sink en_h 0 column_sink

* row 0 in the core at 1 pA, row 1 at 1 uA, and the column line of sixteen pixels
Xcore vdd 0 vrst vrdrl line0 sel_h0 pd0 col iref_ota iref_driver en_h out
+ s1_h s1_hb s2_h s2_hb rs_h rs_hb rr_h rr_hb rz_h rz_hb cl_h cl_hb core
Xpixel1 vdd 0 vrst line1 sel_h1 pd1 col pixel
Iph0 pd0 0 1p
Cpd0 pd0 0 35f
Iph1 pd1 0 1u
Cpd1 pd1 0 35f
Cw_col col 0 30f

* sampling load
* A consumer's sampling capacitor, switched onto out while valid is high and precharged to vpre
* while cl is high, which is never at the same time.
Xls_valid valid valid_h valid_hb vddl vdd 0 level_shifter
XMsample_n out valid_h sample 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMsample_p out valid_hb sample vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMpre_n vpre cl_h sample 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XMpre_p vpre cl_hb sample vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Cload sample 0 {cload}
Cw_out out 0 20f

.control
set wr_vecnames
set wr_singlescale
save out valid wake_req vrdrl vddl rdr col pd0 pd1

* out unloaded
tran 5n 7u
linearize out valid wake_req vrdrl vddl rdr col pd0 pd1
wrdata swing_unloaded.dat out valid wake_req vrdrl vddl rdr col pd0 pd1

* 0.5 pF precharged to 0 V
alterparam cload=0.5p
reset
tran 5n 7u
linearize out valid wake_req vrdrl vddl pd0 pd1
wrdata swing_low.dat out valid wake_req vrdrl vddl pd0 pd1

* 0.5 pF precharged to vdd
alterparam precharge_high=1
reset
tran 5n 7u
linearize out valid wake_req vrdrl vddl pd0 pd1
wrdata swing_high.dat out valid wake_req vrdrl vddl pd0 pd1

* 1 pF precharged to vdd
alterparam cload=1p
reset
tran 5n 7u
linearize out valid wake_req vrdrl vddl pd0 pd1
wrdata swing_high_1p.dat out valid wake_req vrdrl vddl pd0 pd1

* 1 pF precharged to 0 V
alterparam precharge_high=0
reset
tran 5n 7u
linearize out valid wake_req vrdrl vddl pd0 pd1
wrdata swing_low_1p.dat out valid wake_req vrdrl vddl pd0 pd1
.endc
.end

* burstpixelcolumn swing bench: rows at 1 pA and 1 uA through the readout chain with bench strobes
.include ../cells/pixel.sp
.include ../cells/column_sink.sp
.include ../cells/sampler.sp
.include ../cells/ota.sp
.include ../cells/clamp.sp
.include ../cells/bias.sp
.include ../cells/level_shifter.sp
.include ../cells/rdr_driver.sp
.include ../cells/core.sp
.param vdd=5 vddl=1.8 vrst=4.5 vrdrl=2.2

* supplies and fixed levels
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vrst vrst 0 {vrst}
Vrdrh vrdrh 0 {vdd}
Vrdrl vrdrl 0 {vrdrl}

* Strobes follow the row table at 10 MHz: en at 0.2 us, 20 cycles of settling with s1, s2 and rz
* closed, row 0 from 2.2 us, row 1 from 4.0 us. Each comes through a gate-like source resistance.
Ven en_src 0 PWL(0 0 0.2u 0 0.202u {vddl} 6.7u {vddl} 6.702u 0)
Ren en_src en 2k
Vsel0 sel0_src 0 PWL(0 0 2.2u 0 2.202u {vddl} 3.5u {vddl} 3.502u 0)
Rsel0 sel0_src sel0 2k
Vsel1 sel1_src 0 PWL(0 0 4.0u 0 4.002u {vddl} 5.3u {vddl} 5.302u 0)
Rsel1 sel1_src sel1 2k
Vs1 s1_src 0 PWL(0 0 0.2u 0 0.202u {vddl} 2.2u {vddl} 2.202u 0 2.6u 0 2.602u {vddl} 2.9u {vddl} 2.902u 0 4.4u 0 4.402u {vddl} 4.7u {vddl} 4.702u 0)
Rs1 s1_src s1 2k
Vs2 s2_src 0 PWL(0 0 0.2u 0 0.202u {vddl} 2.2u {vddl} 2.202u 0 3.2u 0 3.202u {vddl} 3.4u {vddl} 3.402u 0 5.0u 0 5.002u {vddl} 5.2u {vddl} 5.202u 0)
Rs2 s2_src s2 2k
Vrz rz_src 0 PWL(0 0 0.2u 0 0.202u {vddl} 2.2u {vddl} 2.202u 0 3.0u 0 3.002u {vddl} 3.1u {vddl} 3.102u 0 4.8u 0 4.802u {vddl} 4.9u {vddl} 4.902u 0)
Rrz rz_src rz 2k
Vrdr rdr_src 0 PWL(0 0 3.0u 0 3.002u {vddl} 3.5u {vddl} 3.502u 0 4.8u 0 4.802u {vddl} 5.3u {vddl} 5.302u 0)
Rrdr rdr_src rdr 2k
Vcl cl_src 0 PWL(0 0 3.0u 0 3.002u {vddl} 3.6u {vddl} 3.602u 0 4.8u 0 4.802u {vddl} 5.4u {vddl} 5.402u 0)
Rcl cl_src cl 2k
Vrs rs_src 0 PWL(0 0 3.2u 0 3.202u {vddl} 3.7u {vddl} 3.702u 0 5.0u 0 5.002u {vddl} 5.5u {vddl} 5.502u 0)
Rrs rs_src rs 2k
Vrr rr_src 0 PWL(0 0 3.8u 0 3.802u {vddl} 4.8u {vddl} 4.802u 0 5.6u 0 5.602u {vddl} 6.6u {vddl} 6.602u 0)
Rrr rr_src rr 2k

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
Xbias en_h en_hb iref_sink iref_ota vdd 0 bias
Xsink col iref_sink en_h 0 column_sink

* row 0 in the core at 1 pA, row 1 at 1 uA, and the column line of sixteen pixels
Xcore vdd 0 vrst vrdrl line0 sel_h0 pd0 col iref_ota en_h out
+ s1_h s1_hb s2_h s2_hb rs_h rs_hb rr_h rr_hb rz_h rz_hb cl_h cl_hb core
Xpixel1 vdd 0 vrst line1 sel_h1 pd1 col pixel
Iph0 pd0 0 1p
Cpd0 pd0 0 35f
Iph1 pd1 0 1u
Cpd1 pd1 0 35f
Cw_col col 0 30f
Cout out 0 50f

.control
save out vrdrl
tran 5n 6.8u
* corrected level vrdrl - out near the end of each valid window
meas tran out_1p find v(out) at=4.75u
meas tran out_1u find v(out) at=6.55u
let corrected_swing_mv = 1000 * (out_1u - out_1p)
print corrected_swing_mv
.endc
.end

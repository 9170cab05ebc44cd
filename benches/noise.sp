* burstpixelcolumn temporal noise of one corrected sample, pieces from .noise
.include ../cells/pixel.sp
.include ../cells/sampler.sp
.include ../cells/ota.sp
.include ../cells/clamp.sp
.include ../cells/core.sp
.include ../cells/column_sink.sp
.include ../cells/bias.sp
.option sparse
.param vdd=5 vrst=4.5 vrdrl=2.2 iph=1p
.param rdr_low=0 s1_on=0 s2_on=0 rs_on=0 rr_on=0 cl_on=0
.param signal_level=1.2 reference_level=1.0 hold_level=2.0

* supplies, fixed levels and enables
Vdd vdd 0 {vdd}
Vrst vrst 0 {vrst}
Vrdrl vrdrl 0 {vrdrl}
Ven en 0 {vdd}
Ven_b en_b 0 0

* row 0 selected, its RDR line high or at vrdrl
Vsel sel 0 {vdd}
Vrdr rdr 0 {vdd - rdr_low*(vdd - vrdrl)}

* switch states
Vs1 s1 0 {vdd*s1_on}
Vs1_b s1_b 0 {vdd*(1 - s1_on)}
Vs2 s2 0 {vdd*s2_on}
Vs2_b s2_b 0 {vdd*(1 - s2_on)}
Vrs rs 0 {vdd*rs_on}
Vrs_b rs_b 0 {vdd*(1 - rs_on)}
Vrr rr 0 {vdd*rr_on}
Vrr_b rr_b 0 {vdd*(1 - rr_on)}
Vrz rz 0 0
Vrz_b rz_b 0 {vdd}
Vcl cl 0 {vdd*cl_on}
Vcl_b cl_b 0 {vdd*(1 - cl_on)}

* column
Xbias en en_b iref_sink iref_ota iref_driver vdd 0 bias
Vsink col sink_in 0
Xsink sink_in iref_sink en 0 column_sink
Xcore vdd 0 vrst vrdrl rdr sel pd col iref_ota iref_driver en out
+ s1 s1_b s2 s2_b rs rs_b rr rr_b rz rz_b cl cl_b core
Iph pd 0 dc {iph} ac 1
Cpd pd 0 35f
Cw_col col 0 30f
Cw_iref_sink iref_sink 0 10f
Cw_iref_ota iref_ota 0 10f
Cw_iref_driver iref_driver 0 10f
Cload out 0 0.5p

* The beta multiplier has a second operating point at zero current, so the operating point
* starts near the working one.
.nodeset v(xbias.vn)=0.6 v(xbias.vp)=3.9

* Nodes that only hold charge are given their level through 1 Tohm resistors without noise,
* which set the operating point and are open above 1 Hz.
Rsignal xcore.xsampler.cs signal_hold 1e12 noisy=0
Vsignal signal_hold 0 {signal_level}
Rreference xcore.xsampler.cr reference_hold 1e12 noisy=0
Vreference reference_hold 0 {reference_level}
Rinput xcore.ota_in input_hold 1e12 noisy=0
Vinput input_hold 0 {signal_level}
Rhold xcore.hold hold_hold 1e12 noisy=0
Vhold hold_hold 0 {hold_level}

* Test currents, 0 A and only switched on one at a time for an AC run. Each lies across the
* channel of the switches whose thermal noise the kit gets wrong, or into a node whose
* capacitance is wanted.
Itest_m1 rdr pd dc 0 ac 0
Itest_m3 xcore.xpixel.src col dc 0 ac 0
Itest_s1 col xcore.xsampler.cs dc 0 ac 0
Itest_s2 col xcore.xsampler.cr dc 0 ac 0
Itest_rs xcore.xsampler.cs xcore.ota_in dc 0 ac 0
Itest_rr xcore.xsampler.cr xcore.ota_in dc 0 ac 0
Itest_cl xcore.hold vrdrl dc 0 ac 0
Itest_input 0 xcore.ota_in dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

foreach current 1p 1n 1u
  alterparam iph=$current

  * signal sample: s1 closed, RDR high
  alterparam s1_on=1
  reset
  op
  print v(col) v(pd) i(Vsink) > signal_$current.op
  noise v(xcore.xsampler.cs) Iph dec 20 0.01 1e11 1
  print all > signal_$current.noise
  foreach test m3 s1
    alter iph acmag = 0
    alter itest_$test acmag = 1
    ac dec 20 0.01 1e11
    wrdata signal_$current_$test.dat v(xcore.xsampler.cs) v(pd) v(rdr) v(xcore.xpixel.src) v(col)
    alter itest_$test acmag = 0
  end
  alter iph acmag = 1
  ac dec 20 0.01 1e11
  wrdata signal_$current_pd.dat v(xcore.xsampler.cs) v(pd) v(rdr)
  alterparam s1_on=0

  * reference sample: s2 closed, RDR at vrdrl
  alterparam s2_on=1
  alterparam rdr_low=1
  reset
  op
  print v(col) v(pd) i(Vsink) > reference_$current.op
  noise v(xcore.xsampler.cr) Iph dec 20 0.01 1e11 1
  print all > reference_$current.noise
  alter iph acmag = 0
  foreach test m1 m3 s2
    alter itest_$test acmag = 1
    ac dec 20 0.01 1e11
    wrdata reference_$current_$test.dat v(xcore.xsampler.cr) v(pd) v(rdr) v(xcore.xpixel.src) v(col)
    alter itest_$test acmag = 0
  end
  alterparam s2_on=0
  alterparam rdr_low=0
end
.endc
.end

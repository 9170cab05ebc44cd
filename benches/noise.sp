* burstpixelcolumn temporal noise of one corrected sample, an estimate from .noise
.include ../cells/pixel.sp
.include ../cells/sampler.sp
.include ../cells/ota.sp
.include ../cells/clamp.sp
.include ../cells/core.sp
.include ../cells/column_sink.sp
.include ../cells/bias.sp

* The sparse solver is named, because KLU breaks .noise.
.option sparse

.param vdd=5 vrst=4.5 vrdrl=2.2 iph=1p
.param rdr_low=0 s1_on=0 s2_on=0 rs_on=0 rr_on=0 cl_on=0
.param cs_level=1.2 cr_level=1.0 input_level=1.2 hold_level=2.0
.param frozen_gain=1 frozen_share=1

* These figures are an estimate. ngspice has no periodic noise analysis, so each instant that
* fixes part of a corrected sample is simulated as a steady state of the switch drives: s1
* opening (signal on Cs), s2 opening (reference on Cr), cl opening (clamp node left floating)
* and a consumer's sample of out. The post script adds up the pieces and takes out what two
* of these instants share.

* supplies, fixed levels and enables
Vdd vdd 0 {vdd}
Vrst vrst 0 {vrst}
Vrdrl vrdrl 0 {vrdrl}
Ven en 0 {vdd}
Ven_b en_b 0 0

* row 0 selected, RDR high or at vrdrl
Vsel sel 0 {vdd}
Vrdr rdr 0 {vdd - rdr_low*(vdd - vrdrl)}

* switch drives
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

* consumer's sampling capacitor
Cload out 0 0.5p

* The beta multiplier has a second operating point at zero current, so the operating point
* starts near the working one.
.nodeset v(xbias.vn)=0.6 v(xbias.vp)=3.9

* Nodes that only hold charge get their level through 1 Tohm without noise, which sets the
* operating point and is open above 1 Hz.
Rcs xcore.xsampler.cs cs_bias 1e12 noisy=0
Vcs cs_bias 0 {cs_level}
Rcr xcore.xsampler.cr cr_bias 1e12 noisy=0
Vcr cr_bias 0 {cr_level}
Rinput xcore.ota_in input_bias 1e12 noisy=0
Vinput input_bias 0 {input_level}
Rhold xcore.hold hold_bias 1e12 noisy=0
Vhold hold_bias 0 {hold_level}

* what the clamp node keeps when cl opens, as out will show it
Bfrozen frozen 0 V = frozen_gain*(v(xcore.hold) - frozen_share*v(xcore.drive))

* The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise (nan here). It also puts a
* triode one at about half of 4kT/R and a weakly inverted one at a fifth to two thirds of 2qI.
* So the post script drops the channel noise of every transistor that lies across one of these
* test currents and puts in 4kT/R, with R and the transfer to the output taken from an AC run
* with that current alone. The reset transistor in its log state gets 4kT gamma/R instead, with
* gamma from 1/2 (2qI) in weak inversion to 2/3 in strong inversion, and the photodiode gets 2qI.
* A test current is 0 A, with 1 A of AC in its own run only.
Itest_m1 rdr pd dc 0 ac 0
Itest_m3 xcore.xpixel.src col dc 0 ac 0
Itest_s1 col xcore.xsampler.cs dc 0 ac 0
Itest_s2 col xcore.xsampler.cr dc 0 ac 0
Itest_sink sink_in xsink.drain dc 0 ac 0
Itest_kick xbias.kick xbias.vn dc 0 ac 0
Itest_rs xcore.xsampler.cs xcore.ota_in dc 0 ac 0
Itest_rr xcore.xsampler.cr xcore.ota_in dc 0 ac 0
Itest_cl xcore.hold vrdrl dc 0 ac 0
Itest_rz xcore.ota_in vrdrl dc 0 ac 0

* capacitance probe of ota_in
Itest_input 0 xcore.ota_in dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
set filetype=binary

* nodes of the AC tables
set nodes = ( v(pd) v(rdr) v(xcore.xpixel.src) v(col) v(sink_in) v(xsink.drain) v(xbias.kick) v(xbias.vn) )
set nodes = ( $nodes v(xcore.xsampler.cs) v(xcore.xsampler.cr) v(xcore.ota_in) v(xcore.hold) v(vrdrl) )
set nodes = ( $nodes v(xcore.drive) v(out) v(frozen) )

* From 0.01 Hz, well below the sense node's pole at 1 pA (about 100 Hz), to 100 GHz, above the
* poles of every switch. Moving the start to 1 Hz changes the result by 0.2 %.
set sweep = ( dec 10 0.01 1e11 )

* pixel samples, 1 nA last, whose levels the readout states take
foreach current 1p 1u 1n
  alterparam iph=$current

  * s1 opens
  alterparam s1_on=1
  reset
  op
  print v(col) v(pd) v(xcore.ota_in) v(xcore.hold) v(out) i(vsink) > signal_{$current}.op
  let signal = v(col)
  set signal = "$&signal"
  let clamp_level = v(vrdrl)
  set clamp_level = "$&clamp_level"
  noise v(xcore.xsampler.cs) Iph $sweep 1
  setplot previous
  write signal_{$current}.raw
  alter iph acmag = 0
  foreach test m1 m3 s1 sink kick
    alter itest_$test acmag = 1
    ac $sweep
    wrdata signal_{$current}_{$test}.dat $nodes
    alter itest_$test acmag = 0
  end
  alterparam s1_on=0

  * s2 opens, RDR at vrdrl
  alterparam s2_on=1
  alterparam rdr_low=1
  reset
  op
  print v(col) v(pd) v(xcore.ota_in) v(xcore.hold) v(out) i(vsink) > reference_{$current}.op
  let reference = v(col)
  set reference = "$&reference"
  noise v(xcore.xsampler.cr) Iph $sweep 1
  setplot previous
  write reference_{$current}.raw
  alter iph acmag = 0
  foreach test m1 m3 s2 sink kick
    alter itest_$test acmag = 1
    ac $sweep
    wrdata reference_{$current}_{$test}.dat $nodes
    alter itest_$test acmag = 0
  end
  alterparam s2_on=0
  alterparam rdr_low=0
end

* ota_in alone
alterparam cs_level=$signal
alterparam input_level=$signal
reset
alter iph acmag = 0
alter itest_input acmag = 1
ac $sweep
wrdata open_input.dat $nodes

* consumer's sample: OTA on Cr, clamp node floating
let hold = $clamp_level + $reference - $signal
set hold = "$&hold"
alterparam rr_on=1
alterparam cr_level=$reference
alterparam input_level=$reference
alterparam hold_level=$hold
reset
op
print v(col) v(pd) v(xcore.ota_in) v(xcore.hold) v(out) i(vsink) > valid.op
noise v(out) Iph $sweep 1
setplot previous
write valid.raw
alter iph acmag = 0
foreach test m3 sink kick rr cl s2 rs rz input
  alter itest_$test acmag = 1
  ac $sweep
  wrdata valid_{$test}.dat $nodes
  alter itest_$test acmag = 0
end
alter itest_input acmag = 1
ac lin 1 10k 10k
let frozen_share = real(v(xcore.hold)/v(xcore.drive))
set frozen_share = "$&frozen_share"
let frozen_gain = real(v(out)/v(xcore.hold))
set frozen_gain = "$&frozen_gain"
alterparam rr_on=0

* cl opens, OTA on Cs
alterparam rs_on=1
alterparam cl_on=1
alterparam input_level=$signal
alterparam frozen_share=$frozen_share
alterparam frozen_gain=$frozen_gain
reset
op
print v(col) v(pd) v(xcore.ota_in) v(xcore.hold) v(out) i(vsink) > clamp.op
noise v(frozen) Iph $sweep 1
setplot previous
write clamp.raw
alter iph acmag = 0
foreach test m3 sink kick rs cl s1 rr rz input
  alter itest_$test acmag = 1
  ac $sweep
  wrdata clamp_{$test}.dat $nodes
  alter itest_$test acmag = 0
end
.endc
.end

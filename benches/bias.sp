* Bias start-up, settling for row 0, slow supply ramp and supply dip
.include ../cells/bias.sp
.include ../cells/column_sink.sp

.param vdd=5 vddl=1.8

* The first run holds the supply and raises en at en_time. The ramp runs change these
* by alterparam, so that vdd rises from 0 in ramp_time with en following it.
.param supply_start=1 ramp_time=10n en_follows=0 en_time=1u

* The dip lies far past the end of the earlier runs. The last run brings it in at 4 us.
.param dip_time=1 dip_level=1.0

* Gear integration, because trapezoidal ringing on the en nodes otherwise shows up as
* a ripple of several percent in the sink current.
.option method=gear klu

* supply and enables
Vdd vdd 0 pwl(0 {vdd*supply_start} {ramp_time} {vdd} {dip_time} {vdd} {dip_time+100n} {dip_level}
+ {dip_time+1.1u} {dip_level} {dip_time+1.2u} {vdd})
Ven en_source 0 pwl(0 0 {ramp_time} {vdd*en_follows} {en_time} {vdd*en_follows} {en_time+5n} {vdd}
+ {dip_time} {vdd} {dip_time+100n} {dip_level} {dip_time+1.1u} {dip_level} {dip_time+1.2u} {vdd})
Ren en_source en 1k
Ven_b en_b_source 0 pwl(0 0 {ramp_time} {vdd*(1-en_follows)} {en_time} {vdd*(1-en_follows)} {en_time+5n} 0)
Ren_b en_b_source en_b 1k

Xbias en en_b iref_sink iref_ota iref_driver vdd 0 bias

* column sink with the column line held at 1.0 V
Xsink col iref_sink en 0 column_sink
Vcol col_source 0 1.0
Rcol col_source col 100
Cw_iref_sink iref_sink 0 10f

* stand-ins for the bias diodes of the OTA and the out driver
* The driver's reference is two PMOS diodes in series (XMref_top and XMref_ab), which leaves its
* branch the least headroom.
XMota_diode ota_bias ota_bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Rota_bias ota_bias iref_ota 1k
XMdriver_top driver_top driver_top vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2
XMdriver_ab driver_bias driver_bias driver_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Rdriver_bias driver_bias iref_driver 1k

.control
save i(Vcol) vdd

* Values are sample means over short windows instead of meas results, so that the
* log holds no result lines besides the figures.

* power-down release
tran 2n 7u 0 5n
let sink = -i(Vcol)
let window = (time ge 6.5u) * (time le 7u)
let final = mean(sink*window)/mean(window)
let window = (time ge 3.7u) * (time le 3.71u)
let sink_s1 = mean(sink*window)/mean(window)
let window = (time ge 4.2u) * (time le 4.21u)
let sink_s2 = mean(sink*window)/mean(window)
let outside = abs(sink/final - 1) gt 0.05
let start_en = vecmax(time*outside) - 1u

* DC start: the sink current stays put before en rises
let window = (time ge 0.1u) * (time le 0.99u)
let quiet = mean(sink*window)/mean(window)
let start_drift_na = 1e9*vecmax(abs(sink - quiet)*window)
set start_drift_na = "$&start_drift_na"
let sink_s1_ua = sink_s1*1e6
let sink_s2_ua = sink_s2*1e6
let sink_step_pct = 100*abs(sink_s2 - sink_s1)/sink_s2
set final = "$&final"
set sink_s1_ua = "$&sink_s1_ua"
set sink_s2_ua = "$&sink_s2_ua"
set sink_step_pct = "$&sink_step_pct"
set start_en = "$&start_en"

* 1 us supply ramp, en high from the start
alterparam supply_start=0
alterparam ramp_time=1u
alterparam en_follows=1
alterparam en_time=1.01u
reset
tran 2n 7u 0 5n
let sink = -i(Vcol)
let outside = abs(sink/$final - 1) gt 0.05
let start_ramp = vecmax(time*outside) - 1u
let start_us = 1e6*(start_ramp + $start_en + abs(start_ramp - $start_en))/2

* start_us is forced far over its limit when the final current is under 1 uA, because
* the bias then never started and the settling times above mean nothing.
let started = $final gt 1u
let start_us = start_us*started + 1000*(1 - started)
set start_us = "$&start_us"

* 1 ms supply ramp, en high from the start
alterparam ramp_time=1m
alterparam en_time=1.001m
reset
tran 100n 1.03m 0 1u
let sink = -i(Vcol)
let window = (time ge 1.02m) * (time le 1.03m)
let ramp_end = mean(sink*window)/mean(window)
let ramp_end_ua = ramp_end*1e6
let ramp_error_pct = 100*(ramp_end - $final)/$final
set ramp_end_ua = "$&ramp_end_ua"
set ramp_error_pct = "$&ramp_error_pct"

* supply dip to 1 V during a burst, en following the supply
* At 1 V the core current falls far under the sense threshold while the latch stays set,
* so the core has to come back without the kick.
alterparam ramp_time=1u
alterparam en_time=1.01u
alterparam dip_time=4u
reset
tran 2n 8u 0 5n
let sink = -i(Vcol)
let low = v(vdd) lt 0.99*vecmax(v(vdd))
let back = vecmax(time*low)
let outside = (abs(sink/$final - 1) gt 0.05) * (time ge 4u)
let settled = vecmax(time*outside)
let window = (time ge 7.5u) * (time le 8u)
let dip_end = mean(sink*window)/mean(window)

* forced far over its limit when the sink has not come back by the end of the run
let recovered = abs(dip_end/$final - 1) lt 0.05
let dip_recovery_us = 1e6*(settled - back)*recovered + 1000*(1 - recovered)

echo "start_us = $start_us"
echo "start_drift_na = $start_drift_na"
echo "sink_s1_ua = $sink_s1_ua"
echo "sink_s2_ua = $sink_s2_ua"
echo "sink_step_pct = $sink_step_pct"
echo "ramp_end_ua = $ramp_end_ua"
echo "ramp_error_pct = $ramp_error_pct"
echo "dip_recovery_us = $&dip_recovery_us"
.endc
.end

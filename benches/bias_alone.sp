* Bias alone, start-up from power-down with each output on a stand-in of its next stage
.include ../cells/bias.sp

.param vdd=5

* Gear integration, because trapezoidal ringing shows up in the metered sink current as
* a point-to-point alternation of tens of percent.
.option klu method=gear

* supply, and enables through 1 kohm with 5 ns edges
Vdd vdd 0 {vdd}
Ven en_source 0 pwl(0 0 1u 0 1.005u {vdd})
Ren en_source en 1k
Ven_b en_b_source 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
Ren_b en_b_source en_b 1k

Xbias en en_b iref_sink iref_ota iref_driver vdd 0 bias

* column sink reference: the self-cascoded diode of the sink, metered at its drain
Vsink iref_sink sink_ref 0
XMsink_cascode sink_ref sink_ref sink_x 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XMsink_mirror sink_x sink_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Cw_iref_sink iref_sink 0 10f

* OTA reference diode
XMota_diode ota_bias ota_bias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
Rota_bias ota_bias iref_ota 1k
Cw_iref_ota iref_ota 0 10f

* out driver reference, two PMOS diodes in series
XMdriver_top driver_top driver_top vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=2
XMdriver_ab driver_bias driver_bias driver_top vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Rdriver_bias driver_bias iref_driver 1k
Cw_iref_driver iref_driver 0 10f

.control
save i(Vsink)
tran 2n 7u 0 5n

* final current as a sample mean over the last half microsecond
let sink = i(Vsink)
let window = (time ge 6.5u) * (time le 7u)
let final = mean(sink*window)/mean(window)
let outside = abs(sink/final - 1) gt 0.05
let start_us = 1e6*(vecmax(time*outside) - 1u)

* forced far over its limit when the bias never started
let started = final gt 1u
let start_us = start_us*started + 1000*(1 - started)
let sink_ua = 1e6*final


* DC start: the sink branch stays put before en rises
let quiet_window = (time ge 0.1u) * (time le 0.99u)
let quiet = mean(sink*quiet_window)/mean(quiet_window)
let start_drift_na = 1e9*vecmax(abs(sink - quiet)*quiet_window)
echo "start_us = $&start_us"
echo "start_drift_na = $&start_drift_na"
echo "sink_ua = $&sink_ua"
.endc
.end

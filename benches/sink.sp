* Column sink alone, output current over the column level
.include ../cells/column_sink.sp

.param vdd=5 vddl=1.8

* 2 uA reference
* PMOS mirror on a diode loaded by a poly resistor, sized for 2 uA at tt
XMp_ref vp vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XRref vp 0 0 sky130_fd_pr__res_high_po w=0.35 l=1850
XMp_out iref vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Cw_iref iref 0 10f

* supply and enable
Vdd vdd 0 {vdd}
Ven en_source 0 {vdd}
Ren en_source en 1k

Xsink col iref en 0 column_sink

* column line, swept through 1 kohm
Vcol col_source 0 1.0
Rcol col_source col 1k

.control
save i(Vcol) v(col)
dc Vcol 0.3 2.5 1m
let sink = -i(Vcol)

* Currents are means over 4 mV windows of the column voltage. An empty window leaves found
* at zero, which forces the headroom far over its limit.
let window = (v(col) ge 0.698) * (v(col) le 0.702)
let found_low = mean(window) gt 0
let sink_low = mean(sink*window)/(mean(window) + 1 - found_low)
let window = (v(col) ge 1.898) * (v(col) le 1.902)
let found_high = mean(window) gt 0
let sink_high = mean(sink*window)/(mean(window) + 1 - found_high)

* A sink under 1 uA is off, which also fails the row.
let valid = found_low * found_high * (sink_high gt 1u)
let sink_headroom_pct = 100*(sink_high - sink_low)/(sink_high + 1 - valid)
let sink_headroom_pct = sink_headroom_pct*valid + 1000*(1 - valid)
let sink_low_ua = sink_low*1e6
let sink_high_ua = sink_high*1e6

echo "sink_low_ua = $&sink_low_ua"
echo "sink_high_ua = $&sink_high_ua"
echo "sink_headroom_pct = $&sink_headroom_pct"
.endc
.end

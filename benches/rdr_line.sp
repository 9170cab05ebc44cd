* RDR driver holding a selected row's line at vrdrl against a pixel's photocurrent
.include ../cells/rdr_driver.sp
.param vdd=5 vddl=1.8 vrdrl=2.2
.option klu

* supplies, vrdrl through the resistance of its supply line
Vdd vdd 0 {vdd}
Vrdrh vrdrh 0 {vdd}
Vrdrl vrdrl_source 0 {vrdrl}
Rrdrl vrdrl_source vrdrl 10

* row select and rdr strobe from their shifters, sel first
Vsel sel_source 0 PWL(0 0 100n 0 101n {vdd})
Rsel sel_source sel 1k
Vrdr rdr_source 0 PWL(0 0 200n 0 201n {vdd})
Rrdr rdr_source rdr 1k

Xdriver sel rdr line vrdrh vrdrl 0 rdr_driver

* pixel stand-in
* A 1:10 mirror fed from a poly resistor draws 1.1 to 1.7 uA out of line over the corners, as a
* pixel's photocurrent flows from line through M1 into the photodiode.
XRbias vdd bias 0 sky130_fd_pr__res_high_po w=0.35 l=300
XMbias bias bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 m=10
Vsense line sink 0
XMsink sink bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

.control
save v(line) v(vrdrl) i(Vsense)
tran 1n 1u

* settled low state, averaged over the last 200 ns
let window = time ge 0.8u
let offset = mean((v(line) - v(vrdrl))*window)/mean(window)
let sink_ua = 1e6*mean(i(Vsense)*window)/mean(window)
let line_low_error_mv = 1000*abs(offset)

* Without the stand-in's current the offset says nothing, so the figure is forced out of range.
if sink_ua lt 1
  let line_low_error_mv = 1000
end

* DC start: line stays at vrdrh before sel rises
let quiet = (time ge 10n) * (time le 95n)
let start_drift_mv = 1000*vecmax(abs(v(line) - mean(v(line)*quiet)/mean(quiet))*quiet)
echo "sink_ua = $&sink_ua"
echo "line_low_error_mv = $&line_low_error_mv"
echo "start_drift_mv = $&start_drift_mv"
.endc
.end

* level shifter delay into a strobe line, at the corner's supplies and across the widest supply gap
.include ../cells/level_shifter.sp
.param vdd=5 vddl=1.8
.option klu

* cross=1 moves both supplies to the ends of their ranges, vddl low and vdd high
.param cross=0 vdd_cross=5.5 vddl_cross=1.62
.param vdd_run={vdd + cross*(vdd_cross - vdd)} vddl_run={vddl + cross*(vddl_cross - vddl)}

* supplies
Vdd vdd 0 {vdd_run}
Vddl vddl 0 {vddl_run}

* 1.8 V logic input through a gate's output resistance
Vin in_source 0 PULSE(0 {vddl_run} 20n 1n 1n 99n 200n)
Rin in_source in 1k

Xshifter in out out_b vddl vdd 0 level_shifter

* strobe lines, both phases at 200 fF
XCout out 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCout_b out_b 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
save v(in) v(out) v(vdd) v(vddl)
set worst = 0
set drift = 0
foreach run 0 1
  alterparam cross=$run
  reset
  tran 0.02n 220n

  * first sample past each 50 % point after the edge, or a second past the end without one
  let high = mean(v(vdd))
  let low = mean(v(vddl))
  let rising = time gt 20n
  let falling = time gt 120n
  let in_up = vecmin(time + (1 - rising*(v(in) gt low/2)))
  let out_up = vecmin(time + (1 - rising*(v(out) gt high/2)))
  let in_down = vecmin(time + (1 - falling*(v(in) lt low/2)))
  let out_down = vecmin(time + (1 - falling*(v(out) lt high/2)))
  let rise_ns = 1e9*(out_up - in_up)
  let fall_ns = 1e9*(out_down - in_down)

  * A crossing that is missing, or that falls outside its own half period, forces the delay
  * out. So does an output that was not high before the falling edge.
  let end = vecmax(time)
  let before_fall = (time gt 110n)*(time lt 119n)
  let out_high = mean(v(out)*before_fall)/mean(before_fall)
  if (in_up gt end) | (out_up gt end) | (rise_ns gt 99) | (rise_ns lt 0)
    let rise_ns = 1000
  end
  if (in_down gt end) | (out_down gt end) | (fall_ns gt 99) | (fall_ns lt 0) | (out_high lt high/2)
    let fall_ns = 1000
  end
  * DC start: out stays put before the input's first edge
  let quiet = (time ge 2n) * (time le 19n)
  let drift_mv = 1000*vecmax(abs(v(out) - mean(v(out)*quiet)/mean(quiet))*quiet)
  if drift_mv gt $drift
    set drift = "$&drift_mv"
  end
  let slower = max(rise_ns, fall_ns)
  if $run eq 0
    echo "rise_ns = $&rise_ns"
    echo "fall_ns = $&fall_ns"
  else
    echo "cross_rise_ns = $&rise_ns"
    echo "cross_fall_ns = $&fall_ns"
  end
  if slower gt $worst
    set worst = "$&slower"
  end
end
echo "delay_ns = $worst"
echo "start_drift_mv = $drift"
.endc
.end

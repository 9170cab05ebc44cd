* cosim_walk: co-simulated sequencer outputs against the row timing, one burst per request
.include sequencer_io.sp

.param vdd=5 vddl=1.8
.param period=100n twake=1.0u thold=1.0u
.option klu

* supplies
Vvddl vddl 0 {vddl}
Vvss vss 0 0

* clock, reset and request
* The clock crosses vddl/2 at 50 ns and every 100 ns after, so mid-cycle
* samples fall on the 10 ns grid of the transient.
Vclk clk_source 0 PULSE(0 {vddl} 49n 2n 2n {period/2-2n} {period})
Rclk clk_source clk 100
Vrst rst_source 0 PWL(0 0 300n 0 302n {vddl})
Rrst rst_source rst_n 100
Vwake wake_source 0 PWL(0 0 {twake} 0 {twake+2n} {vddl} {twake+thold} {vddl} {twake+thold+2n} 0)
Rwake wake_source wake_req 100

* request instant as a node voltage, so that the check follows alterparam
Vwake_time wake_time 0 {twake}

Xsequencer clk rst_n wake_req en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 rdr s1 s2 rs rr rz cl valid busy vddl vss sequencer_io

* output loads
Cen en vss 20f
Csel0 sel0 vss 20f
Csel1 sel1 vss 20f
Csel2 sel2 vss 20f
Csel3 sel3 vss 20f
Csel4 sel4 vss 20f
Csel5 sel5 vss 20f
Csel6 sel6 vss 20f
Csel7 sel7 vss 20f
Csel8 sel8 vss 20f
Csel9 sel9 vss 20f
Csel10 sel10 vss 20f
Csel11 sel11 vss 20f
Csel12 sel12 vss 20f
Csel13 sel13 vss 20f
Csel14 sel14 vss 20f
Csel15 sel15 vss 20f
Crdr rdr vss 20f
Cs1 s1 vss 20f
Cs2 s2 vss 20f
Crs rs vss 20f
Crr rr vss 20f
Crz rz vss 20f
Ccl cl vss 20f
Cvalid valid vss 20f
Cbusy busy vss 20f

.control
save clk wake_req wake_time vddl en sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 rdr s1 s2 rs rr rz cl valid busy

* Totals are kept in variables because every run makes a new plot.
set wrong_total = 0
set bursts_held = 0
foreach run 1 2
  * second run: later request, held high past the end
  if $run eq 2
    alterparam twake=2.37u
    alterparam thold=100u
    reset
  end
  tran 10n 40u
  linearize

  * cycle index from the request
  * The request is captured at the first clock edge after it crosses, and en
  * rises two edges later, at cycle 0 of the burst.
  let period = 100n
  let first_edge = 50n
  let request = v(wake_time)[0] + 1n
  let capture = first_edge + period * ceil((request - first_edge) / period)
  let start = capture + 2 * period
  let cycle = floor((time - start) / period)
  let phase = time - start - period * cycle
  let sample = (phase gt 45n) and (phase lt 55n)

  * expected levels from the row timing
  let rows = 16
  let settle = (cycle ge 0) and (cycle lt 20)
  let period_count = floor((cycle - 20) / 18)
  let step = cycle - 20 - 18 * period_count
  let reading = (cycle ge 20) and (period_count lt rows)
  let finishing = (cycle ge 20) and (period_count ge 1) and (period_count le rows)
  * en and busy fall one cycle after the last valid sample
  let awake = (cycle ge 0) and ((period_count lt rows) or ((period_count eq rows) and (step lt 7)))
  let expect_en = awake
  let expect_busy = awake
  * the settling period flushes Cs and Cr (cycles 0 to 13), shares them (15 and 16) and
  * selects row 0 early (from 17), with Cs tracking it from 18
  let flush = settle and (cycle lt 14)
  let share = settle and (cycle ge 15) and (cycle lt 17)
  let prime = settle and (cycle ge 17)
  let first_row = reading and (period_count eq 0)
  let expect_s1 = flush or (prime and (cycle ge 18)) or (first_row and (step lt 4)) or (reading and (step ge 4) and (step lt 7))
  let expect_s2 = reading and (step ge 9) and (step lt 12)
  let expect_rz = flush or (reading and (step eq 8))
  let expect_rdr = reading and (step ge 8) and (step lt 13)
  let expect_cl = settle or (reading and (step ge 8) and (step lt 14))
  let expect_rs = share or (reading and (step ge 10) and (step lt 15))
  let expect_rr = settle or (first_row and (step lt 8)) or (reading and (step ge 16)) or (finishing and awake and (step lt 8))
  let expect_valid = finishing and (step ge 3) and (step lt 6)
  let row = 0
  foreach output sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
    let expect_$output = reading and (period_count eq row) and (step lt 13)
    let row = row + 1
  end
  let expect_sel0 = expect_sel0 or prime or (awake and (period_count eq rows))

  * walk the outputs
  let high = 0.8 * v(vddl)[0]
  let low = 0.2 * v(vddl)[0]
  let points = length(time)
  let wrong = 0
  foreach output en busy s1 s2 rz rdr cl rs rr valid sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
    let expected = expect_$output
    let bad = sample and ((expected and (v($output) lt high)) or ((not expected) and (v($output) gt low)))
    let wrong = wrong + mean(bad) * points
    * An output that is never checked at both levels counts as a wrong bit.
    let highs = mean(sample and expected) * points
    let lows = mean(sample and (not expected)) * points
    if (highs lt 0.5) or (lows lt 0.5)
      echo "$output is not checked at both levels"
      let wrong = wrong + 1
    end
  end
  let wrong = floor(wrong + 0.5)

  * bursts in this run
  let threshold = v(vddl)[0] / 2
  let en_now = v(en)[1,points-1]
  let en_before = v(en)[0,points-2]
  let rising = floor(mean((en_now gt threshold) and (en_before le threshold)) * (points - 1) + 0.5)
  let request_us = request * 1e6
  echo "run $run: request at $&request_us us, $&rising burst(s), $&wrong wrong bits"

  let total = $wrong_total + wrong
  set wrong_total = "$&total"
  if $run eq 2
    set bursts_held = "$&rising"
  end
end

let wrong_bits = $wrong_total
let bursts_per_request = $bursts_held
print wrong_bits
print bursts_per_request
.endc

.end

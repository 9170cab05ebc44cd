* ota loop gain as unity-gain buffers: the OTA into the closed clamp, the out driver into its load
.include ../cells/ota.sp
.include ../cells/clamp.sp
.include ../cells/driver.sp
.include ../cells/bias.sp
.include ../cells/column_sink.sp
.param vdd=5 vddl=1.8 upper=0 cload=0.5p

* supplies, bias and enables
Vdd vdd 0 {vdd}
Vrdrl vrdrl 0 2.2
Ven en_source 0 {vdd}
Ren en_source en 1k
Ven_b en_b_source 0 0
Ren_b en_b_source en_b 1k
Xbias en en_b iref_sink iref_ota iref_driver vdd 0 bias

* column sink on the bias, with the column line held at 1.0 V
Xsink col iref_sink en 0 column_sink
Vcol col_source 0 1.0
Rcol col_source col 100

* The beta multiplier has a second operating point at zero current, which the start-up latch
* leaves in a transient but not in an operating point, so the operating point starts near the
* working one.
.nodeset v(xbias.vn)=0.6 v(xbias.vp)=3.9

* Each loop is broken at its inverting input. The inductor closes it for the operating point
* and opens it for AC, where the capacitor injects the test signal, so the loop gain is
* -v(out_LOOP)/v(inn_LOOP).

* OTA into the closed clamp, input at the low or the high end of the ota_in range
Vinp_ota inp_ota 0 {0.8 + 1.4*upper}
Xota inp_ota inn_ota out_ota iref_ota en vdd 0 ota
Vcl cl 0 {vdd}
Vcl_b cl_b 0 0
Xclamp out_ota hold vrdrl cl cl_b vdd 0 clamp
Lloop_ota out_ota inn_ota 1e9
Cinject_ota inn_ota inject_ota 1
Vinject_ota inject_ota 0 dc 0 ac 1

* out driver into its sampling load, input at the low or the high end of the clamp range
Vinp_driver inp_driver 0 {1.15 + 1.2*upper}
Xdriver inp_driver inn_driver out_driver iref_driver en vdd 0 driver
Cload out_driver 0 {cload}
Lloop_driver out_driver inn_driver 1e9
Cinject_driver inn_driver inject_driver 1
Vinject_driver inject_driver 0 dc 0 ac 1

.save v(out_ota) v(inn_ota) v(out_driver) v(inn_driver) i(Vcol)
.control
* ota.phase_margin_deg stays the worst of the OTA at both ends and of the driver with 0.5 pF and with
* no load; the driver's own figure adds 1 pF.
set worst = 1000
set driver_worst = 1000
set missing = 0
foreach upper 0 1
  foreach load 0 1 2
    alterparam upper=$upper
    set end = low
    if $upper eq 1
      set end = high
    end
    if $load eq 0
      alterparam cload=1e-18
      set load_name = noload
    end
    if $load eq 1
      alterparam cload=0.5p
      set load_name = "0p5"
    end
    if $load eq 2
      alterparam cload=1p
      set load_name = "1p"
    end
    reset
    op
    let sink_ua = -1e6*i(Vcol)
    if sink_ua < 2
      echo "bias not started: sink at $&sink_ua uA"
      set missing = 1
    else
      ac dec 50 10 1g
      let freq = real(frequency)
      foreach amplifier 0 1
        set loop = ota
        if $amplifier eq 1
          set loop = driver
        end
        let loop_mag = abs(v(out_$loop)/v(inn_$loop))
        let loop_phase = 180/pi*cph(-v(out_$loop)/v(inn_$loop))

        * first fall of the loop gain through one, interpolated on a log scale
        let points = length(loop_mag)
        let i = 0
        while (i < points - 2) & (loop_mag[i+1] >= 1)
          let i = i + 1
        end
        let step = ln(loop_mag[i])/(ln(loop_mag[i]) - ln(loop_mag[i+1]))
        let unity_hz = freq[i]*exp(step*ln(freq[i+1]/freq[i]))
        let margin = 180 + loop_phase[i] + step*(loop_phase[i+1] - loop_phase[i])

        * A loop whose phase rises from DC unwraps above 0 deg, so the margin is folded into -180 to 180.
        let phase_margin_deg = margin - 360*floor((margin + 180)/360)
        let gbw_mhz = unity_hz/1e6
        if (loop_mag[0] > 1) & (loop_mag[i+1] < 1)
          if $amplifier eq 0
            * the OTA's loop does not see the driver's load, so it is printed once for each end
            if $load eq 0
              echo "ota_margin_{$end}_deg = $&phase_margin_deg"
              echo "gbw_mhz = $&gbw_mhz"
            end
          else
            echo "driver_margin_{$load_name}_{$end}_deg = $&phase_margin_deg"
            echo "driver_gbw_mhz = $&gbw_mhz"
            if phase_margin_deg < $driver_worst
              set driver_worst = "$&phase_margin_deg"
            end
          end
          if ($amplifier eq 0) | ($load < 2)
            if phase_margin_deg < $worst
              set worst = "$&phase_margin_deg"
            end
          end
        else
          echo "$loop at the $end end, load $load_name: no unity-gain crossing found"
          set missing = 1
        end
      end
    end
  end
end

* A case without a margin leaves both worst figures out, so that their rows fail.
if $missing eq 0
  echo "phase_margin_deg = $worst"
  echo "driver_phase_margin_deg = $driver_worst"
end
.endc
.end

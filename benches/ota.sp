* ota loop gain as a unity-gain buffer into the closed clamp
.include ../cells/ota.sp
.include ../cells/clamp.sp
.param vdd=5 vddl=1.8

* supplies and bias
Vdd vdd 0 {vdd}
Vrdrl vrdrl 0 2.2
Ibias ibias 0 2u
Ven en 0 {vdd}

* clamp closed, the heaviest load on the OTA
Vcl cl 0 {vdd}
Vcl_b cl_b 0 0
Xota inp inn drive ibias en vdd 0 ota
Xclamp drive out vrdrl cl cl_b vdd 0 clamp
Cout out 0 50f

* loop broken at inn
* The inductor closes the loop for the operating point and opens it for AC, where the
* capacitor injects the test signal, so the loop gain is -v(drive)/v(inn).
Vinp inp 0 1.5
Lloop drive inn 1e9
Cinject inn inject 1
Vinject inject 0 dc 0 ac 1

.save v(drive) v(inn)
.control
ac dec 50 10 1g
let loop = -v(drive)/v(inn)
let loop_mag = abs(loop)
let loop_phase = 180/pi*cph(loop)
let freq = real(frequency)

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
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "gbw_mhz = $&gbw_mhz"
else
  echo "no unity-gain crossing found"
end
.endc
.end

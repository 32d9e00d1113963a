fusee-clock rdac_tc bench: fc_rdac resistance, TC1 and TC2 at codes 0, 32 and 63 (design review R7)
* DC: 0.47 V (VGS1) across RTOP-VSS, trim gates at the supply. R(T) = R27 (1 + TC1 dT + TC2 dT^2)
* solved exactly from -40, 27 and 85 C. r_swing_pct is the resistor line of the drift budget
* at that code: the largest |R(T) / R(27 C) - 1| over -40..85 C (budget +-0.75 %).
.csparam vsup = {vdd}
XR rtop 0 t5 t4 t3 t2 t1 t0 fc_rdac
V1 rtop 0 dc 0.47
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.control
foreach code 0 32 63
  let k = $code
  alter Vt5 dc = vsup * (floor(k / 32) - 2 * floor(k / 64))
  alter Vt4 dc = vsup * (floor(k / 16) - 2 * floor(k / 32))
  alter Vt3 dc = vsup * (floor(k / 8) - 2 * floor(k / 16))
  alter Vt2 dc = vsup * (floor(k / 4) - 2 * floor(k / 8))
  alter Vt1 dc = vsup * (floor(k / 2) - 2 * floor(k / 4))
  alter Vt0 dc = vsup * (k - 2 * floor(k / 2))
  option temp = -40
  op
  set rc_s = "$&i(V1)"
  option temp = 85
  op
  set rh_s = "$&i(V1)"
  option temp = 27
  op
  let r0 = -0.47 / i(V1)
  let rc = -0.47 / $rc_s
  let rh = -0.47 / $rh_s
  let dc = -67
  let dh = 58
  let yc = rc / r0 - 1
  let yh = rh / r0 - 1
  let tc2 = (yh / dh - yc / dc) / (dh - dc)
  let tc1 = yc / dc - tc2 * dc
  let r0k = r0 / 1000
  let tc1p = tc1 * 1e6
  let tc2p = tc2 * 1e6
  let sw = 100 * abs(yc)
  if 100 * abs(yh) > sw
    let sw = 100 * abs(yh)
  end
  echo "r_c{$code}_kohm = $&r0k"
  echo "tc1_c{$code}_ppm = $&tc1p"
  echo "tc2_c{$code}_ppm = $&tc2p"
  echo "r_swing_c{$code}_pct = $&sw"
end
.endc
.end

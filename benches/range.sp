fusee-clock range bench: the 8 MHz range against a quarter of the 32 MHz range, same code
* Codes 0 and 63 (the span's ends, where a fixed bank cancels td worst: design review R3),
* both ranges stepped inside one run, so a mismatch sample keeps its draw. Each window starts
* settled (.ic: ramps at 0 V, latch at Q = 1; the bias solves at the operating point) and
* measures 4 periods from the first rising edge of CLK.
* Prints ratio_error_pct = 100 * (T_low / (4 T_high) - 1) once a code (both are judged),
* and the periods as period_high_cNN_ns / period_low_cNN_ns.
.include spice/fc_osc.spice
.csparam vsup = {vdd}
XO vdd 0 en rng t5 t4 t3 t2 t1 t0 clk fc_osc
CL clk 0 50f
Vd vdd 0 {vdd}
Ven en 0 {vdd}
Vrg rng 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.ic v(xo.rampa)=0 v(xo.rampb)=0 v(xo.rsta)=0 v(xo.rstb)={vdd}
.control
option method=gear reltol=1e-4
let vh = vsup / 2
foreach code 0 63
  let bit = vsup * ($code / 63)
  alter Vt5 dc = bit
  alter Vt4 dc = bit
  alter Vt3 dc = bit
  alter Vt2 dc = bit
  alter Vt1 dc = bit
  alter Vt0 dc = bit
  alter Vrg dc = 0
  tran 100p 320n
  meas tran ta when v(clk)=$&vh rise=1
  meas tran tb when v(clk)=$&vh rise=5
  let th = (tb - ta) / 4
  set th_s = "$&th"
  destroy all
  alter Vrg dc = vsup
  tran 200p 1300n
  meas tran tc when v(clk)=$&vh rise=1
  meas tran td when v(clk)=$&vh rise=5
  let tl = (td - tc) / 4
  let th = $th_s
  let err = 100 * (tl / (4 * th) - 1)
  let thn = th * 1e9
  let tln = tl * 1e9
  echo "period_high_c{$code}_ns = $&thn"
  echo "period_low_c{$code}_ns = $&tln"
  echo "ratio_error_pct = $&err"
  destroy all
end
.endc
.end

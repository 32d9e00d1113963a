fusee-clock range bench: the 8 MHz range against a quarter of the 32 MHz range, same code
* Codes 0 and 63 (the span's ends, where a fixed bank cancels td worst: design review R3),
* both ranges stepped inside one run, so a mismatch sample keeps its draw. Each window starts
* settled: the .ic holds both ramps at 0 V and the latch's own nodes at Q = 1, QB = 0 (so
* RSTA = 0, RSTB = VDD) while the bias solves at the operating point; the latch's state
* 1 ns after the release is printed as start_q_* and start_qb_*. Each window measures one period
* from the first rising edge of CLK.
* Prints ratio_error_pct = 100 * (T_low / (4 T_high) - 1) once a code (both are judged),
* the same as ratio_error_c0_pct and ratio_error_c63_pct, and the periods as
* period_high_cNN_ns / period_low_cNN_ns. A window without two rising edges of CLK (a failed
* transient among them) prints window_incomplete_cNN instead, so the row has no value.
* The pins come from drivers (benches/drivers.spice), whose sources give the complement.
.include spice/fc_osc.spice
.include benches/drivers.spice
.csparam vsup = {vdd}
XO vdd 0 en rng t5 t4 t3 t2 t1 t0 clk fc_osc
CL clk 0 50f
Vd vdd 0 {vdd}

* PIN DRIVERS
Vio vio 0 {vdd}
XDEN  vio 0 enn  en  pin_driver
XDRNG vio 0 rngn rng pin_driver
XDT5  vio 0 t5n  t5  pin_driver
XDT4  vio 0 t4n  t4  pin_driver
XDT3  vio 0 t3n  t3  pin_driver
XDT2  vio 0 t2n  t2  pin_driver
XDT1  vio 0 t1n  t1  pin_driver
XDT0  vio 0 t0n  t0  pin_driver
Ven  enn  0 0
Vrg  rngn 0 {vdd}
Vt5  t5n  0 {vdd}
Vt4  t4n  0 {vdd}
Vt3  t3n  0 {vdd}
Vt2  t2n  0 {vdd}
Vt1  t1n  0 {vdd}
Vt0  t0n  0 {vdd}

.ic v(xo.rampa)=0 v(xo.rampb)=0 v(xo.xl.q)={vdd} v(xo.xl.qb)=0
.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
let vh = vsup / 2
foreach code 0 63
  let bitn = vsup * (1 - $code / 63)
  alter Vt5 dc = bitn
  alter Vt4 dc = bitn
  alter Vt3 dc = bitn
  alter Vt2 dc = bitn
  alter Vt1 dc = bitn
  alter Vt0 dc = bitn
  alter Vrg dc = vsup
  tran 200p 120n
  meas tran sq find v(xo.xl.q) at=1n
  meas tran sqb find v(xo.xl.qb) at=1n
  echo "start_q_c{$code}_high = $&sq"
  echo "start_qb_c{$code}_high = $&sqb"
  let ta = -1
  let tb = -1
  meas tran ta when v(clk)=$&vh rise=1
  meas tran tb when v(clk)=$&vh rise=2
  let th = -1
  if ta > 0 and tb > ta
    let th = (tb - ta)
  end
  set th_s = "$&th"
  destroy all
  alter Vrg dc = 0
  tran 500p 440n
  meas tran sq find v(xo.xl.q) at=1n
  meas tran sqb find v(xo.xl.qb) at=1n
  echo "start_q_c{$code}_low = $&sq"
  echo "start_qb_c{$code}_low = $&sqb"
  let tc = -1
  let td = -1
  meas tran tc when v(clk)=$&vh rise=1
  meas tran td when v(clk)=$&vh rise=2
  let tl = -1
  if tc > 0 and td > tc
    let tl = (td - tc)
  end
  let th = $th_s
  if th > 0 and tl > 0
    let err = 100 * (tl / (4 * th) - 1)
    let thn = th * 1e9
    let tln = tl * 1e9
    echo "period_high_c{$code}_ns = $&thn"
    echo "period_low_c{$code}_ns = $&tln"
    echo "ratio_error_pct = $&err"
    echo "ratio_error_c{$code}_pct = $&err"
  else
    echo "window_incomplete_c{$code} = 1"
  end
  destroy all
end
.endc
.end

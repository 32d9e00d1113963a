fusee-clock range bench: the 8 MHz range against a quarter of the 32 MHz range, same code
* Codes 0 and 63 (the span's ends, where a fixed bank cancels td worst: design review R3),
* both ranges stepped inside one run, so a mismatch sample keeps its draw. Each window starts
* settled, from the start state below (ramp A released from 0 V, ramp B held, the latch in
* its EN preset); the latch's state 1 ns after the release is printed as start_q_* and
* start_qb_*. Each window measures one period from the first rising edge of CLK.
* Prints ratio_error_pct = 100 * (T_low / (4 T_high) - 1) once a code (both are judged),
* the same as ratio_error_c0_pct and ratio_error_c63_pct, and the periods as
* period_high_cNN_ns / period_low_cNN_ns. A window without two rising edges of CLK (a failed
* transient among them), or whose latch has left Q = 1, QB = 0 by 1 ns, prints
* window_incomplete_cNN instead, so the row has no value.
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
Vrg  rngn 0 {vdd*(1-lowrange)}
* codes 0 and 63 set all six pins alike
Vt5  t5n  0 {vdd*(1-code/63)}
Vt4  t4n  0 {vdd*(1-code/63)}
Vt3  t3n  0 {vdd*(1-code/63)}
Vt2  t2n  0 {vdd*(1-code/63)}
Vt1  t1n  0 {vdd*(1-code/63)}
Vt0  t0n  0 {vdd*(1-code/63)}
.param code=0 lowrange=0

* START STATE
.include benches/start_state.spice
* RANGE as the window's
.nodeset v(rng)={lowrange*vdd}
.control
* Each window is parsed afresh (alterparam, reset), so that its operating point owes nothing
* to the window before. A reset drops the options, which are set again.
foreach code 0 63
  alterparam code=$code
  alterparam lowrange=0
  reset
  option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
  let vh = vsup / 2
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
  if ta > 0 and tb > ta and sq > 0.9 * vsup and sqb < 0.1 * vsup
    let th = (tb - ta)
  end
  set th_s = "$&th"
  destroy all
  alterparam lowrange=1
  reset
  option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
  let vh = vsup / 2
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
  if tc > 0 and td > tc and sq > 0.9 * vsup and sqb < 0.1 * vsup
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

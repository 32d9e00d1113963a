fusee-clock span bench: codes to spare between the 32 MHz code and either end of 0..63
* Two short settled windows (codes 2 and 61), no search: the period is linear in the code
* (T = 2 (R(code) C + td), R linear in the code), so the code that meets 32 MHz is
* interpolated, rounded to the nearest code as the search ends, and
* code_spare = min(code, 63 - code); below 2 (or negative, outside the span) misses the row.
* Each window starts from the range bench's start state (below); start_q_* and start_qb_* are
* the latch 1 ns after the release. A window without two rising edges of CLK (a failed
* transient among them), or whose latch has left Q = 1, QB = 0 by 1 ns, prints
* window_incomplete instead of the figures, so the row has no value.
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
Vt1  t1n  0 0
Vt0  t0n  0 {vdd}

* START STATE
.include benches/start_state.spice
* RANGE low, the 32 MHz range
.nodeset v(rng)=0
.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
let vh = vsup / 2
* code 2 = 000010
tran 200p 120n
meas tran sq find v(xo.xl.q) at=1n
meas tran sqb find v(xo.xl.qb) at=1n
echo "start_q_c2 = $&sq"
echo "start_qb_c2 = $&sqb"
let ta = -1
let tb = -1
meas tran ta when v(clk)=$&vh rise=1
meas tran tb when v(clk)=$&vh rise=2
let tw = -1
if ta > 0 and tb > ta and sq > 0.9 * vsup and sqb < 0.1 * vsup
  let tw = (tb - ta)
end
set t2_s = "$&tw"
destroy all
* code 61 = 111101
alter Vt5 dc = 0
alter Vt4 dc = 0
alter Vt3 dc = 0
alter Vt2 dc = 0
alter Vt1 dc = vsup
alter Vt0 dc = 0
tran 200p 120n
meas tran sq find v(xo.xl.q) at=1n
meas tran sqb find v(xo.xl.qb) at=1n
echo "start_q_c61 = $&sq"
echo "start_qb_c61 = $&sqb"
let tc = -1
let td = -1
meas tran tc when v(clk)=$&vh rise=1
meas tran td when v(clk)=$&vh rise=2
let t61 = -1
if tc > 0 and td > tc and sq > 0.9 * vsup and sqb < 0.1 * vsup
  let t61 = (td - tc)
end
let t2 = $t2_s
if t2 > 0 and t61 > 0
  let tstar = 1 / 32e6
  let cstar = 2 + (t2 - tstar) / (t2 - t61) * 59
  let cnear = floor(cstar + 0.5)
  let spare = cnear
  if 63 - cnear < spare
    let spare = 63 - cnear
  end
  let f2 = 1e-6 / t2
  let f61 = 1e-6 / t61
  echo "freq_c2_mhz = $&f2"
  echo "freq_c61_mhz = $&f61"
  echo "code_est = $&cstar"
  echo "code_spare = $&spare"
else
  echo "window_incomplete = 1"
end
.endc
.end

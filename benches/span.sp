fusee-clock span bench: codes to spare between the 32 MHz code and either end of 0..63
* Two short settled windows (codes 2 and 61), no search: the period is linear in the code
* (T = 2 (R(code) C + td), R linear in the code), so the code that meets 32 MHz is
* interpolated, rounded to the nearest code as the search ends, and
* code_spare = min(code, 63 - code); below 2 (or negative, outside the span) misses the row.
.include spice/fc_osc.spice
.csparam vsup = {vdd}
XO vdd 0 en rng t5 t4 t3 t2 t1 t0 clk fc_osc
CL clk 0 50f
Vd vdd 0 {vdd}
Ven en 0 {vdd}
Vrg rng 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 {vdd}
Vt2 t2 0 0
Vt1 t1 0 {vdd}
Vt0 t0 0 0
.ic v(xo.rampa)=0 v(xo.rampb)=0 v(xo.rsta)=0 v(xo.rstb)={vdd}
.control
option method=gear reltol=1e-4
let vh = vsup / 2
* code 2 = 000010
alter Vt3 dc = 0
tran 100p 320n
meas tran ta when v(clk)=$&vh rise=1
meas tran tb when v(clk)=$&vh rise=5
let tw = (tb - ta) / 4
set t2_s = "$&tw"
destroy all
* code 61 = 111101
alter Vt5 dc = vsup
alter Vt4 dc = vsup
alter Vt3 dc = vsup
alter Vt2 dc = vsup
alter Vt1 dc = 0
alter Vt0 dc = vsup
tran 100p 320n
meas tran tc when v(clk)=$&vh rise=1
meas tran td when v(clk)=$&vh rise=5
let t61 = (td - tc) / 4
let t2 = $t2_s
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
.endc
.end

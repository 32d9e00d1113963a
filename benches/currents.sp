fusee-clock currents bench: supply current of each block, running at code 32, high range
* The cells are wired as in spice/fc_osc.spice, but each block has its own supply source
* (all at the corner's VDD), so each block's mean current over four settled periods can be
* set against the specification's budget: bias and resistor branch 25 uA, comparators 30,
* ramp charging 20, latch and buffer 10 (the latch's includes the 50 fF load on CLK).
.csparam vsup = {vdd}
XR  rtop 0 t5 0 0 0 0 0 fc_rdac
XB  vb 0 en rtop vbp fc_bias
XRA vr 0 en vbp rsta 0 rampa fc_ramp
XRB vr 0 en vbp rstb 0 rampb fc_ramp
XCA vc 0 en vbp rampa rb fc_cmp
XCB vc 0 en vbp rampb sb fc_cmp
XL  vl 0 en sb rb rsta rstb clk fc_latch
CL clk 0 50f
Vb vb 0 {vdd}
Vr vr 0 {vdd}
Vc vc 0 {vdd}
Vl vl 0 {vdd}
Ven en 0 {vdd}
Vt5 t5 0 {vdd}
.ic v(rampa)=0 v(rampb)=0 v(rsta)=0 v(rstb)={vdd}
.control
option method=gear reltol=1e-4
let vh = vsup / 2
tran 100p 320n
meas tran ta when v(clk)=$&vh rise=1
meas tran tb when v(clk)=$&vh rise=5
let ib = -i(Vb)
let ir = -i(Vr)
let ic = -i(Vc)
let il = -i(Vl)
meas tran i_b avg ib from=$&ta to=$&tb
meas tran i_r avg ir from=$&ta to=$&tb
meas tran i_c avg ic from=$&ta to=$&tb
meas tran i_l avg il from=$&ta to=$&tb
let f = 4 / (tb - ta) / 1e6
let b = i_b * 1e6
let r = i_r * 1e6
let c = i_c * 1e6
let l = i_l * 1e6
let tot = b + r + c + l
let p = tot * vsup
echo "freq_mhz = $&f"
echo "i_bias_ua = $&b"
echo "i_ramps_ua = $&r"
echo "i_comparators_ua = $&c"
echo "i_latch_ua = $&l"
echo "i_total_ua = $&tot"
echo "power_total_uw = $&p"
.endc
.end

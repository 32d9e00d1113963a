fusee-clock currents bench: supply current of each block, running at code 32, high range
* The cells are wired as in spice/fc_osc.spice, but each block has its own supply source
* (all at the corner's VDD), so each block's mean current over four settled periods can be
* set against the specification's budget: bias and resistor branch 25 uA, comparators 30,
* ramp charging 20, latch and buffer 10 (the latch's includes the 50 fF load on CLK). The
* two hand-over delays of the 8 MHz range have a supply of their own (no budget line).
* The nets between the cells carry the same wire loads as in fc_osc. The pins come from
* drivers (benches/drivers.spice) on a supply of their own, whose sources give the
* complement. The window starts as in the range bench (.ic on the ramps and the latch).
.include benches/drivers.spice
.csparam vsup = {vdd}
XR  rtop 0 t5 t4 t3 t2 t1 t0 fc_rdac
XB  vb 0 en rtop vbp fc_bias
XRA vr 0 en vbp rsta rng rampa fc_ramp
XRB vr 0 en vbp rstb rng rampb fc_ramp
XCA vc 0 en vbp rampa rbc rsta fc_cmp
XCB vc 0 en vbp rampb sbc rstb fc_cmp
XDA vy 0 rng vbp rbc rb fc_rdly
XDB vy 0 rng vbp sbc sb fc_rdly
XL  vl 0 en sb rb rsta rstb clk fc_latch
CL clk 0 50f
Vb vb 0 {vdd}
Vr vr 0 {vdd}
Vc vc 0 {vdd}
Vl vl 0 {vdd}
Vy vy 0 {vdd}

* WIRE LOADS BETWEEN CELLS (as in fc_osc)
CWRTOP  rtop  0 3f
CWVBP   vbp   0 15f
CWRAMPA rampa 0 2f
CWRAMPB rampb 0 2f
CWRBC   rbc   0 2f
CWSBC   sbc   0 2f
CWRB    rb    0 1f
CWSB    sb    0 1f
CWRSTA  rsta  0 6f
CWRSTB  rstb  0 6f
CWEN    en    0 20f
CWRANGE rng   0 10f
CWT5    t5    0 5f
CWT4    t4    0 5f
CWT3    t3    0 5f
CWT2    t2    0 5f
CWT1    t1    0 5f
CWT0    t0    0 5f

* PIN DRIVERS (code 32)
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
Vt5  t5n  0 0
Vt4  t4n  0 {vdd}
Vt3  t3n  0 {vdd}
Vt2  t2n  0 {vdd}
Vt1  t1n  0 {vdd}
Vt0  t0n  0 {vdd}

.ic v(rampa)=0 v(rampb)=0 v(xl.q)={vdd} v(xl.qb)=0
.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
let vh = vsup / 2
tran 100p 320n
meas tran ta when v(clk)=$&vh rise=1
meas tran tb when v(clk)=$&vh rise=5
let ib = -i(Vb)
let ir = -i(Vr)
let ic = -i(Vc)
let il = -i(Vl)
let iy = -i(Vy)
meas tran i_b avg ib from=$&ta to=$&tb
meas tran i_r avg ir from=$&ta to=$&tb
meas tran i_c avg ic from=$&ta to=$&tb
meas tran i_l avg il from=$&ta to=$&tb
meas tran i_y avg iy from=$&ta to=$&tb
let f = 4 / (tb - ta) / 1e6
let b = i_b * 1e6
let r = i_r * 1e6
let c = i_c * 1e6
let l = i_l * 1e6
let y = i_y * 1e6
let tot = b + r + c + l + y
let p = tot * vsup
echo "freq_mhz = $&f"
echo "i_bias_ua = $&b"
echo "i_ramps_ua = $&r"
echo "i_comparators_ua = $&c"
echo "i_latch_ua = $&l"
echo "i_delays_ua = $&y"
echo "i_total_ua = $&tot"
echo "power_total_uw = $&p"
.endc
.end

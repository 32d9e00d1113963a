fusee-clock clk_out bench: CLK duty and edges in both ranges at code 32, and the supply current with EN low
.include spice/fc_osc.spice
.include benches/drivers.spice
.csparam vsup = {vdd}
* EN falls only in the idle runs, which set t_off
.param t_off = 1
XO vdd 0 en rng t5 t4 t3 t2 t1 t0 clk fc_osc
CL clk 0 50f
Vd vdd 0 {vdd}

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
Ven  enn  0 pwl(0 0 {t_off} 0 {t_off+0.1n} {vdd})
Vrg  rngn 0 {vdd}
Vt5  t5n  0 0
Vt4  t4n  0 {vdd}
Vt3  t3n  0 {vdd}
Vt2  t2n  0 {vdd}
Vt1  t1n  0 {vdd}
Vt0  t0n  0 {vdd}

.ic v(xo.rampa)=0 v(xo.rampb)=0 v(xo.xl.q)={vdd} v(xo.xl.qb)=0
.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
set wr_vecnames

* RUNNING, EACH RANGE
tran 200p 360n
wrdata clk_high.dat v(clk)
destroy all
alter Vrg dc = 0
tran 200p 1.4u
wrdata clk_low.dat v(clk)
destroy all

* EN LOW, EACH RANGE
* EN falls at 10 ns, before the first comparator fires, and the step may then grow to 10 ns,
* so that 50 us of idle cost little. With the oscillator running, steps of 2 and 10 ns had
* stopped these runs on a time step too small at RTOP as a comparator fired. The idle
* current came out the same with 200 ps, 2 ns and 10 ns steps (within 1 pA at tt). Every
* node is written on the 500 ns grid for the post.
alterparam t_off = 10n
reset
alter Vrg dc = vsup
tran 500n 50.5u 0 10n
wrdata idle_high.dat v(en) v(clk) i(vd)
linearize
wrdata idle_high_nodes.dat all
destroy all
alter Vrg dc = 0
tran 500n 50.5u 0 10n
wrdata idle_low.dat v(en) v(clk) i(vd)
linearize
wrdata idle_low_nodes.dat all
.endc
.end

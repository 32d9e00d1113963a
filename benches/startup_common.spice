* fusee-clock startup benches: the oscillator at code 32 in the 32 MHz range, EN rising at
* 50 ns from EN = 0 settled, shared by startup.sp and startup_fine.sp.
.include spice/fc_osc.spice
.include benches/drivers.spice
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
Ven  enn  0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
Vrg  rngn 0 {vdd}
Vt5  t5n  0 0
Vt4  t4n  0 {vdd}
Vt3  t3n  0 {vdd}
Vt2  t2n  0 {vdd}
Vt1  t1n  0 {vdd}
Vt0  t0n  0 {vdd}

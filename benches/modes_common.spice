* fusee-clock modes benches: the oscillator, its pin drivers and the settled start, shared by
* modes_trim.sp, modes_en.sp and modes_range.sp. Each deck gives the sources of EN, RANGE
* and TRIM (through the drivers' inputs enn, rngn and t5n..t0n) and the run.
.include spice/fc_osc.spice
.include benches/drivers.spice

XO vdd 0 en rng t5 t4 t3 t2 t1 t0 clk fc_osc
CL clk 0 50f
Vd vdd 0 {vdd}

* PIN DRIVERS
* Each pin through a driver (benches/drivers.spice), whose source gives the complement.
Vio vio 0 {vdd}
XDEN  vio 0 enn  en  pin_driver
XDRNG vio 0 rngn rng pin_driver
XDT5  vio 0 t5n  t5  pin_driver
XDT4  vio 0 t4n  t4  pin_driver
XDT3  vio 0 t3n  t3  pin_driver
XDT2  vio 0 t2n  t2  pin_driver
XDT1  vio 0 t1n  t1  pin_driver
XDT0  vio 0 t0n  t0  pin_driver

* Each run starts settled: ramps at 0 V, the latch at Q = 1, QB = 0.
.ic v(xo.rampa)=0 v(xo.rampb)=0 v(xo.xl.q)={vdd} v(xo.xl.qb)=0

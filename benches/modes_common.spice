* fusee-clock modes benches: the oscillator, its pin drivers, the settled start and the run,
* shared by modes_trim.sp, modes_en.sp and modes_range.sp. Each deck gives the sources of
* EN, RANGE and TRIM (through the drivers' inputs enn, rngn and t5n..t0n), the supply as
* vsup and the run's length as tstop (.csparam), and includes this file.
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

.control
* The window benches' tolerances (design failures, "a time step too small at RTOP"): with
* reltol 1e-3 these decks stopped with a time step too small at RTOP at slow_cold and fast_hot
* as a comparator fired. The 200 ps step is theirs too.
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
save v(clk) v(en) v(rng) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 200p $&tstop
let vh = vsup / 2
let code = 32*(v(t5) gt vh) + 16*(v(t4) gt vh) + 8*(v(t3) gt vh) + 4*(v(t2) gt vh) + 2*(v(t1) gt vh) + (v(t0) gt vh)
wrdata modes_pins.dat v(clk) v(en) v(rng) code
.endc

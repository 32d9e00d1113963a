fusee-clock startup bench: from EN rising to every period within 1 % of the settled one
* Starts from EN = 0 settled (bias off, ramps held at 0 V, latch preset); EN rises at 50 ns.
* Code 32 (the centre code): the bias and the first hand-overs, not the code, set the
* settling. CLK is written out, and benches/startup_post.py takes every period from its
* rising edges, the settled period from the last five, counts the hand-overs (fails with
* fewer than three: design review R1) and prints settle_us.
* The pins come from drivers (benches/drivers.spice), whose sources give the complement:
* EN's source falls at 50 ns with a 100 ps edge.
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

.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
tran 200p 2u
wrdata startup_clk.dat v(clk) v(xo.rampa) v(xo.rampb) v(xo.rtop)
echo "t_enable_ns = 50"
.endc
.end

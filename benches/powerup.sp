fusee-clock powerup bench: EN tied to VDD, supply ramping slowly from 0 V (review table, case 1)
* There is no EN = 0 phase, so nothing presets the latch or holds the ramps: before the
* bias is up both comparator outputs could be low (SB = RB = 0), and without RB's priority
* in fc_latch that state would hold Q = QB = 1 with both ramps free. VDD rises over 5 us to
* the corner's supply and stays there 0.6 us; benches/startup_post.py (enable time = 5 us,
* count only) counts the hand-overs after the supply is up, and row powerup_handovers fails
* with fewer than three. With the priority removed from the latch (the planted fault) this
* bench still counts more than three at every corner (design failures, "The latch fault is
* not caught at power-up"): in this design the power-up does not reach SB = RB = 0, so the
* priority itself is held by row latch_reset_priority of configuration fc_latch.
* The pins come from drivers (benches/drivers.spice) on the ramping supply, with their
* inputs tied: EN and TRIM5 follow VDD up, RANGE and TRIM4..0 stay low.
.include spice/fc_osc.spice
.include benches/drivers.spice
XO vdd 0 en rng t5 t4 t3 t2 t1 t0 clk fc_osc
CL clk 0 50f
Vd vdd 0 pwl(0 0 5u {vdd})

* PIN DRIVERS
XDEN  vdd 0 0   en  pin_driver
XDRNG vdd 0 vdd rng pin_driver
XDT5  vdd 0 0   t5  pin_driver
XDT4  vdd 0 vdd t4  pin_driver
XDT3  vdd 0 vdd t3  pin_driver
XDT2  vdd 0 vdd t2  pin_driver
XDT1  vdd 0 vdd t1  pin_driver
XDT0  vdd 0 vdd t0  pin_driver

.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
tran 200p 5.6u
wrdata startup_clk.dat v(clk)
.endc
.end

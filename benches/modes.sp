fusee-clock modes bench: TRIM, EN and RANGE changed while the oscillator runs
* One transient from a settled start at code 0 (.ic: ramps at 0 V, latch at Q = 1, QB = 0):
* TRIM steps 0 -> 63 -> 0 -> 32, then at code 32 (the centre code) EN goes low for 5 ns and
* for 200 ns, and RANGE switches 0 -> 1 and 1 -> 0 in mid-ramp. Each change is followed
* by 1.0 us (1.2 us in the low range), which holds the settling and a settled tail of five
* periods; a change that has not settled within its segment fails, which is stricter than
* the 1.5 us that the row allows, and keeps the run short. The pins come from drivers
* (benches/drivers.spice) whose sources give the complement with 100 ps edges.
* benches/modes_post.py reads CLK, EN, RANGE and the code from modes_pins.dat and prints
* the runts, stops, resumed EN pulses and the settling after each change.
.include spice/fc_osc.spice
.include benches/drivers.spice
.csparam vsup = {vdd}

* SCHEDULE
.param t_trim63=0.3u t_trim0=1.3u t_trim32=2.3u
.param t_en5=3.3u t_en200=4.305u t_low=5.5125u t_high=6.7125u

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
Ven enn 0 pwl(0 0 {t_en5} 0 {t_en5+0.1n} {vdd} {t_en5+5n} {vdd} {t_en5+5.1n} 0
+ {t_en200} 0 {t_en200+0.1n} {vdd} {t_en200+200n} {vdd} {t_en200+200.1n} 0)

* RANGE SEQUENCER
* The tester moves RANGE a fixed time after a rising edge of CLK, so that the change falls
* in mid-ramp at every corner: 8 ns into a 32 MHz half-period, 30 ns into an 8 MHz one.
* t_low and t_high arm it.
Vup up 0 pwl(0 0 {t_low} 0 {t_low+0.1n} {vdd})
Vdn down 0 pwl(0 0 {t_high} 0 {t_high+0.1n} {vdd})
Aadc [clk up down] [clkd upd downd] to_digital
Ad8 clkd clk8 delay8
Ad30 clkd clk30 delay30
Afu upd clk8 NULL NULL rup NULL sample
Afd downd clk30 NULL NULL rdown NULL sample
Asel [rup ~rdown] rsel nand
Adac [rsel] [rngn] to_analog
.model to_digital adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
.model delay8 d_buffer(rise_delay=8n fall_delay=8n)
.model delay30 d_buffer(rise_delay=30n fall_delay=30n)
.model sample d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0)
.model nand d_nand(rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
Vt5 t5n 0 pwl(0 {vdd} {t_trim63} {vdd} {t_trim63+0.1n} 0 {t_trim0} 0 {t_trim0+0.1n} {vdd}
+ {t_trim32} {vdd} {t_trim32+0.1n} 0)
Vt4 t4n 0 pwl(0 {vdd} {t_trim63} {vdd} {t_trim63+0.1n} 0 {t_trim0} 0 {t_trim0+0.1n} {vdd})
Vt3 t3n 0 pwl(0 {vdd} {t_trim63} {vdd} {t_trim63+0.1n} 0 {t_trim0} 0 {t_trim0+0.1n} {vdd})
Vt2 t2n 0 pwl(0 {vdd} {t_trim63} {vdd} {t_trim63+0.1n} 0 {t_trim0} 0 {t_trim0+0.1n} {vdd})
Vt1 t1n 0 pwl(0 {vdd} {t_trim63} {vdd} {t_trim63+0.1n} 0 {t_trim0} 0 {t_trim0+0.1n} {vdd})
Vt0 t0n 0 pwl(0 {vdd} {t_trim63} {vdd} {t_trim63+0.1n} 0 {t_trim0} 0 {t_trim0+0.1n} {vdd})

.ic v(xo.rampa)=0 v(xo.rampb)=0 v(xo.xl.q)={vdd} v(xo.xl.qb)=0
.control
* reltol 1e-3 and 250 ps steps cut the run by more than half. Against 1e-4 and 100 ps
* they shorten every period by about 0.2 % alike, so the settling and runt checks, which
* compare periods with each other, are unmoved. Gear integration stopped with a time step
* too small at 3.19 us on the extracted cells (tt), and the trapezoidal rule passed there.
option reltol=1e-3 rshunt=1e12
save v(clk) v(en) v(rng) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 250p 7.7125u
let vh = vsup / 2
let code = 32*(v(t5) gt vh) + 16*(v(t4) gt vh) + 8*(v(t3) gt vh) + 4*(v(t2) gt vh) + 2*(v(t1) gt vh) + (v(t0) gt vh)
wrdata modes_pins.dat v(clk) v(en) v(rng) code
.endc
.end

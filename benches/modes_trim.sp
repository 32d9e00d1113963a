fusee-clock modes bench, TRIM: the code stepped 0 -> 63 -> 0 -> 32 while the oscillator runs
* From a settled start at code 0, TRIM steps to 63 at 0.3 us, to 0 at 1.3 us and to 32 at
* 2.3 us, with EN and RANGE high throughout. Each step is followed by 1.0 us, which holds the
* settling and a settled tail of five periods; a step that has not settled within its
* segment fails, which is stricter than the 1.5 us that the row allows. The last segment,
* at code 32 in the 32 MHz range, gives the runt reference. benches/modes_post.py reads
* CLK, EN, RANGE and the code from modes_pins.dat and prints the runts, stops and the
* settling after each step.
.csparam vsup = {vdd}
.csparam tstop = 3.3u
.param t_trim63=0.3u t_trim0=1.3u t_trim32=2.3u
.include benches/modes_common.spice

* RANGE held low (the 32 MHz range) through its driver
Vrg rngn 0 {vdd}
Ven enn 0 0
Vt5 t5n 0 pwl(0 {vdd} {t_trim63} {vdd} {t_trim63+0.1n} 0 {t_trim0} 0 {t_trim0+0.1n} {vdd}
+ {t_trim32} {vdd} {t_trim32+0.1n} 0)
Vt4 t4n 0 pwl(0 {vdd} {t_trim63} {vdd} {t_trim63+0.1n} 0 {t_trim0} 0 {t_trim0+0.1n} {vdd})
Vt3 t3n 0 pwl(0 {vdd} {t_trim63} {vdd} {t_trim63+0.1n} 0 {t_trim0} 0 {t_trim0+0.1n} {vdd})
Vt2 t2n 0 pwl(0 {vdd} {t_trim63} {vdd} {t_trim63+0.1n} 0 {t_trim0} 0 {t_trim0+0.1n} {vdd})
Vt1 t1n 0 pwl(0 {vdd} {t_trim63} {vdd} {t_trim63+0.1n} 0 {t_trim0} 0 {t_trim0+0.1n} {vdd})
Vt0 t0n 0 pwl(0 {vdd} {t_trim63} {vdd} {t_trim63+0.1n} 0 {t_trim0} 0 {t_trim0+0.1n} {vdd})

.end

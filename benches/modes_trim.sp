fusee-clock modes bench, TRIM: the code stepped 0 -> 63 -> 0 -> 32 while the oscillator runs
* From a settled start at code 0, TRIM steps to 63 at 0.3 us, to 0 at 1.3 us and to 32 at
* 2.3 us, with EN and RANGE high throughout. Each step is followed by 1.0 us, which holds the
* settling and a settled tail of five periods; a step that has not settled within its
* segment fails, which is stricter than the 1.5 us that the row allows. The last segment,
* at code 32 in the 32 MHz range, gives the runt reference. benches/modes_post.py reads
* CLK, EN, RANGE and the code from modes_pins.dat and prints the runts, stops and the
* settling after each step.
.csparam vsup = {vdd}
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

.control
* The window benches' tolerances (design failures, "a time step too small at RTOP"): with
* reltol 1e-3 these decks stopped with a time step too small at RTOP at slow_cold and fast_hot
* as a comparator fired. The 200 ps step is theirs too.
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
save v(clk) v(en) v(rng) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 200p 3.3u
let vh = vsup / 2
let code = 32*(v(t5) gt vh) + 16*(v(t4) gt vh) + 8*(v(t3) gt vh) + 4*(v(t2) gt vh) + 2*(v(t1) gt vh) + (v(t0) gt vh)
wrdata modes_pins.dat v(clk) v(en) v(rng) code
.endc
.end

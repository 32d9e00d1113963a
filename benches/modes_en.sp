fusee-clock modes bench, EN: EN low for 5 ns and for 200 ns while the oscillator runs
* From a settled start at code 32 (the centre code) in the 32 MHz range, EN goes low for
* 5 ns at 0.6 us and for 200 ns at 1.605 us; 1.2 us follow the end of each pulse, for the
* settling and a settled tail of five periods. CLK must resume after each pulse and never
* stop otherwise. benches/modes_post.py reads CLK, EN, RANGE and the code from
* modes_pins.dat and prints the runts, stops, resumed pulses and the settling after each.
.csparam vsup = {vdd}
.param t_en5=0.6u t_en200=1.605u
.include benches/modes_common.spice

* RANGE held low (the 32 MHz range) through its driver
Vrg rngn 0 {vdd}
Ven enn 0 pwl(0 0 {t_en5} 0 {t_en5+0.1n} {vdd} {t_en5+5n} {vdd} {t_en5+5.1n} 0
+ {t_en200} 0 {t_en200+0.1n} {vdd} {t_en200+200n} {vdd} {t_en200+200.1n} 0)
* code 32 = 100000
Vt5 t5n 0 0
Vt4 t4n 0 {vdd}
Vt3 t3n 0 {vdd}
Vt2 t2n 0 {vdd}
Vt1 t1n 0 {vdd}
Vt0 t0n 0 {vdd}

.control
* The window benches' tolerances (design failures, "a time step too small at RTOP"): with
* reltol 1e-3 these decks stopped with a time step too small at RTOP at slow_cold and fast_hot
* as a comparator fired. The 200 ps step is theirs too.
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
save v(clk) v(en) v(rng) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 200p 3.0125u
let vh = vsup / 2
let code = 32*(v(t5) gt vh) + 16*(v(t4) gt vh) + 8*(v(t3) gt vh) + 4*(v(t2) gt vh) + 2*(v(t1) gt vh) + (v(t0) gt vh)
wrdata modes_pins.dat v(clk) v(en) v(rng) code
.endc
.end

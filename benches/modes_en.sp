fusee-clock modes bench, EN: EN low for 5 ns and for 200 ns while the oscillator runs
* From a settled start at code 32 (the centre code) in the 32 MHz range, EN goes low for
* 5 ns at 0.6 us and for 200 ns at 1.605 us; 1.2 us follow the end of each pulse, for the
* settling and a settled tail of five periods. CLK must resume after each pulse and never
* stop otherwise. benches/modes_post.py reads CLK, EN, RANGE and the code from
* modes_pins.dat and prints the runts, stops, resumed pulses and the settling after each.
.csparam vsup = {vdd}
.csparam tstop = 3.0125u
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

.end

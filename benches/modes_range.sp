fusee-clock modes bench, RANGE: 32 -> 8 MHz and back, each in mid-ramp, while the oscillator runs
* From a settled start at code 32 (the centre code) in the 32 MHz range, the sequencer below
* moves RANGE to the 8 MHz range after the first CLK edge past 0.6 us and back after the
* first past 1.8 us, each in mid-ramp. The 8 MHz segment has 1.2 us and the last, 32 MHz
* segment 1.0 us, for the settling and a settled tail of five periods; the last segment
* gives the runt reference. benches/modes_post.py reads CLK, EN, RANGE and the code from
* modes_pins.dat and prints the runts, stops, the settling after each edge and the phase of
* each edge in its half-period.
.csparam vsup = {vdd}
.csparam tstop = 2.85u
.param t_low=0.6u t_high=1.8u
.include benches/modes_common.spice

Ven enn 0 0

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

* code 32 = 100000
Vt5 t5n 0 0
Vt4 t4n 0 {vdd}
Vt3 t3n 0 {vdd}
Vt2 t2n 0 {vdd}
Vt1 t1n 0 {vdd}
Vt0 t0n 0 {vdd}

.end

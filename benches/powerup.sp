fusee-clock powerup bench: EN tied to VDD, supply ramping slowly from 0 V (design review, second round, case 1)
* There is no EN = 0 phase, so nothing presets the latch or holds the ramps: before the
* bias is up both comparator outputs can be low (SB = RB = 0). Without RB's priority in
* fc_latch that state holds Q = QB = 1, both ramps run free past the threshold and CLK
* stops for good. VDD rises over 5 us to the corner's supply and stays there 1 us;
* benches/startup_post.py (enable time = 5 us, count only) counts the hand-overs after the supply is up
* and row powerup_handovers fails with fewer than three.
.include spice/fc_osc.spice
XO vdd 0 vdd 0 t5 t4 t3 t2 t1 t0 clk fc_osc
CL clk 0 50f
Vd vdd 0 pwl(0 0 5u {vdd})
Vt5 t5 0 pwl(0 0 5u {vdd})
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.control
option method=gear reltol=1e-4
tran 200p 6.3u
wrdata startup_clk.dat v(clk)
.endc
.end

fusee-clock startup bench: from EN rising to every period within 1 % of the settled one
* Starts from EN = 0 settled (bias off, ramps held at 0 V, latch preset); EN rises at 50 ns.
* Code 32 (the centre code): the bias and the first hand-overs, not the code, set the
* settling. CLK is written out, and benches/startup_post.py takes every period from its
* rising edges, the settled period from the last five, counts the hand-overs (fails with
* fewer than three: design review R1) and prints settle_us.
.include spice/fc_osc.spice
XO vdd 0 en rng t5 t4 t3 t2 t1 t0 clk fc_osc
CL clk 0 50f
Vd vdd 0 {vdd}
Ven en 0 pwl(0 0 50n 0 50.1n {vdd})
Vrg rng 0 0
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
.control
option method=gear reltol=1e-4
tran 100p 3u
wrdata startup_clk.dat v(clk) v(xo.rampa) v(xo.rampb) v(xo.rtop)
echo "t_enable_ns = 50"
.endc
.end

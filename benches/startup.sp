fusee-clock startup bench: from EN rising to every period within 1 % of the settled one
* Starts from EN = 0 settled (bias off, ramps held at 0 V, latch preset); EN rises at 50 ns.
* Code 32 (the centre code): the bias and the first hand-overs, not the code, set the
* settling. CLK is written out, and benches/startup_post.py takes every period from its
* rising edges, the settled period from the last five, counts the hand-overs (fails with
* fewer than three: design review R1) and prints settle_us.
* The pins come from drivers (benches/drivers.spice), whose sources give the complement:
* EN's source falls at 50 ns with a 100 ps edge.
.include benches/startup_common.spice

.control
* The settled periods scatter by up to 0.048 % at this step (fast_hot), enough for the 1 %
* row and too much for 0.1 %: startup_fine.sp runs the same deck at 50 ps for that figure.
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
tran 200p 2u
wrdata startup_clk.dat v(clk) v(xo.rampa) v(xo.rampb) v(xo.rtop)
echo "t_enable_ns = 50"
.endc
.end

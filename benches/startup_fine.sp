fusee-clock startup bench at a fine step: from EN rising to every period within 0.1 % of the settled one
.include benches/startup_common.spice

.control
* 50 ps holds the settled periods' scatter well inside half of the 0.1 % band (31 ps at
* 32 MHz), which 200 ps did not at slow_cold and fast_hot. The run takes twice as long as
* the startup bench.
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
tran 50p 2u
wrdata startup_clk.dat v(clk)
echo "t_enable_ns = 50"
.endc
.end

latch_cell: fc_latch hand-over from comparator-like inverter edges into the ramp switch and clock loads

XL vdd 0 en sb rb rsta rstb clk fc_latch
Cclk clk 0 50f
Crsa rsta 0 10f
Crsb rstb 0 10f

Vd vdd 0 {vdd}

* DRIVERS
* Each input comes from an inverter of kit devices fed by a 100 ps edge.
* EN rises at 1 ns, RB pulses low at 3 ns (hand-over A), SB at 6 ns (hand-over B). At 9 ns
* both fall together and stay low, as when both comparators have fired at power-up (review
* table, case 1): RB's priority must give Q = 0, so RSTA = 1 holds ramp A in
* reset and RSTB = 0. priority_swing = (V(RSTA) - V(RSTB)) / VDD at 11 ns is near 1 then,
* and near 0 when both resets are off (Q = QB = 1, both ramps run free).
Ven ena 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vrb rba 0 pwl(0 0 3n 0 3.1n {vdd} 4.5n {vdd} 4.6n 0 9n 0 9.1n {vdd})
Vsb sba 0 pwl(0 0 6n 0 6.1n {vdd} 7.5n {vdd} 7.6n 0 9n 0 9.1n {vdd})
XPEN en ena vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNEN en ena 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPRB rb rba vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNRB rb rba 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XPSB sb sba vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNSB sb sba 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
save v(rb) v(sb) v(rsta) v(rstb) v(vdd)
tran 5p 11n
let half = mean(v(vdd))/2
meas tran a_in when v(rb)=$&half fall=1
meas tran a_out when v(rsta)=$&half rise=1 from=2n
meas tran b_in when v(sb)=$&half fall=1
meas tran b_out when v(rstb)=$&half rise=1 from=5n
let handover_a = (a_out - a_in)*1e9
let handover_b = (b_out - b_in)*1e9
let handover = (handover_a + handover_b + abs(handover_a - handover_b))/2
echo "handover_a_ns = $&handover_a"
echo "handover_b_ns = $&handover_b"
echo "handover_ns = $&handover"
meas tran rsta_end find v(rsta) at=11n
meas tran rstb_end find v(rstb) at=11n
let priority_swing = (rsta_end - rstb_end) / (2 * half)
echo "priority_swing = $&priority_swing"
.endc
.end

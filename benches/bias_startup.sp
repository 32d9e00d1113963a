fusee-clock bias_startup bench: fc_bias with fc_rdac (code 32) from EN rising
* Four unit-PMOS loads on VBP stand in for the two ramps and two comparators. Prints the
* settled IB (in the loads), V(RTOP) = VGS1, the supply current of the bias and resistor
* branch alone, and bias_settle_us: time from EN until V(RTOP) stays within 0.5 % of its
* final value (architecture, start-up budget: <= 0.8 us at slow_cold).
.csparam vsup = {vdd}
XB vdd 0 en rtop vbp fc_bias
XR rtop 0 t5 0 0 0 0 0 fc_rdac
XL1 l1 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XL2 l1 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XL3 l1 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XL4 l1 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=4
Vl l1 0 0.3
Vd vdd 0 {vdd}
Vt5 t5 0 {vdd}
Ven en 0 pwl(0 0 100n 0 100.1n {vdd})
.control
option method=gear reltol=1e-4
tran 1n 1.6u
meas tran vfin avg v(rtop) from=1.5u to=1.6u
meas tran ib avg i(Vl) from=1.5u to=1.6u
meas tran ibias avg i(Vd) from=1.5u to=1.6u
let lo = vfin * 0.995
let hi = vfin * 1.005
let vr = v(rtop)
let n = length(vr)
let k = n - 1
let tset = 0
dowhile k > 0
  if vr[k] < lo or vr[k] > hi
    let tset = time[k] - 100n
    let k = 0
  end
  let k = k - 1
end
let ts = tset * 1e6
let ib_ua = ib / 4 * 1e6
let ibr = (-ibias - ib) * 1e6
echo "bias_settle_us = $&ts"
echo "ib_ua = $&ib_ua"
echo "vgs1_v = $&vfin"
echo "i_bias_branch_ua = $&ibr"
.endc
.end

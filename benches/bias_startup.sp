fusee-clock bias_startup bench: fc_bias with fc_rdac at code 32 from EN rising, the real blocks on VBP
.csparam vsup = {vdd}

* BIAS AND RESISTOR BRANCH
XB  vb 0 en rtop vbp fc_bias
XR  rtop 0 vl 0 0 0 0 0 fc_rdac
Vb  vb 0 {vdd}

* LOADS ON VBP
* Both ramps are held in reset, so each copy of IB flows into its reset switch, and each
* comparator reads its held ramp and is held with it. The ramps have a supply of their
* own, which carries the two copies of IB that ib_ua reports. Wire loads between the
* cells as in fc_osc.
XRA vr 0 en vbp vr 0 rampa fc_ramp
XRB vr 0 en vbp vr 0 rampb fc_ramp
XCA vl 0 en vbp rampa rb vr fc_cmp
XCB vl 0 en vbp rampb sb vr fc_cmp
XL  vl 0 en sb rb rsta rstb clk fc_latch
CL  clk  0 50f
CWV vbp  0 15f
CWR rtop 0 3f
CWE en   0 20f
CWB rb   0 3f
CWS sb   0 3f
Vr  vr 0 {vdd}
Vl  vl 0 {vdd}

* EN DRIVER
XDP en enb vl vl sg13_lv_pmos w=0.15u l=0.13u ng=1
XDN en enb 0  0  sg13_lv_nmos w=0.15u l=0.13u ng=1
Venb enb 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
tran 1n 2.1u
let vh = vsup / 2
meas tran ten when v(en)=$&vh rise=1
meas tran vfin avg v(rtop) from=2u to=2.1u
meas tran ir avg i(Vr) from=2u to=2.1u
meas tran ib avg i(Vb) from=2u to=2.1u

* last time outside +-0.5 % of the final value
let lo = vfin * 0.995
let hi = vfin * 1.005
let vrt = v(rtop)
let k = length(vrt) - 1
let tout = 0
dowhile k > 0
  if vrt[k] < lo or vrt[k] > hi
    let tout = time[k]
    let k = 0
  end
  let k = k - 1
end
let ts = (tout - ten) * 1e6
let ib_ua = -ir / 2 * 1e6
let ibr = -ib * 1e6
if vfin lt 0.2
  echo "bias_startup: the bias did not start, no settling time printed"
else
  echo "bias_settle_us = $&ts"
end
echo "ib_ua = $&ib_ua"
echo "vgs1_v = $&vfin"
echo "i_bias_branch_ua = $&ibr"
.endc
.end

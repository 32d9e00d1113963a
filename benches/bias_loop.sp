fusee-clock bias_loop bench: loop gain of fc_bias, Tian probe at VBP, codes 0 and 63
.csparam vsup = {vdd}

* LOOP VIEW
* A copy of fc_bias with VBP split in two. VBPD holds the drains that drive it (MN4, the
* diode MPD, MPEN, MNS) and VBP the gates that it drives (MP1, MPR and the loads), so both
* the main loop and the positive loop through MP1 cross the probe. The copy is compared
* with the cell on every run, with and without the wire loads of the cell's simulation
* copy, and no margin is printed unless one of the two matches it.
.subckt fc_bias_loop VDD VSS EN RTOP VBP VBPD wire=0
XMN1  NB   RTOP VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMP1  NB   VBP  VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XMPR  RTOP VBP  VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XMPD  VBPD VBPD VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMN4  VBPD NB   n4s VSS sg13_lv_nmos w=4u l=1u ng=1
XRS4  n4s  VSS  VSS rppd w=1u l=140u
XCC   NB   ncz  cap_cmim w=25u l=25u
XRZ   ncz  RTOP VSS rppd w=1u l=300u
XMSI  S    RTOP VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMSP  S    ENB  VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMNS  VBPD S    VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XMPEN VBPD EN   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNEN NB   ENB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSD  S    ENB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIP  ENB  EN   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN  ENB  EN   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
CWNB   NB   VSS {wire*5.5f}
CWRTOP RTOP VSS {wire*5f}
CWVBP  VBPD VSS {wire*6.5f}
CWN4S  n4s  VSS {wire*1.5f}
CWNCZ  ncz  VSS {wire*1.5f}
CWS    S    VSS {wire*3f}
CWENB  ENB  VSS {wire*4f}
CWEN   EN   VSS {wire*2.5f}
.ends fc_bias_loop

* LOADS ON VBP
* Both ramps are held in reset, as in the idle half-period, so their IB flows into the
* reset switch. Comparator A reads its held ramp (0 V) and is held too; comparator B is
* free and sits 10 mV below its own trip, found by a sweep of VIN. The latch loads both
* outputs. Wire loads between the cells as in fc_osc.
.subckt bias_loads VDD VSS EN RTOP VBP VIN
XRA VDD VSS EN VBP VDD VSS rampa fc_ramp
XRB VDD VSS EN VBP VDD VSS rampb fc_ramp
XCA VDD VSS EN VBP rampa rb VDD fc_cmp
XCB VDD VSS EN VBP vinb sb VSS fc_cmp
XRV VIN vinb VSS rppd w=1u l=20u
XL  VDD VSS EN sb rb rsta rstb clk fc_latch
CL  clk  VSS 50f
CWV VBP  VSS 15f
CWR RTOP VSS 3f
CWB rb   VSS 3f
CWS sb   VSS 3f
.ends bias_loads

* PROBED COPIES
XP1  vdd 0 en rtop1 vbp1 vbpd1 fc_bias_loop wire=0
XRP1 rtop1 0 trim trim trim trim trim trim fc_rdac
XLP1 vdd 0 en rtop1 vbp1 vin bias_loads
Vi1  vbpd1 vbp1 dc 0 ac {vac}
Ii1  0 vbpd1 dc 0 ac {iac}
XP2  vdd 0 en rtop2 vbp2 vbpd2 fc_bias_loop wire=1
XRP2 rtop2 0 trim trim trim trim trim trim fc_rdac
XLP2 vdd 0 en rtop2 vbp2 vin bias_loads
Vi2  vbpd2 vbp2 dc 0 ac {vac}
Ii2  0 vbpd2 dc 0 ac {iac}

* THE CELL
XB   vdd 0 en rtop vbp fc_bias
XRB  rtop 0 trim trim trim trim trim trim fc_rdac
XLB  vdd 0 en rtop vbp vin bias_loads
Ib   0 vbp dc 0 ac {iac}

Vd   vdd  0 {vdd}
Ven  en   0 {vdd}
Vtr  trim 0 {vcode}
Vin  vin  0 {vinb}
.param vac=0 iac=0 vcode=0 vinb=0.4
.nodeset v(xlp1.xl.q)={vdd} v(xlp1.xl.qb)=0 v(xlp2.xl.q)={vdd} v(xlp2.xl.qb)=0
.nodeset v(xlb.xl.q)={vdd} v(xlb.xl.qb)=0

.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
foreach code 0 63
  let vc = vsup * $code / 63
  alterparam vcode = $&vc
  alterparam vac = 0
  alterparam iac = 0
  reset
  dc Vin 0.2 0.7 1m
  let vh = vsup / 2
  meas dc vtrip$code when v(xlb.sb)=$&vh fall=1
  let vt = vtrip$code - 0.01
  alterparam vinb = $&vt
  reset
  op
  let e1 = abs(v(rtop1) - v(rtop))
  let e2 = abs(v(rtop2) - v(rtop))
  set dc1 = "$&e1"
  set dc2 = "$&e2"

  * voltage injection
  alterparam vac = 1
  reset
  ac dec 50 1 10g
  set pv = $curplot
  let vx1 = v(vbpd1)
  let ip1 = i(Vi1)
  let vx2 = v(vbpd2)
  let ip2 = i(Vi2)

  * current injection
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 50 1 10g
  let t1 = -1/(1 - 1/(2*({$pv}.ip1*v(vbpd1) - {$pv}.vx1*i(Vi1)) + {$pv}.vx1 + i(Vi1)))
  let t2 = -1/(1 - 1/(2*({$pv}.ip2*v(vbpd2) - {$pv}.vx2*i(Vi2)) + {$pv}.vx2 + i(Vi2)))

  * copies against the cell, closed loop, same current into VBP
  let m1 = vecmax(mag(v(rtop1) - v(rtop)) / mag(v(rtop))) + vecmax(mag(v(vbp1) - v(vbp)) / mag(v(vbp)))
  let m2 = vecmax(mag(v(rtop2) - v(rtop)) / mag(v(rtop))) + vecmax(mag(v(vbp2) - v(vbp)) / mag(v(vbp)))
  let ok1 = (m1 lt 1e-4) & ($dc1 lt 1e-5)
  let ok2 = (m2 lt 1e-4) & ($dc2 lt 1e-5) & (ok1 = 0)
  set ok_c{$code} = "$&ok1 + $&ok2"
  echo "loop_view_wire_c$code = $&ok2"
  let t = ok1 * t1 + ok2 * t2

  * margin at the last fall of |T| through 1
  let tdb = db(t)
  let tph = cph(t) * 180 / pi
  let gdc = tdb[0]
  let t0 = real(t[0])
  meas ac fu$code when tdb=0 fall=last
  let fu = fu$code
  meas ac phu$code find tph at=$&fu
  let pm = 180 + phu$code
  let fmhz = fu / 1e6
  let sign = t0 gt 0
  set sign_c{$code} = "$&sign"
  set pm_c{$code} = "$&pm"
  if (ok1 + ok2) & sign
    echo "phase_margin_c{$code}_deg = $&pm"
    echo "unity_mhz_c$code = $&fmhz"
    echo "dc_loop_gain_db_c$code = $&gdc"
  end
end

let pa = $pm_c0
let pb = $pm_c63
let pmin = pa
if pb < pa
  let pmin = pb
end
let ok = ($ok_c0) & ($ok_c63)
let sign = $sign_c0 & $sign_c63
if ok = 0
  echo "bias_loop: neither loop view matches fc_bias, no margin printed"
else
  if sign = 0
    echo "bias_loop: the loop gain is negative at low frequency, no margin printed"
  else
    echo "phase_margin_deg = $&pmin"
  end
end
.endc
.end

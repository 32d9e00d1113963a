fc_ramp_cell: ramp charge time to the threshold in both ranges, from the real bias at code 32
.include benches/drivers.spice
.include spice/fc_bias.spice
.include spice/fc_rdac.spice
.csparam vsup = {vdd}

* BIAS AND RESISTOR BRANCH
XB  vdd 0 en rtop vbp fc_bias
XR  rtop 0 vdd 0 0 0 0 0 fc_rdac
CWV vbp  0 15f
CWR rtop 0 3f

* RAMP UNDER TEST
* A 1u/2u NMOS gate stands in for the comparator's input on RAMP.
XRP vdd 0 en vbp rst rng ramp fc_ramp
XMC 0 ramp 0 0 sg13_lv_nmos w=1u l=2u ng=1
CWP ramp 0 3f

Vd  vdd 0 {vdd}

* DRIVERS
* RST falls at 1 us, once the bias has settled.
XDEN  vdd 0 enn  en  pin_driver
XDRNG vdd 0 rngn rng pin_driver
XPR rst rsta vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNR rst rsta 0   0   sg13_lv_nmos w=1u l=0.13u ng=1
Ven  enn  0 0
Vrg  rngn 0 {vdd}
Vrst rsta 0 pwl(0 0 1u 0 1.0001u {vdd})

.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
save v(rst) v(ramp) v(rtop)
let vh = vsup / 2

tran 50p 1.03u
meas tran t_rst when v(rst)=$&vh fall=1
meas tran t_start when v(ramp)=0.1 rise=1 from=1u
meas tran t_top when v(ramp)=v(rtop) rise=1 from=1u
let t_high = (t_top - t_rst) * 1e9
let t_charge_high = (t_top - t_start) * 1e9
meas tran v_settle find v(rtop) at=0.9u
meas tran v_start find v(rtop) at=1u
echo "t_high_ns = $&t_high"
let rtop_drift = (v_start - v_settle) * 1e3
echo "rtop_drift_mv = $&rtop_drift"
set high = "$&t_high"
set charge_high = "$&t_charge_high"

alter Vrg dc = 0
tran 50p 1.11u
meas tran t_rst when v(rst)=$&vh fall=1
meas tran t_start when v(ramp)=0.1 rise=1 from=1u
meas tran t_top when v(ramp)=v(rtop) rise=1 from=1u
let t_low = (t_top - t_rst) * 1e9
let t_charge_low = (t_top - t_start) * 1e9

* The charge ratio from 0.1 V leaves out the release of the reset switch.
let ramp_ratio = t_low / $high
let charge_ratio = t_charge_low / $charge_high
echo "t_low_ns = $&t_low"
echo "ramp_ratio = $&ramp_ratio"
echo "charge_ratio = $&charge_ratio"
.endc
.end

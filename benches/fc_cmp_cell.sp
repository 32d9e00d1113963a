fc_cmp_cell: comparator delay on a current ramp and its recovery, bias from fc_bias and fc_rdac at code 32
.include benches/drivers.spice
.include spice/fc_bias.spice
.include spice/fc_rdac.spice
.csparam vsup = {vdd}

* BIAS AND RESISTOR BRANCH
XB  vdd 0 en rtop vbp fc_bias
XR  rtop 0 t5 0 0 0 0 0 fc_rdac
CWV vbp  0 15f
CWR rtop 0 3f

* RAMP
* A unit PMOS copies IB into 270 fF, close to the oscillator's ramp node.
XMS vin vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=4
XCR vin 0 cap_cmim w=12u l=15u
XMR vin rst 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
CWP vin 0 3f

* COMPARATOR UNDER TEST
XC  vdd 0 en vbp vin outb rst fc_cmp

* LATCH INPUT ON OUTB
XLP q outb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XLN q outb 0 0 sg13_lv_nmos w=2.5u l=0.13u ng=1

Vd  vdd 0 {vdd}

* DRIVERS
* RST falls at 1 us, once the bias has settled, and rises again 30 ns later.
XDEN vdd 0 enn en pin_driver
XDT5 vdd 0 t5n t5 pin_driver
XPR  rst rsta vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XNR  rst rsta 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Ven  enn  0 0
Vt5  t5n  0 0
Vrst rsta 0 pwl(0 0 1u 0 1.0001u {vdd} 1.03u {vdd} 1.0301u 0)

.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
save v(vin) v(rtop) v(outb) v(rst)
tran 20p 1.036u
let vh = vsup / 2
let v90 = vsup * 0.9
meas tran t_cross when v(vin)=v(rtop) rise=1 from=1u
meas tran t_fall when v(outb)=$&vh fall=1 from=1u
meas tran t_reset when v(rst)=$&vh rise=1 from=1.02u
meas tran t_back when v(outb)=$&v90 rise=1 from=1.02u
let cmp_delay = (t_fall - t_cross) * 1e9
let recovery = (t_back - t_reset) * 1e9
echo "cmp_delay_ns = $&cmp_delay"
echo "recovery_ns = $&recovery"
.endc
.end

cmp_delay: fc_cmp on a real ramp (fc_ramp) from fc_bias and fc_rdac at code 32, into the latch
.include benches/drivers.spice
.csparam vsup = {vdd}
.param vdd=1.2 tr=20n

XB   vdd 0 en rtop vbp fc_bias
XR   rtop 0 t5 0 0 0 0 0 fc_rdac
XRA  vdd 0 en vbp rst rng ramp fc_ramp
Vdc  vddc 0 {vdd}
XC   vddc 0 en vbp ramp outb rst fc_cmp
XL   vdd 0 en sbh outb rsta rstb clk fc_latch
Cclk clk 0 50f
Crsa rsta 0 10f
Crsb rstb 0 10f

* static trip: a second comparator on a DC input
Vds  vdds 0 {vdd}
XCS  vdds 0 en vbp vins outs rsts fc_cmp
Vins vins 0 0.4
CLs  outs 0 10f

* pins through drivers: the sources give the complement
Vd   vdd 0 {vdd}
XDE  vdd 0 enn en pin_driver
Ven  enn 0 0
XDT  vdd 0 t5n t5 pin_driver
Vt5  t5n 0 0
XDS  vdd 0 sbn sbh pin_driver
Vsb  sbn 0 0
XDG  vdd 0 rngn rng pin_driver
Vrg  rngn 0 {vdd}
XDS2 vdd 0 rstsn rsts pin_driver
Vrs2 rstsn 0 {vdd}
XDH  vdd 0 holdn hold pin_driver
Vhld holdn 0 pwl(0 0 {tr} 0 {tr+0.1n} {vdd})

* the ramp is held until tr, then reset by the latch as in the oscillator: RST = hold OR RSTA
XOR  vdd 0 hold rsta rst or2
.subckt or2 VDD VSS A B Y
XP1  n1 A  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP2  x  B  n1  VDD sg13_lv_pmos w=1u l=0.13u ng=1
XN1  x  A  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2  x  B  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3  Y  x  VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XN3  Y  x  VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends or2
.ic v(xl.q)={vdd} v(xl.qb)=0

.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
set worst_dev = 0
set worst_rec = 0
set omin = 1e9
set omax = -1e9
set imin = 1e9
set imax = -1e9
foreach tc 27 -40 85
  foreach vv 1.2 1.08 1.32
    if $tc = -40
      set ttag = "m40"
    else
      set ttag = "$tc"
    end
    set vtag = "v120"
    if $vv = 1.08
      set vtag = "v108"
    end
    if $vv = 1.32
      set vtag = "v132"
    end
    alterparam vdd = $vv
    reset
    option temp = $tc
    alter Vrg dc = $vv
    op
    let thr = v(rtop)
    set thr = "$&thr"
    let vh = $vv / 2
    let v90 = $vv * 0.9
    set vh = "$&vh"
    set v90 = "$&v90"
    dc Vins 0.3 0.6 0.5m
    meas dc vstat find v(vins) when v(outs)=$vh fall=1
    let offs = (vstat - $thr) * 1e3
    set offs = "$&offs"
    set vstat = "$&vstat"
    destroy all

* 32 MHz slope: effective delay from V(RTOP), own delay from the static trip, recovery
    tran 20p 60n
    meas tran tx when v(ramp)=$thr rise=1
    meas tran ts when v(ramp)=$vstat rise=1
    meas tran tf when v(outb)=$vh fall=1
    meas tran tres when v(rsta)=$vh rise=1
    meas tran tback when v(outb)=$v90 rise=1 from=$&tres
    let td = (tf - tx) * 1e9
    let tds = (tf - ts) * 1e9
    let trec = (tback - tres) * 1e9
    set td = "$&td"
    set tds = "$&tds"
    set trec = "$&trec"
    destroy all

* 8 MHz slope: own delay from the static trip (the ramp stops short of V(RTOP))
    reset
    option temp = $tc
    alter Vrg dc = 0
    tran 50p 120n
    meas tran ts when v(ramp)=$vstat rise=1
    meas tran tf when v(outb)=$vh fall=1
    let tdl = (tf - ts) * 1e9
    set tdl = "$&tdl"
    destroy all

    echo "td_hi_{$ttag}_{$vtag} = $td"
    echo "td_own_hi_{$ttag}_{$vtag} = $tds"
    echo "td_own_lo_{$ttag}_{$vtag} = $tdl"
    echo "offset_mv_{$ttag}_{$vtag} = $offs"
    echo "recovery_{$ttag}_{$vtag} = $trec"
    if $tc = 27
      if $vv = 1.2
        set td0 = "$td"
        set off0 = "$offs"
      end
    end
    let dev = abs($td - $td0)
    if $&dev > $worst_dev
      set worst_dev = "$&dev"
    end
    let dof = $offs - $off0
    if $&dof > $omax
      set omax = "$&dof"
    end
    if $&dof < $omin
      set omin = "$&dof"
    end
    if $trec > $worst_rec
      set worst_rec = "$trec"
    end
  end
end
echo "td_hi_ns = $td0"
echo "td_hi_max_dev_ns = $worst_dev"
echo "trip_move_min_mv = $omin"
echo "trip_move_max_mv = $omax"
echo "recovery_max_ns = $worst_rec"
.endc
.end

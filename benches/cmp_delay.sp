cmp_delay: fc_cmp delay from the threshold crossing of an ideal ramp, with fc_bias and fc_rdac (code 32)
* Threshold: thr_dc = V(RTOP) = VGS1 from the operating point of the same circuit, and
* thr_static = the comparator's static trip (DC sweep of VIN, OUTB through VDD/2);
* offset_mv = thr_static - thr_dc. td = time from VIN crossing thr_dc to OUTB falling
* through VDD/2 (tds: from thr_static). The ramp starts at 20 ns from the operating point,
* in which the bias is settled (EN high from the start); rtop_move_mv checks it.
* Each slope x temperature x supply: op (thr_dc, idle current), dc sweep (thr_static, current
* at the trip), tran pass 1 (ramp to 3 ns (30 mV/ns) or 6 ns (7.5 mV/ns) past the crossing:
* td, mean current over the ramp), tran pass 2 (VIN reset to 0 V in 100 ps, starting 0.15 ns
* after OUTB fell, as the latch would: trec = reset start to OUTB back through VDD/2, looked for over 10 ns).
* Figures: td30_T_V, td7p5_T_V (ns, from thr_dc), tds.. (from thr_static), trec.., thr_dc..,
* thr_static.., offset_mv.., idd_*_ua.. (comparator supply, uA), td30_spread (max - min).
* Last, EN = 0 at 27 C, 1.2 V (op): en0_outb (V, must be VDD), en0_idd_cmp_na and
* en0_idd_bias_na (comparator and bias supplies, nA).
XB  vdd 0 en rtop vbp fc_bias
XR  rtop 0 vdd 0 0 0 0 0 fc_rdac
Vdc vddc 0 {vdd}
XC  vddc 0 en vbp vin outb fc_cmp
Ven en 0 {ven}
CL  outb 0 5f
Vd  vdd 0 {vdd}
.param ven=1.2 s=0.03 t0=20n t1=40n tl=3n
Vin vin 0 pwl(0 0 {t0} 0 {t1} {s*(t1-t0)*1e9} {t1+0.1n} 0 {t1+tl} 0)
.control
option method=gear reltol=1e-4
set mx30 = -1e9
set mn30 = 1e9
foreach sl 30 7.5
  foreach tc -40 27 85
    foreach vv 1.08 1.2 1.32
      if $sl = 30
        set tag = "td30"
        set rtag = "trec30"
        set stag = "tds30"
        let after = 3
      else
        set tag = "td7p5"
        set rtag = "trec7p5"
        set stag = "tds7p5"
        let after = 6
      end
      if $tc = -40
        set ttag = "_m40"
      else
        set ttag = "_$tc"
      end
      if $vv = 1.08
        set vtag = "_v108"
      end
      if $vv = 1.2
        set vtag = "_v120"
      end
      if $vv = 1.32
        set vtag = "_v132"
      end
      alterparam vdd = $vv
      alterparam ven = $vv
      reset
      option temp = $tc
      op
      let thr = v(rtop)
      let iidle = -i(Vdc)*1e6
      set thr = "$&thr"
      set iidle = "$&iidle"
      let vhalf = $vv/2
      set vhalf = "$&vhalf"
      dc Vin 0 0.7 0.2m
      meas dc vstat find v(vin) when v(outb)=$vhalf fall=1
      meas dc itrip find i(Vdc) when v(outb)=$vhalf fall=1
      let itrip_ua = -itrip*1e6
      set vstat = "$&vstat"
      set itrip = "$&itrip_ua"
      destroy all
* pass 1: ramp well past the threshold, for td
      let slv = $sl*1e-3
      let tx = 20e-9 + $thr/slv*1e-9
      let t1v = tx + after*1e-9
      set slv = "$&slv"
      set t1v = "$&t1v"
      alterparam s = $slv
      alterparam t1 = $t1v
      alterparam tl = 1n
      reset
      option temp = $tc
      let tstop = $t1v + 1e-9
      set tstop = "$&tstop"
      tran 5p $tstop
      meas tran tx when v(vin)=$thr rise=1
      meas tran tvs when v(vin)=$vstat rise=1
      meas tran tf when v(outb)=$vhalf fall=1
      meas tran rt0 find v(rtop) at=19e-9
      meas tran iavg avg i(Vdc) from=20e-9 to=$&tx
      let td = (tf - tx)*1e9
      let tds = (tf - tvs)*1e9
      let rtm = (rt0 - $thr)*1e3
      let offs = ($vstat - $thr)*1e3
      let iavg_ua = -iavg*1e6
      let t1r = tf + 0.15e-9
      set tdn = "$&td"
      set tdsn = "$&tds"
      set rtmn = "$&rtm"
      set offn = "$&offs"
      set iavgn = "$&iavg_ua"
      set t1r = "$&t1r"
      destroy all
* pass 2: reset 0.15 ns after OUTB falls (the latch's hand-over), for the recovery
      alterparam t1 = $t1r
      alterparam tl = 3n
      reset
      option temp = $tc
      let tstop = $t1r + 10e-9
      set tstop = "$&tstop"
      tran 5p $tstop
      meas tran tr when v(outb)=$vhalf rise=1 from=$t1r
      let trec = tr*1e9 - $t1r*1e9
      echo "$tag$ttag$vtag = $tdn"
      echo "$stag$ttag$vtag = $tdsn"
      echo "$rtag$ttag$vtag = $&trec"
      if $sl = 30
        echo "thr_dc$ttag$vtag = $thr"
        echo "thr_static$ttag$vtag = $vstat"
        echo "offset_mv$ttag$vtag = $offn"
        echo "rtop_move_mv$ttag$vtag = $rtmn"
        echo "idd_idle_ua$ttag$vtag = $iidle"
        echo "idd_trip_ua$ttag$vtag = $itrip"
        echo "idd_ramp_ua$ttag$vtag = $iavgn"
        if $tdn > $mx30
          set mx30 = $tdn
        end
        if $tdn < $mn30
          set mn30 = $tdn
        end
      end
      destroy all
    end
  end
end
let spread = $mx30 - $mn30
echo "td30_max = $mx30"
echo "td30_min = $mn30"
echo "td30_spread = $&spread"
* EN = 0: everything off, OUTB held at VDD
alterparam vdd = 1.2
alterparam ven = 0
reset
option temp = 27
op
let icmp = -i(Vdc)*1e9
let ibias = -i(Vd)*1e9
let vo = v(outb)
echo "en0_outb = $&vo"
echo "en0_idd_cmp_na = $&icmp"
echo "en0_idd_bias_na = $&ibias"
.endc
.end

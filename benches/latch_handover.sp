latch_handover -- fc_latch: hand-over with short comparator pulses, reset priority, EN preset, power-up
* 1. Behavioural comparators: ramp A "fires" at a set time (RB falls) and RB returns high a
*    recovery delay trec after RSTA rises through VDD/2 (ideal delay line, matched), likewise
*    SB after RSTB. EN preset, then four hand-overs A, B, A, B at 32 MHz pacing (15.625 ns),
*    for trec = 200, 100, 50, 20 ps. Figures (worst over the four runs):
*      handovers     complete flips (Q and QB both switched); 4 driven, fewer than 3 fails
*      handover_ns   RB (SB) falling to the own reset RSTA (RSTB) rising and to the other
*                    reset falling, all through VDD/2: the largest of the eight delays
*      pulse_min_ns  shortest comparator pulse (RB or SB low, at VDD/2)
*    and from the trec = 20 ps run: idd_ua (mean supply current over one 31.25 ns period,
*    loads included), idd_off_na (EN = 0, before the start), clk_duty_pct.
* 2. SB = RB = 0 from the preset and from state B: Q = 0, QB = 1, RSTA = 1; then RB released
*    with SB still low: Q = 1 (both_low_*, rb_release_*, state_b_q).
* 3. EN = 0 from power-on, from state A, state B and the both-low state: Q = 1, QB = 0,
*    CLK = 0 (preset_*), read 1.3 ns after EN falls (power-on: at 1.8 ns).
* 4. VDD ramp 0 -> vdd over 10 us, EN tied to VDD, SB = RB = 0: Q = 0, QB = 1 at the end
*    (powerup_*).
* 5. The hand-over at trec = 20 ps over -40/27/85 C x 1.08/1.2/1.32 V at this corner's
*    process: grid_handovers (fewest), grid_handover_min/max_ns, grid_idd_min/max_ua.
* Loads: CLK 50 fF (standard load), RSTA/RSTB 10 fF each (the ramps' reset switch gates).
* Levels in volts, times in ns, currents in uA (idd_off_na in nA).

.param trec=20p pu=0

XL vdd 0 en sb rb rsta rstb clk fc_latch
Cclk clk 0 50f
Crsa rsta 0 10f
Crsb rstb 0 10f

* Supply: {vdd} for parts 1-3; part 4 (pu = 1) ramps it from 0 over 10 us.
Vd vdd 0 pwl(0 {(1-pu)*vdd} {pu*10u+(1-pu)*1n} {vdd})

* Stimulus as 0/1 PWL. fa/fb: ramp A/B at its threshold (comparator wants to fire);
* xr/xs: RB/SB forced low (parts 2, 3); en0: EN.
Vfa fa 0 pwl(0 0 17.625n 0 17.655n 1 19.125n 1 19.155n 0
+ 48.875n 0 48.905n 1 50.375n 1 50.405n 0
+ 82n 0 82.03n 1 83.5n 1 83.53n 0  96n 0 96.03n 1 97.5n 1 97.53n 0)
Vfb fb 0 pwl(0 0 33.25n 0 33.28n 1 34.75n 1 34.78n 0  64.5n 0 64.53n 1 66n 1 66.03n 0)
Vxr xr 0 pwl(0 0 70n 0 70.03n 1 76n 1 76.03n 0  86n 0 86.03n 1 90n 1 90.03n 0
+ 102n 0 102.03n 1 106n 1 106.03n 0)
Vxs xs 0 pwl(0 0 70n 0 70.03n 1 79n 1 79.03n 0  86n 0 86.03n 1 93n 1 93.03n 0
+ 102n 0 102.03n 1 106n 1 106.03n 0)
Ven0 en0 0 pwl(0 0 2n 0 2.03n 1 66.5n 1 66.53n 0 68n 0 68.03n 1
+ 98n 1 98.03n 0 100n 0 100.03n 1 104n 1 104.03n 0 107n 0 107.03n 1)

* Ramp resets seen by the comparators after the recovery delay: buffered copy of RSTA/RSTB
* into an ideal line of delay trec, terminated in Z0 (no reflection). rel/abs loosen the
* line's own breakpoints: with the defaults, a run stopped on 'timestep too small' at a
* stimulus corner (fast_hot, 85 C, 1.2 V).
Eda da 0 rsta 0 1
Tda da 0 dad 0 z0=50 td={trec} rel=1000 abs=1000
Rda dad 0 50
Edb db 0 rstb 0 1
Tdb db 0 dbd 0 z0=50 td={trec} rel=1000 abs=1000
Rdb dbd 0 50

* Comparator outputs (active low): low while the ramp is at threshold and its delayed reset
* is below VDD/2, or while forced; output stage as 1 kohm into 10 fF of wire plus the
* latch input (~22 ps time constant at tt).
Brb rbi 0 V = {vdd}*(1-{pu})*(1 - (v(fa)*0.5*(1-tanh((v(dad)-{vdd}/2)/0.01)) + v(xr)
+ - v(fa)*0.5*(1-tanh((v(dad)-{vdd}/2)/0.01))*v(xr)))
Rrb rbi rb 1k
Crb rb 0 10f
Bsb sbi 0 V = {vdd}*(1-{pu})*(1 - (v(fb)*0.5*(1-tanh((v(dbd)-{vdd}/2)/0.01)) + v(xs)
+ - v(fb)*0.5*(1-tanh((v(dbd)-{vdd}/2)/0.01))*v(xs)))
Rsb sbi sb 1k
Csb sb 0 10f
Ben en 0 V = (1-{pu})*{vdd}*v(en0) + {pu}*v(vdd)

.control
option method=gear reltol=1e-4
* value of x just before t0 (mean over the 0.2 ns before it; nodes are static there)
define vat(x,s,t0) mean(x*(s gt t0-0.2n)*(s le t0))/mean((s gt t0-0.2n)*(s le t0))
* the same over the 100 ns before t0, for the slow power-up run
define vatl(x,s,t0) mean(x*(s gt t0-100n)*(s le t0))/mean((s gt t0-100n)*(s le t0))
* crossings of y upwards through 0 in (wa, wb] of the scale s (time): count, and time
* (linear interpolation); s is passed in, since a define binds no plot's vectors
define sh0(x) x[0,length(x)-2]
define sh1(x) x[1,length(x)-1]
define xup(y,s,wa,wb) (sh0(y) lt 0)*(sh1(y) ge 0)*(sh1(s) gt wa)*(sh1(s) le wb)
define ncr(y,s,wa,wb) mean(xup(y,s,wa,wb))*(length(y)-1)
define tcr(y,s,wa,wb) mean(xup(y,s,wa,wb)*(sh0(s)-sh0(y)*(sh1(s)-sh0(s))/(sh1(y)-sh0(y)+1-xup(y,s,wa,wb))))/mean(xup(y,s,wa,wb))
* mean of x over (wa, wb], trapezoidal
define avgw(x,s,wa,wb) mean(0.5*(sh0(x)+sh1(x))*(sh1(s)-sh0(s))*(sh1(s) gt wa)*(sh1(s) le wb))*(length(x)-1)/(wb-wa)
define mx(a,b) (a+b+abs(a-b))/2
define mn(a,b) (a+b-abs(a-b))/2

* fire times of the four hand-overs (A, B, A, B); runs 0-3 sweep trec at this corner,
* runs 4-12 the temperature x supply grid at trec = 20 ps
let tf = vector(4)
let tf[0] = 17.625n
let tf[1] = 33.25n
let tf[2] = 48.875n
let tf[3] = 64.5n
let trs = vector(4)
let trs[0] = 200p
let trs[1] = 100p
let trs[2] = 50p
let trs[3] = 20p
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let vdds = vector(3)
let vdds[0] = 1.08
let vdds[1] = 1.2
let vdds[2] = 1.32
let hmax = 0
let hcount = 100
let pmin = 1
let gmax = 0
let gmin = 1
let gcount = 100
let gimax = 0
let gimin = 1

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12
  let kk = $k
  if kk lt 4
    let tcur = trs[$&kk]
    alterparam trec = $&tcur
    reset
    option method=gear reltol=1e-4
  else
    let it = floor((kk-4)/3)
    let iv = kk - 4 - 3*it
    let tcur = temps[$&it]
    let vcur = vdds[$&iv]
    alterparam trec = 20p
    alterparam vdd = $&vcur
    reset
    * options after reset, which drops those set before it
    option method=gear reltol=1e-4 temp=$&tcur
  end
  save v(xl.q) v(xl.qb) v(rsta) v(rstb) v(rb) v(sb) v(clk) v(vdd) i(vd)
  tran 5p 110n
  let vh = mean(v(vdd))/2
  * complete flips in the hand-over part: Q and QB both switched
  let yq = v(xl.q) - vh
  let yqb = v(xl.qb) - vh
  let nflip = mn(ncr(yq,time,2n,66n) + ncr(-yq,time,2n,66n), ncr(yqb,time,2n,66n) + ncr(-yqb,time,2n,66n))
  let worst = 0
  let pw = 1
  foreach j 0 1 2 3
    * isa = 1 for an A hand-over (RB fires), 0 for B (SB fires)
    let isa = 1 - ($j - 2*floor($j/2))
    let wa = tf[$j] - 0.1n
    let wb = tf[$j] + 1.5n
    let yin = isa*(vh - v(rb)) + (1-isa)*(vh - v(sb))
    let yown = isa*(v(rsta) - vh) + (1-isa)*(v(rstb) - vh)
    let yoth = isa*(vh - v(rstb)) + (1-isa)*(vh - v(rsta))
    let ok = (abs(ncr(yin,time,wa,wb)-1) lt 0.5)*(abs(ncr(-yin,time,wa,wb)-1) lt 0.5)*(abs(ncr(yown,time,wa,wb)-1) lt 0.5)*(abs(ncr(yoth,time,wa,wb)-1) lt 0.5)
    if ok gt 0.5
      let tin = tcr(yin,time,wa,wb)
      let d1 = tcr(yown,time,wa,wb) - tin
      let d2 = tcr(yoth,time,wa,wb) - tin
      let worst = mx(worst, mx(d1, d2))
      let pw = mn(pw, tcr(-yin,time,wa,wb) - tin)
    else
      let worst = 1
    end
  end
  let idd = avgw(-i(vd),time, 16.625n, 47.875n)
  if kk lt 4
    let hmax = mx(hmax, worst)
    let hcount = mn(hcount, nflip)
    let pmin = mn(pmin, pw)
  else
    let gmax = mx(gmax, worst)
    let gmin = mn(gmin, worst)
    let gcount = mn(gcount, nflip)
    let gimax = mx(gimax, idd)
    let gimin = mn(gimin, idd)
  end
  if kk eq 3
    * the last sweep run (trec = 20 ps, this corner) also carries parts 2 and 3
    let x_handovers = hcount
    let x_handover = hmax*1e9
    let x_pulse = pmin*1e9
    let x_idd = idd*1e6
    let x_off = avgw(-i(vd),time, 0.5n, 1.9n)*1e9
    let chi = v(clk) gt vh
    let x_duty = avgw(chi,time, 16.625n, 47.875n)*100
    echo "handovers = $&x_handovers"
    echo "handover_ns = $&x_handover"
    echo "pulse_min_ns = $&x_pulse"
    echo "idd_ua = $&x_idd"
    echo "idd_off_na = $&x_off"
    echo "clk_duty_pct = $&x_duty"
    * part 2: both low from the preset (EN rose at 68 ns, forced at 70 ns) and from state B (86 ns)
    let r1 = vat(v(xl.q),time, 75.8n)
    let r2 = vat(v(xl.qb),time, 75.8n)
    let r3 = vat(v(rsta),time, 75.8n)
    let r4 = vat(v(xl.q),time, 78.8n)
    echo "both_low_preset_q = $&r1"
    echo "both_low_preset_qb = $&r2"
    echo "both_low_preset_rsta = $&r3"
    echo "rb_release_preset_q = $&r4"
    let r0 = vat(v(xl.q),time, 84.8n)
    let r1 = vat(v(xl.q),time, 89.8n)
    let r2 = vat(v(xl.qb),time, 89.8n)
    let r3 = vat(v(rsta),time, 89.8n)
    let r4 = vat(v(xl.q),time, 92.8n)
    echo "state_b_q = $&r0"
    echo "both_low_b_q = $&r1"
    echo "both_low_b_qb = $&r2"
    echo "both_low_b_rsta = $&r3"
    echo "rb_release_b_q = $&r4"
    * part 3: EN = 0 from power-on (read at 1.8 ns), state A (EN falls 66.5 ns), state B
    * (98 ns), both low (104 ns); each read 1.3 ns after EN falls
    let r1 = vat(v(xl.q),time, 1.8n)
    let r2 = vat(v(xl.qb),time, 1.8n)
    let r3 = vat(v(clk),time, 1.8n)
    echo "preset_init_q = $&r1"
    echo "preset_init_qb = $&r2"
    echo "preset_init_clk = $&r3"
    let r1 = vat(v(xl.q),time, 67.8n)
    let r2 = vat(v(xl.qb),time, 67.8n)
    let r3 = vat(v(clk),time, 67.8n)
    echo "preset_a_q = $&r1"
    echo "preset_a_qb = $&r2"
    echo "preset_a_clk = $&r3"
    let r1 = vat(v(xl.q),time, 99.3n)
    let r2 = vat(v(xl.qb),time, 99.3n)
    let r3 = vat(v(clk),time, 99.3n)
    echo "preset_b_q = $&r1"
    echo "preset_b_qb = $&r2"
    echo "preset_b_clk = $&r3"
    let r1 = vat(v(xl.q),time, 105.3n)
    let r2 = vat(v(xl.qb),time, 105.3n)
    let r3 = vat(v(clk),time, 105.3n)
    echo "preset_both_low_q = $&r1"
    echo "preset_both_low_qb = $&r2"
    echo "preset_both_low_clk = $&r3"
    destroy all
    * part 4: slow VDD ramp, EN = VDD, SB = RB = 0
    alterparam pu = 1
    alterparam trec = 1n
    reset
    option method=gear reltol=1e-4
    save v(xl.q) v(xl.qb) v(rsta) v(vdd)
    tran 1n 10.5u 0 20n
    let r1 = vatl(v(xl.q),time, 10.4u)
    let r2 = vatl(v(xl.qb),time, 10.4u)
    let r3 = vatl(v(rsta),time, 10.4u)
    let r4 = vatl(v(vdd),time, 10.4u)
    echo "powerup_q = $&r1"
    echo "powerup_qb = $&r2"
    echo "powerup_rsta = $&r3"
    echo "powerup_vdd = $&r4"
    alterparam pu = 0
  end
  destroy all
end
let x1 = gmin*1e9
let x2 = gmax*1e9
let x3 = gimin*1e6
let x4 = gimax*1e6
echo "grid_handovers = $&gcount"
echo "grid_handover_min_ns = $&x1"
echo "grid_handover_max_ns = $&x2"
echo "grid_idd_min_ua = $&x3"
echo "grid_idd_max_ua = $&x4"
.endc
.end

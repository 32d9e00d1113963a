latch_handover -- fc_latch between its real comparators: hand-over, comparator pulse, reset priority, EN preset
* The whole oscillator (fc_osc at code 32), so the latch's inputs are the outputs of fc_cmp
* on ramps charged by fc_ramp from fc_bias and fc_rdac, and its resets drive the ramps.
* 1. From a settled start (.ic: ramps at 0 V, latch at Q = 1, QB = 0), four hand-overs
*    A, B, A, B, at the corner's supply and temperature:
*      handovers     hand-overs complete and in order (4 run; fewer than 4 is a failure)
*      handover_ns   RB (SB) falling to the own reset RSTA (RSTB) rising and to the other
*                    reset falling, all through VDD/2: the largest of the eight delays
*      pulse_min_ns  shortest comparator pulse (RB or SB low, at VDD/2)
* 2. EN low for 3 ns in state B (half-way between the first two hand-overs), then again
*    in state A after the restart: preset_b_ns and preset_a_ns from EN falling through
*    VDD/2 to Q above 90 % and QB below 10 % of VDD, Q, QB and CLK 2.9 ns after the
*    fall (preset_b_*, preset_a_*), and Q just before it (state_b_q, state_a_q).
* 3. Reset priority: a start from both ramps past the threshold with the latch at
*    Q = QB = 1 (.ic), so both comparators have fired (SB = RB = 0) and both resets are
*    low, the state that a power-up with EN high can leave. RB must win (Q falls, QB stays
*    high), and once ramp A's reset releases RB, SB sets Q and the hand-overs follow:
*    priority_both_low_ns (time until RB or SB is first released), priority_q_min and
*    priority_qb_min (lowest Q and QB meanwhile) and priority_handovers (CLK edges from
*    2 ns to 60 ns).
* 4. Part 1 over -40/27/85 C x 1.08/1.2/1.32 V at this corner's process: grid_handovers
*    (fewest), grid_handover_min/max_ns, grid_pulse_min_ns.
* Levels in volts, times in ns.
.include spice/fc_osc.spice
.include benches/drivers.spice

* both = 1: the start of part 3. ten1, ten2: EN pulses (part 2), off by default.
.param both=0 ten1=1 ten2=2

XO vdd 0 en rng t5 t4 t3 t2 t1 t0 clk fc_osc
CL clk 0 50f
Vd vdd 0 {vdd}

* PIN DRIVERS
XDEN  vdd 0 enn en  pin_driver
XDRNG vdd 0 vdd rng pin_driver
XDT5  vdd 0 0   t5  pin_driver
XDT4  vdd 0 vdd t4  pin_driver
XDT3  vdd 0 vdd t3  pin_driver
XDT2  vdd 0 vdd t2  pin_driver
XDT1  vdd 0 vdd t1  pin_driver
XDT0  vdd 0 vdd t0  pin_driver
Ven enn 0 pwl(0 0 {ten1} 0 {ten1+0.1n} {vdd} {ten1+3n} {vdd} {ten1+3.1n} 0
+ {ten2} 0 {ten2+0.1n} {vdd} {ten2+3n} {vdd} {ten2+3.1n} 0)

.ic v(xo.rampa)={both*0.7} v(xo.rampb)={both*0.7} v(xo.xl.q)={vdd} v(xo.xl.qb)={both*vdd}

.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
define mx(a,b) (a+b+abs(a-b))/2
define mn(a,b) (a+b-abs(a-b))/2
* value of x at t0 (mean over the 0.2 ns before it; nodes are static there)
define vat(x,s,t0) mean(x*(s gt t0-0.2n)*(s le t0))/mean((s gt t0-0.2n)*(s le t0))
* time for which a 0/1 vector x is 1, over the scale s
define sh0(x) x[0,length(x)-2]
define sh1(x) x[1,length(x)-1]
define duration(x,s) mean(sh1(x)*(sh1(s)-sh0(s)))*(length(x)-1)

let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 85
let vdds = vector(3)
let vdds[0] = 1.08
let vdds[1] = 1.2
let vdds[2] = 1.32
let gmax = 0
let gmin = 1
let gcount = 100
let gpulse = 1
let ta1 = 0
let tb1 = 0
* vectors made before the first analysis outlive 'destroy all'
let ten1c = 0
let ten2c = 0
let tx = 0

* run 0: the corner's own supply and temperature (part 1); runs 1-9: the grid (part 4)
foreach k 0 1 2 3 4 5 6 7 8 9
  let kk = $k
  if kk gt 0
    let it = floor((kk-1)/3)
    let iv = kk - 1 - 3*it
    let tcur = temps[$&it]
    let vcur = vdds[$&iv]
    alterparam vdd = $&vcur
    reset
    * options after reset, which drops those set before it
    option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11 temp=$&tcur
  end
  save v(xo.rb) v(xo.sb) v(xo.rsta) v(xo.rstb) v(vdd)
  tran 20p 90n
  let vh = mean(v(vdd))/2
  let worst = 0
  let pw = 1
  let count = 0
  let tlast = 0
  foreach n 1 2
    let fall_a = -1
    let rise_a = -1
    let own_a = -1
    let other_a = -1
    let fall_b = -1
    let rise_b = -1
    let own_b = -1
    let other_b = -1
    meas tran fall_a when v(xo.rb)=$&vh fall=$n
    meas tran rise_a when v(xo.rb)=$&vh rise=$n
    meas tran own_a when v(xo.rsta)=$&vh rise=$n
    meas tran other_a when v(xo.rstb)=$&vh fall=$n
    meas tran fall_b when v(xo.sb)=$&vh fall=$n
    meas tran rise_b when v(xo.sb)=$&vh rise=$n
    meas tran own_b when v(xo.rstb)=$&vh rise=$n
    meas tran other_b when v(xo.rsta)=$&vh fall=$n
    * a hand-over counts when its three edges follow the comparator's fall within 2 ns,
    * after the previous hand-over
    let delay_a1 = own_a - fall_a
    let delay_a2 = other_a - fall_a
    let delay_b1 = own_b - fall_b
    let delay_b2 = other_b - fall_b
    if fall_a gt tlast and delay_a1 gt 0 and delay_a1 lt 2n and delay_a2 gt 0 and delay_a2 lt 2n and rise_a gt fall_a
      let count = count + 1
      let worst = mx(worst, mx(delay_a1, delay_a2))
      let pw = mn(pw, rise_a - fall_a)
      let tlast = fall_a
    end
    if fall_b gt tlast and delay_b1 gt 0 and delay_b1 lt 2n and delay_b2 gt 0 and delay_b2 lt 2n and rise_b gt fall_b
      let count = count + 1
      let worst = mx(worst, mx(delay_b1, delay_b2))
      let pw = mn(pw, rise_b - fall_b)
      let tlast = fall_b
    end
    if $n eq 1
      let ta1 = fall_a
      let tb1 = fall_b
    end
  end
  if kk eq 0
    let x1 = worst*1e9
    let x2 = pw*1e9
    echo "handovers = $&count"
    echo "handover_ns = $&x1"
    echo "pulse_min_ns = $&x2"
    let ten1c = (ta1 + tb1)/2
    let ten2c = ten1c + 10n
  else
    let gmax = mx(gmax, worst)
    let gmin = mn(gmin, worst)
    let gcount = mn(gcount, count)
    let gpulse = mn(gpulse, pw)
  end
  destroy all

  if kk eq 0
    * part 2: EN pulses at the corner's own supply and temperature
    alterparam ten1 = $&ten1c
    alterparam ten2 = $&ten2c
    reset
    option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
    save v(xo.xl.q) v(xo.xl.qb) v(clk) v(en) v(vdd)
    let tx = ten2c + 5n
    tran 20p $&tx
    let vh = mean(v(vdd))/2
    let vd = 2*vh
    let done = (v(xo.xl.q) gt 0.9*vd)*(v(xo.xl.qb) lt 0.1*vd)
    let enlow = v(en) lt vh
    let r0 = vat(v(xo.xl.q),time, ten1c - 0.1n)
    let tfall = vecmin(time + (1 - enlow*(time gt ten1c)))
    let tdone = vecmin(time + (1 - done*(time gt tfall)))
    let r1 = (tdone - tfall)*1e9
    let r2 = vat(v(xo.xl.q),time, ten1c + 2.9n)
    let r3 = vat(v(xo.xl.qb),time, ten1c + 2.9n)
    let r4 = vat(v(clk),time, ten1c + 2.9n)
    echo "state_b_q = $&r0"
    echo "preset_b_ns = $&r1"
    echo "preset_b_q = $&r2"
    echo "preset_b_qb = $&r3"
    echo "preset_b_clk = $&r4"
    let r0 = vat(v(xo.xl.q),time, ten2c - 0.1n)
    let tfall = vecmin(time + (1 - enlow*(time gt ten2c)))
    let tdone = vecmin(time + (1 - done*(time gt tfall)))
    let r1 = (tdone - tfall)*1e9
    let r2 = vat(v(xo.xl.q),time, ten2c + 2.9n)
    let r3 = vat(v(xo.xl.qb),time, ten2c + 2.9n)
    let r4 = vat(v(clk),time, ten2c + 2.9n)
    echo "state_a_q = $&r0"
    echo "preset_a_ns = $&r1"
    echo "preset_a_q = $&r2"
    echo "preset_a_qb = $&r3"
    echo "preset_a_clk = $&r4"
    destroy all

    * part 3: both comparators fired, latch at Q = QB = 1
    alterparam ten1 = 1
    alterparam ten2 = 2
    alterparam both = 1
    reset
    option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11
    save v(xo.rb) v(xo.sb) v(xo.xl.q) v(xo.xl.qb) v(clk) v(vdd)
    tran 20p 60n
    let vh = mean(v(vdd))/2
    * the first release of RB or SB ends the both-low start
    let low = (v(xo.rb) lt vh)*(v(xo.sb) lt vh)
    let trel = vecmin(time + low)
    let start = time lt trel
    let tboth = mn(trel, 60n)*1e9
    let qmin = vecmin(v(xo.xl.q) + 10*(1 - start))
    let qbmin = vecmin(v(xo.xl.qb) + 10*(1 - start))
    let yc = v(clk) gt vh
    let nedge = mean(abs(sh1(yc)-sh0(yc))*(sh0(time) gt 2n))*(length(yc)-1)
    echo "priority_both_low_ns = $&tboth"
    echo "priority_q_min = $&qmin"
    echo "priority_qb_min = $&qbmin"
    echo "priority_handovers = $&nedge"
    destroy all
    alterparam both = 0
  end
end
let x1 = gmin*1e9
let x2 = gmax*1e9
let x3 = gpulse*1e9
echo "grid_handovers = $&gcount"
echo "grid_handover_min_ns = $&x1"
echo "grid_handover_max_ns = $&x2"
echo "grid_pulse_min_ns = $&x3"
.endc
.end

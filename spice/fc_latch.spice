* fc_latch -- hand-over latch with reset priority, EN preset, ramp-reset drivers and CLK buffer
.subckt fc_latch VDD VSS EN SB RB RSTA RSTB CLK
* RB has priority over SB (X = NAND(RB, EN) blocks SB), so both comparators fired at power-up
* with EN high resets ramp A, which releases RB, and the cycle starts. Each hand-over passes
* three stages, each skewed towards the edge it makes: strong pull-up on the input edge,
* strong pull-down on the feedback edge, weak keepers. The stacks gated by ENB and X sit on
* the rail side, where their drains stay at VDD. All devices at L = 0.13 um.
* ENB: minimum inverter; drives MQBE (16 um, static) and MQBEN. Static in operation.
XMENP ENB  EN   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMENN ENB  EN   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* X = NAND(RB, EN): reset priority and EN preset of the Q gate. Off the hand-over path
*  (X only has to settle within a half-period), so near minimum; it drives MQPX and MQNX.
XMXP1 X    RB   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMXP2 X    EN   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMXN1 X    RB   xn   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMXN2 xn   EN   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* QB gate. Pull-up: MQBE (gate ENB, on whenever EN = 1) at the rail, then MQBR || MQBQ.
*  RB falling -> QB rising is stage 1 of hand-over A: MQBR 6 um (a sweep over 3..8 um:
*  6 and 8 um within 2 ps, 6 um loads RB less). MQBE 16 um (10 -> 16 um gained 5 ps in
*  that sweep); qbp stays at VDD, so its width switches no charge.
*  MQBQ: keeper for QB = 1 in state B, 0.3 um so it barely fights stage 2 of hand-over B.
XMQBE qbp  ENB  VDD  VDD sg13_lv_pmos w=16u l=0.13u ng=8
XMQBR QB   RB   qbp  VDD sg13_lv_pmos w=6u l=0.13u ng=3
XMQBQ QB   Q    qbp  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* Pull-down: MQBN1 (gate Q, output side: the late input) on MQBN2 (gate RB, high during
*  hand-over B, so qbn is already at VSS). QB falling is stage 2 of hand-over B: 2.5 um each.
*  MQBEN: EN-off preset only, no speed needed.
XMQBN1 QB  Q    qbn  VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XMQBN2 qbn RB   VSS  VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XMQBEN QB  ENB  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Q gate, the mirror of the QB gate. Pull-down: MQN1 (gate QB, output side) on
*  MQNS (SB) || MQNX (X). QB rising -> Q falling is stage 2 of hand-over A: 2.5 um each.
*  MQNX carries only the priority and preset cases: minimum.
XMQN1 Q    QB   qn   VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XMQNS qn   SB   VSS  VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XMQNX qn   X    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* Pull-up: MQPX (gate X, low except during an RB pulse) at the rail, 16 um as MQBE, then
*  MQPS (SB, output side): SB falling -> Q rising is stage 1 of hand-over B: 6 um as MQBR.
*  MQPQ: keeper for Q = 1 in state A, 0.3 um. MQPE: EN preset pull-up, 1 um: with the
*  keeper alone Q had reached only 0.85 V 1.8 ns after EN fell (slow_cold, from Q = 0).
XMQPX qp   X    VDD  VDD sg13_lv_pmos w=16u l=0.13u ng=8
XMQPS Q    SB   qp   VDD sg13_lv_pmos w=6u l=0.13u ng=3
XMQPQ Q    QB   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMQPE Q    EN   VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1
* RSTA = not Q, RSTB = not QB: each drives one ramp's NMOS reset gate (10 fF) plus wire.
*  The rising reset is stage 3 of a hand-over: 3 um PMOS; the falling one (the other
*  ramp starting) is only two stages deep: 0.8 um NMOS. The skew lets the PMOS turn on
*  early in the falling Q/QB edge.
XMRAP RSTA Q    VDD  VDD sg13_lv_pmos w=3u l=0.13u ng=2
XMRAN RSTA Q    VSS  VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMRBP RSTB QB   VDD  VDD sg13_lv_pmos w=3u l=0.13u ng=2
XMRBN RSTB QB   VSS  VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
* CLK = Q AND EN: NAND CB (minimum: 1.2 um of gate on Q, so the hand-over barely sees
*  it), then a fan-out ~5 inverter into 50 fF. Both CLK edges take the same path, so the
*  duty follows Q, which toggles once per half-period.
XMCP1 CB   Q    VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCP2 CB   EN   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCN1 CB   Q    cn   VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCN2 cn   EN   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCKP CLK  CB   VDD  VDD sg13_lv_pmos w=3u l=0.13u ng=2
XMCKN CLK  CB   VSS  VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
.ends fc_latch

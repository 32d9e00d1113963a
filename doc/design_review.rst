Second review of the plan
=========================

Cases found by reading the plan and the specification, each checked here by the shortest
simulation that shows it. Figures name the bench and corner that made them; the configuration
is ``signoff/fusee_clock.toml`` unless a copy is named.

Case 1: both comparators fired is a stable state at power-up with EN high
-------------------------------------------------------------------------

**The case.** With EN tied to VDD there is no EN = 0 phase to preset the latch or hold the
ramps. Before the bias is up both comparator outputs can be low (SB = RB = 0); a plain NAND
latch then holds Q = QB = 1, both resets are off, both ramps run up past the threshold, and
both comparators stay fired: CLK stops for good. A supply dip can do the same.

**It held for the plan.** Run on a copy of the project with the patch
``tests/faults/latch_no_reset_priority.patch`` applied (fc_latch without reset priority),
bench ``powerup`` at tt (VDD ramped 0 to 1.2 V over 5 us, EN = VDD): CLK rises with the
supply from about 1.9 us and stays high; 0 hand-overs after the supply is up.

**Fix.** RB has priority in fc_latch: X = NAND(RB, EN) blocks SB while RB is low, so
SB = RB = 0 gives Q = 0, QB = 1, which resets ramp A; RB is then released, SB sets Q and the
cycle starts. The same gate gives the EN preset. No limit was eased.

**Kept as a row.** ``powerup_handovers`` (own row, every corner): hand-overs after the
supply is up in bench ``powerup``, at least three. The planted patch above is listed as a
fault that this row must catch.

Case 2: the temperature-flat bias current has no source and no port
--------------------------------------------------------------------

**The case.** The plan holds td within +-0.08 ns by biasing the comparator and latch from a
current that does not fall with temperature, but fc_bias has only VBP, which carries
IB = VGS/R, and the plan has IB falling about 15 % from 27 to 85 C. A 0.5 ns delay that
scales as 1/IB would gain 0.09 ns from temperature alone.

**It held for the plan** as written (IB falling 15 %, one bias port).

**Answer in this design.** IB itself is made flat over temperature, so no second port is
needed: MN1 (fc_bias) runs at its zero-TC point at about 10 uA, where VGS1 hardly moves with
temperature, and R (fc_rdac) has its first-order TC cancelled at the centre code. Bench
``bias_tc`` (operating points at -40, 27 and 85 C): IB departs from its 27 C value by at most
0.55 % (tt), 0.46 % (slow_cold) and 0.66 % (fast_hot). fc_cmp runs on copies of IB through
VBP; fc_latch is static CMOS with no bias current, so it needs no bias port.

**Kept as a row.** ``bias_flat_over_temperature`` (own row, every corner): bias_tc.ib_spread_pct
at most 2 %.

**Still open.** A flat IB does not make td flat. Bench ``cmp_delay`` at tt (ramp 30 mV/ns,
IB from the real fc_bias): td = 1.44 / 1.73 / 2.05 ns at -40 / 27 / 85 C and 1.2 V, and
supply moves it by at most 0.07 ns at a temperature; spread 0.68 ns over the grid, against the
+-0.08 ns of the plan's budget. With the current flat, the rise comes from the comparator
itself; it is not yet broken down by node (the first suspect is the first node's
transconductance per unit current, which falls as the temperature rises), and the cure lies in
fc_cmp, not in a second bias port. It stays on the pending list under the
drift row.

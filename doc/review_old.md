# Review table

The findings of the design review of the plan (R1 to R8), the test or run that shows each
fix, and its status in this release. The cases of the second review of the plan are in
*Second review of the plan* (doc/design_review.rst). Figures name the run that made them;
"CI run" is `make test` (`signoff run signoff/fusee_clock.toml`) as recorded in the README's
table of results.

| finding | fix in the design | test or run | status |
|---|---|---|---|
| R1 the latch never flips | comparator A drives RB, B drives SB; RSTA = not Q, RSTB = not QB (spice/fc_osc.spice, spice/fc_latch.spice) | bench startup: counts hand-overs after enable and fails with fewer than three (benches/startup_post.py, tests/test_startup_post.py); bench latch_handover: the hand-over with comparator pulses down to the shortest recovery | fixed: startup met at every corner (0.363 / 0.351 / 0.367 µs, 187 / 160 / 214 hand-overs in 3 µs at tt / slow_cold / fast_hot); latch_handover: 4 of 4 hand-overs at every corner down to 20 ps recovery, hand-over 0.112 / 0.171 / 0.081 ns (slow_cold over the 0.15 ns budget) |
| R2 the 8 MHz bank had the wrong sign | bank of 12 cmim units against CRAMP's 3: 958 fF = 3·C_eff (C_eff ≈ 302 fF with the node's fixed capacitance) plus the td correction (spice/fc_ramp.spice) | bench range at codes 0 and 63, every corner and 20 mismatch samples a corner (rows low_range_ratio, low_range_ratio_mismatch); the run after extraction waits for the drawn fc_ramp | sign fixed (the ratio error is +1.3 … +5.1 % at tt and slow_cold, −2.9 % at fast_hot, not −13 %), but rows low_range_ratio and low_range_ratio_mismatch are still missed: pending. The run after extraction waits for the drawn fc_ramp |
| R3 a fixed bank cannot cancel td at both code ends | td kept short (comparator and latch) | bench range prints the error at each code end | open: td is 1.73 ns at tt (comparator alone, bench cmp_delay) against 0.5 ns, so the code-end residual shows: +1.34 / +2.12 % at codes 0 / 63 (tt). On the pending list under low_range_ratio |
| R4 the search ends one LSB low | seven-window nearest-code search (model/search.py), used by the trim and drift benches | tests/test_search.py: target above f(63), below f(0), half an LSB between codes, every target on a made-up curve; row trimmed_accuracy. The RTL search is not built yet | fixed in the transistor search: tests/test_search.py passes; trimmed_accuracy met at every corner (+0.13 / −0.37 / −0.28 %). The RTL is not built yet (trim_logic pending) |
| R5 the trim bench measured the transistors' own best code | not built yet: the model does not exist; a transistor search stands in, as the README says | row model_accuracy is pending | not built yet |
| R6 td variation over temperature and supply | IB flat over temperature: MN1 at its zero-TC point (fc_bias), the comparator and its gain stage run on copies of IB | bench cmp_delay: delay against slope, temperature and supply; row drift | bias half fixed: IB within 0.66 % of its 27 °C value over −40…85 °C at every corner (bench bias_tc, row bias_flat_over_temperature). Open: the comparator's td rises 1.44 → 2.05 ns from −40 to 85 °C at tt, 1.2 V (bench cmp_delay), spread 0.68 ns against ±0.08 ns; drift missed (3.2 / 4.1 / 4.5 %): pending |
| R7 the resistor line of the drift budget | RP/RN set for first-order cancellation at the centre code (fc_rdac) | bench rdac_tc: R, TC1, TC2 at codes 0, 32, 63 at each corner; row drift | fixed for the resistor: TC1 at code 32 is +3.6 / −13.1 / +24.3 ppm/K and the swing over −40…85 °C 0.20 / 0.32 / 0.30 % (tt / slow_cold / fast_hot), inside the ±0.75 % line; code ends +33 / −28 ppm/K at tt (bench rdac_tc). The drift row is missed for the td reason of R6 |
| R8 the CI budget | every search or sweep window starts settled (.ic) and measures 4 periods; codes and ranges stepped inside one run; only startup and powerup run from enable | the time of each bench and of the whole CI run in the README | met: `.ci/run` on a clean clone took 505 s on 8 cores (2026-12-23; signoff run 11 min 46 s in an earlier run with block benches beside it); README, bench times |

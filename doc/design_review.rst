Review table
============

We keep one row for every finding against the design. R1 to R13, R15 and R18 are findings of
the reviews of the design plan, each restated here with its failing case; cases 1 and 2 come
from the second of those reviews. F1 to F9 are the faults found while the corners and
mismatch were closed on the schematic and fc_cmp, fc_latch and fc_ramp were drawn and
extracted, and F10 to F15 those of the reviews of the signed-off release. M1 was found while
the first model was built, and the planted faults of the model and the logic close the
table. Each row gives the test or run that shows the fix works. A
figure in the status column names the bench or row and the corner that made it, and "CI
run" is ``make test`` on a clean clone of commit afbc04d, as recorded in the README's results,
unless another commit is named.

.. list-table::
   :header-rows: 1
   :widths: 14 7 24 24 20 11

   * - Finding
     - Severity
     - Failing case
     - Fix in the design
     - Test or run
     - Status
   * - R1 the latch never flips
     - high
     - Comparator A set the state the latch already held, so ramp A charged on and CLK stopped.
     - Comparator A drives RB and B drives SB. RSTA = not Q and RSTB = not QB, so a comparator
       pulse lasts until the latch has flipped.
     - Bench startup (fails below three hand-overs, tests/test_startup_post.py) and bench
       latch_handover.
     - Fixed. Startup 0.250 / 0.345 / 0.207 µs with 117 / 98 / 138 hand-overs in 2 µs (tt / slow_cold / fast_hot, CI run); latch_handover_ns 0.131 / 0.215 / 0.092 ns on the drawn latch (fc_latch).
   * - R2 the 8 MHz bank had the wrong sign
     - high
     - A bank of 4·CRAMP less a td term made the 8 MHz range run about 13 % fast.
     - The bank is three replicas of the whole ramp node, larger than 3·CRAMP (F3).
     - Bench range at codes 0 and 63, rows low_range_ratio and low_range_ratio_mismatch, before
       and after extraction of fc_ramp.
     - Fixed. Ratio −1.14 … +0.68 % at the corners; mismatch −1.58 … +1.07 % over 60 samples (CI run).
   * - R3 a fixed bank cannot cancel td at both code ends
     - high
     - The bank's correction scales with R and td does not, so the ratio fails at the code ends.
     - RANGE selects a hand-over delay (fc_rdly) and the bank holds three replicas of C_eff (F3).
     - Bench range prints ratio_error_c0_pct and ratio_error_c63_pct.
     - Met at the corners on the extracted core: +0.50 / +0.68 % (tt), +0.22 / −1.14 % (slow_cold), −0.29 / −0.05 % (fast_hot), codes 0 / 63 (CI run).
   * - R4 the search ends one LSB low
     - high
     - The six-window search ended up to one LSB low and never measured code 0.
     - Seven-window nearest-code search with an error flag, in fc_trim_search and in the one
       Python function that the model runs (model/search.py). The LSB reaches about 1 % of f at slow_cold's high codes (0.97 % at code 58).
     - Bench logic (row trim_logic): 301 cases in Icarus against the model's counts,
       among them a target above f(63), below f(0), half an LSB between two codes, no edges,
       edges that stop, a reset and a new start in mid-search, each checked against
       model/search.py on the RTL's own counts. The reset test and tests/test_search.py.
       Row trimmed_accuracy.
     - Fixed. trim_logic 0 failed checks, reset test 0 unknowns (CI run). trimmed_accuracy
       −0.19 / −0.33 / −0.27 % (CI run).
   * - R5 the trim bench measured the transistors' own best code
     - medium
     - A transistor search hides the error that the model's code brings.
     - One trim run a corner: the model's block benches, the model composed from them, the
       search on the model's counts, then the transistors at the model's code.
     - Rows trimmed_accuracy and model_accuracy from the one run (bench trim);
       tests/test_model.py (ideal parts, each part once with its sign, the blocks in any code
       order, missing and garbled figures).
     - Fixed. model_accuracy +0.10 / +0.09 / +0.03 % at codes 39 / 58 / 19 (tt / slow_cold /
       fast_hot, CI run).
   * - R6 td variation over temperature and supply
     - high
     - With td proportional to 1/IB, a 1.2 ns td moved 0.25 to 0.35 ns over the drift grid.
     - IB is flat over temperature (MN1 at its zero-TC point). The comparator's own drift is
       taken up by F2.
     - Bench cmp_delay at every corner, bench bias_tc and row drift.
     - Bias part fixed. td 1.55 / 1.70 / 1.44 ns moving 0.14 / 0.17 / 0.10 ns over the grid (cmp_delay); drift 0.81 / 1.58 / 1.73 % (CI run), see F2.
   * - R7 the resistor line of the drift budget was too small
     - medium
     - RN's share at slow_cold's code gave about 0.72 % against a ±0.4 % line.
     - The resistor line is ±0.75 %, and RP/RN cancels the first-order TC at the centre code.
     - Bench rdac_tc (R, TC1 and TC2 at codes 0, 32 and 63, every corner) and row drift.
     - Fixed for the resistor. rdac_tc swing at code 32: 0.20 / 0.30 / 0.31 %; drift as R6.
   * - R8 the CI budget assumed a 20-device core
     - medium
     - About 500 transients of a 60-device core would take 75 to 150 minutes on 8 cores.
     - Windows start settled (.ic) and measure one period, codes and ranges are stepped in one
       run, and only startup, powerup and modes run from enable or from a change.
     - The time of each bench and of the whole CI run, in the README's results.
     - Met: the clean-clone run of commit afbc04d took 27.4 minutes on 8 cores (doc/runs.md, bench times).
   * - R9 the drift route did not address the static trip point
     - high
     - With IB already flat, td moved 0.39 to 0.42 ns and the static trip 10 to 15 mV over the
       grid.
     - The comparator's drift is split into td and static trip, and MP5 gives a PTAT trip
       offset that cancels td's TC (F2).
     - Bench cmp_delay (td and static trip over the grid, every corner) and row drift.
     - Breakdown at every corner in the README (resistor 0.20 / 0.30 / 0.31 %, td 0.14 / 0.17 / 0.10 ns, trip ±8.1 / ±8.8 / ±7.8 mV). Drift 0.81 / 1.58 / 1.73 % (CI run).
   * - R10 the fixed 8 MHz bank cannot close the ratio at the code ends
     - high
     - At fast_hot, code 63, the code-end residual and td's spread add to about 2.4 % against
       ±2 %.
     - A bank of ramp-node replicas behind a top-plate switch and a RANGE-selected hand-over
       delay (F3).
     - Bench range at codes 0 and 63 at every corner, rows low_range_ratio and
       low_range_ratio_mismatch.
     - As R3: met at the corners and over mismatch (CI run).
   * - R11 the comparator plan spent current above the budget
     - medium
     - The plan spent about 100 µW above the comparator and latch lines.
     - 15 µA a comparator and 10 µA for the latch, from copies of IB. The trip offset (F2), not
       more current, holds the drift.
     - Bench currents at tt against the budget, and row power.
     - Comparators 19.9 µA, latch 6.7 µA (bench currents, tt, 2026-12-23); power 92.1 µW (CI run).
   * - R12 a loop-gain probe at RTOP reads a meaningless margin
     - medium
     - A break at RTOP leaves the positive loop through MP1 closed, so the margin means nothing.
     - A Tian probe at VBP cuts every loop of fc_bias (F4).
     - Bench bias_loop (row bias_stability) and bench bias_startup (row bias_startup).
     - Met: phase margin 86.3 / 100.1 / 65.7° at the worse code (code 0) at tt / slow_cold / fast_hot (CI run).
   * - R13 wire-load capacitors in the leaf files would fail LVS
     - medium
     - An estimated wire capacitor in a leaf file has no device in the layout, so LVS fails.
     - Wire loads are kept beside the leaf files and written only into simulation copies (F5).
     - LVS in the fc_cmp, fc_latch and fc_ramp configurations, and tests/test_wire_netlist.py.
     - Done. LVS clean for fc_cmp, fc_latch and fc_ramp.
   * - Case 1 both comparators fired is stable at power-up
     - high
     - With EN tied to VDD, SB = RB = 0 before the bias is up holds Q = QB = 1, and CLK stops
       for good.
     - RB has priority in fc_latch, so SB = RB = 0 gives Q = 0 and resets ramp A. The same gate
       gives the EN preset.
     - Bench powerup (row powerup_handovers, every corner), and row latch_reset_priority of
       configuration fc_latch. Fault latch_no_reset_priority must fail a row.
     - Fixed in the latch; the case does not arise at power-up. powerup_handovers 37 / 31 / 42 (CI run), and 37 / 31 / 42 with the fault too (signoff sim powerup on a patched copy), so the fault is not caught there (pending, fault-powerup). Row latch_reset_priority (fc_latch, drawn latch) gives 1.00 VDD, and about 0 with the fault, which it catches (CI run).
   * - Case 2 the flat bias current has no source and no port
     - medium
     - The plan asked for a temperature-flat bias, but fc_bias carried only IB = VGS/R, falling
       about 15 % to 85 °C.
     - IB itself is flat (MN1 at its zero-TC point, R's TC cancelled at the centre code), so no
       second port is needed.
     - Bench bias_tc (row bias_flat_over_temperature, every corner).
     - Fixed. bias_flat_over_temperature 0.18 / 0.08 / 0.20 % (CI run). The comparator's own drift is F2.
   * - F1 slow comparator recovery
     - high
     - After a ramp reset the output was slow to reach a logic level, because node C's low
       level sat on a lifted source (0.40 to 0.46 V).
     - MNO with an IB/8 load (MPO) drives the output, MPR pulls it up while RST is high, and MNE
       clamps C. MND is a diode to VSS, so the lift is gone.
     - Bench cmp_delay (recovery_max_ns) and the fc_cmp configuration (row cmp_recovery,
       extracted).
     - Fixed. fc_cmp recovery ≤ 2 ns row met on the drawn comparator; cmp_delay recovery 0.92 ns worst over the grid at tt.
   * - F2 comparator delay and trip move over temperature and supply
     - high
     - The comparator's delay and trip point drift over the temperature and supply grid.
     - MP5 stays on and gives a PTAT trip offset (about −30 mV) that cancels td's TC. By
       design td stays outside the ±0.08 ns band, since the offset trades with td and the
       drift row judges the sum.
     - Bench cmp_delay at every corner, on a ramp from a current into the real fc_ramp, and
       row drift.
     - Partly: td moves 0.14 / 0.17 / 0.10 ns and the trip ±8.1 / ±8.8 / ±7.8 mV at tt / slow_cold / fast_hot, against ±0.08 ns and ±1.8 mV; the two cancel in the period (drift 0.81 / 1.58 / 1.73 %, CI run).
   * - F3 the 8 MHz ratio
     - high
     - The 8 MHz range missed the ratio at the code ends and over mismatch.
     - Bank of three ramp-node replicas (9 cmim units and dummies) behind XMSW with hold-down
       XMBG, and CT for the switch junction. fc_rdly adds a RANGE-selected replica delay in
       each comparator's path.
     - Bench range at codes 0 and 63, rows low_range_ratio and low_range_ratio_mismatch, on the
       extracted ramp, comparator and latch. Fault ramp_bank_unit_off must fail LVS of fc_ramp.
     - Met at the corners and over mismatch (see R3); fault ramp_bank_unit_off caught by LVS (CI run).
   * - F4 bias loop stability
     - medium
     - The bias loop's margin was not shown with a valid probe and its real loads (R12).
     - MN4 is 4 µm wide, and RS4 and RZ are resized.
     - Bench bias_loop (Tian probe at VBP, real ramps and comparators, codes 0 and 63), rows
       bias_stability (≥ 45°) and bias_startup (≤ 1.0 µs).
     - Met: margin 86.3 / 100.1 / 65.7°, bias start-up 0.261 / 0.311 / 0.210 µs at tt / slow_cold / fast_hot (CI run).
   * - F5 no wire loads, ideal edges
     - medium
     - The benches ran without wire loads and with ideal pin edges.
     - Per-cell load lists go into simulation copies (``make wire``), never into the leaf
       files. fc_osc loads the nets between cells, and pin drivers sit on EN, RANGE and TRIM.
     - tests/test_wire_netlist.py and every bench.
     - Done.
   * - F6 settled start inconsistent
     - medium
     - The settled start set the latch against its own ramp resets.
     - .ic sets the latch's own nodes (Q = 1, QB = 0) to match RSTA = 0 and RSTB = VDD.
     - The window benches print start_q and start_qb.
     - Done.
   * - F7 code ends swapped
     - medium
     - The README and the pending list gave the ratio errors at codes 0 and 63 the wrong way
       round.
     - Bench range prints ratio_error_c0_pct and ratio_error_c63_pct by name.
     - Bench range.
     - Done.
   * - F8 pending list lacks unbuilt faults
     - low
     - The pending list did not name the faults that cannot be planted before their block
       exists.
     - Keys without a colon on the pending list (model fault, logic fault).
     - The sign-off run of the oscillator's configuration.
     - Done. Both faults are now planted and caught (last two rows), and their keys are off
       the list.
   * - F9 documents and structure
     - low
     - Documents sat in two folders, model/ held non-model code, and cell files carried port
       summaries and pasted results.
     - One doc folder, model/ for the Python model only (the window runner in benches/, the
       search in model/ since the model runs it), and cell files without port summaries or
       results.
     - None, a change of structure.
     - Done.
   * - M1 the model's half-period from rest ran slow
     - medium
     - A half-period bench that started ramp A from rest gave a half-period 0.7 % longer than
       the oscillator's, past the model's ±0.3 % target.
     - The bench breaks the loop at SB after two natural half-periods, so VBP carries the
       oscillator's ripple (design failures, "Model: the half-period from rest ran 0.7 %
       slow").
     - Row model_accuracy; the drift bench's model against transistors on the 3 × 3 grid.
     - Fixed at the time (model_accuracy −0.07 / −0.09 / −0.16 %, CI run of aafc7aa), then
       replaced with the model from block benches (F10), whose ramp bench keeps the two
       hand-overs of history.
   * - R15 the block-built model left out two terms larger than its aim
     - high
     - C·V_trip/I_ramp assumes a ramp from 0 V at the trip's mirror ratio, but the reset
       switch leaves about 3 mV (0.6 % of the trip) and the source loses 0.47 V of VDS over
       the ramp (0.6 to 1.2 % of the current).
     - t_ramp is measured on fc_ramp from a latch-like reset edge to the trip, with its own
       source on the bias at codes 0, 32 and 63; the first-order ramp is only printed beside it.
     - Bench trim: model_error_pct at the trimmed code and at codes 0 and 63 (rows
       model_accuracy, model_accuracy_code_0 and model_accuracy_code_63).
     - Met: model_error_pct +0.10 / +0.09 / +0.03 % at the trimmed codes 39 / 58 / 19 and −0.02 … +0.09 % at codes 0 and 63 (CI run of afbc04d). The first-order ramp is within 0.4 % of the measured one at code 32.
   * - R18 the additions would take CI past 30 minutes
     - medium
     - The clean-clone run already filled 8 cores for 23 to 27.5 minutes, and the planned
       additions would add 15 to 19 minutes.
     - The new figures of this release come from benches without a row (clk_out,
       startup_fine, model_ranges) or from the drift bench's own grid (supply pushing,
       accuracy over the range), and the seeds run is a make target outside CI.
     - The clean-clone time, recorded at each landing (doc/runs.md).
     - Met: the clean-clone run of afbc04d took 27.4 minutes on 8 cores. The first run of this release took 33.2 minutes and was cut back (design failures, "CI: the block-built model took the run past 30 minutes").
   * - F10 the model was fitted through the loop
     - high
     - C_eff and td came from a run of the whole oscillator with only SB driven, so
       model_accuracy measured an interpolation of the circuit and no fault in the ramps,
       comparators, delays or latch could fail it.
     - The half-period is composed from block benches that each run one block with its
       neighbours as drivers and loads (model/blocks.py, model/oscillator.py), none closing
       the loop (design failures, "Model: fitted through the loop").
     - Bench trim (model_error_pct at the model's code, 0 and 63); tests/test_model.py (ideal
       parts, each part counted once with its sign, missing and garbled figures); two faults
       run by hand (RN, MN3), recorded in the design failures.
     - Fixed. model_accuracy +0.10 / +0.09 / +0.03 %, codes 0 and 63 within ±0.09 % (CI run of afbc04d). With RN at ten times its squares the model stays within 0.08 % of the transistors off the span (CI run, faults); with MN3 at 1.5 µm within 0.04 % at its new code (own run, design failures).
   * - F11 mismatch windows without an operating point
     - high
     - 3 of 60 range samples of another seed than CI's did not simulate (no operating point
       at slow_cold, a time step too small at RTOP at fast_hot).
     - Every window starts from the state the running oscillator passes through: the bias's
       running levels and the comparators', delays' and latch's levels as .nodeset, the ramps
       at 0 V and the latch preset as .ic (range, span, window.py).
     - ``make seeds``: range and span at every corner under seeds 5 and 6, 20 samples each.
     - Fixed for the windows: all 240 samples of seeds 5 and 6 simulate (make seeds, README). trim_span_mismatch then misses under seed 5 at slow_cold (0 codes to spare), a matter of the circuit's centring, on signoff/pending (seeds-span).
   * - F12 the trim search's hazards
     - medium
     - A start right after reset was lost; a 4-cycle window gave codes up to 4 off with no
       error; a 2-cycle window counted about 3; comparisons read the osc_clk counter across the
       clock boundary, cut by the constraint.
     - The count is loaded into a clk_ref register before any comparison; a start in the reset
       synchroniser's hold is kept; a step under 10 counts ends with error; the gate is exactly
       the window; the first gate waits for the osc side's reset release (design failures, the
       fc_trim_search notes).
     - Bench logic (row trim_logic): starts on each edge after reset, windows of 0 to 16
       cycles at three references, references 10 to 43 times faster and up to 2500 times
       slower than CLK, a stop and resume, a second build at SETTLE 40 and TIMEOUT 32. Bench
       flow, which lists the paths between the clocks.
     - Fixed. trim_logic 0 failed checks; setup +12.00 ns, hold +0.115 ns, 0 violations (CI run of afbc04d). The flow's 21 paths between the clocks all end at a synchroniser or the count register (own run of 2026-12-24).
   * - F13 the datasheet lacked what an integrator needs
     - medium
     - No EN = 0 current, duty cycle, edge times, supply sensitivity, settling to 0.1 %,
       accuracy over temperature and supply after one trim, area, or the search's limits.
     - Benches clk_out (EN = 0 current from a transient, duty, edges, both ranges) and
       startup_fine (0.1 %), supply pushing and accuracy over the range from the drift grid,
       the search's limits from its RTL and bench.
     - The datasheet's tables, each with its run.
     - Done. The EN = 0 current misses its 100 nA target at fast_hot (235 to 240 nA,
       signoff/pending, idle-current).
   * - F14 statements that were not true
     - low
     - The README's drift at fast_hot, "every planted fault is caught", the lock "compared by
       the run", an LSB under 0.95 % of f, failure notes calling fixed items pending, and
       citations of documents that the project does not hold.
     - Each statement corrected; the run history and bench times moved to doc/runs.md.
     - Reading of README.md, doc/ and the benches' comments.
     - Done.
   * - F15 EN runts, ratio sign
     - low
     - Documents claimed no runt at EN, which gates CLK directly; the modes bench skips EN
       pulses. The ratio error's sign was undefined.
     - Words only.
     - Reading of the datasheet and README.
     - Done.
   * - Fault rn_decimal_slip (model)
     - —
     - RN drawn at 19.6 squares instead of 1.96: R rises by about 70 % and its TC no longer
       cancels. The model follows through fc_rdac's bench and its search runs off the span.
     - None, a planted fault.
     - Row trimmed_accuracy must fail with the patch (the drift row, its target before the
       model was composed from blocks, also missed: 5.80 to 7.23 %, CI run of aafc7aa).
     - Caught: trimmed_accuracy −25.4 / −43.9 / −1.75 % at tt / slow_cold / fast_hot, the model within 0.08 % of the transistors (CI run of afbc04d, faults).
   * - Fault search_seventh_window_skipped (logic)
     - —
     - fc_trim_search decides after the sixth window and never measures code 0.
     - None, a planted fault.
     - Row trim_logic must fail with the patch.
     - Caught: 93 failed checks (CI run of afbc04d, faults).

# fusee-clock

A trimmed 32 MHz / 8 MHz RC relaxation oscillator in IHP SG13G2 (sg13_lv MOS at 1.2 V),
the fast-wake system clock of a duty-cycled 2.4 GHz radio SoC. It gives 32 MHz within
±1 % after a 6-bit resistor trim, runs within 1.5 µs of enable, long before the crystal
settles, and has a second range at 8 MHz. Each half-period is a ramp's charge plus the comparator's and latch's delay: a copy of the
bias current IB = VGS1/R charges a ramp capacitor up to VGS1, where a current-mode
comparator built on a copy of MN1 fires, so VGS cancels to first order. RP (rppd) and RN
(rhigh) have opposite temperature coefficients, mixed so that the sum's first-order TC
cancels at the centre code.

Every block is in transistors, as hand-written SPICE. The comparator, the latch and the
ramp with its 8 MHz bank are drawn in KLayout and simulated from their extraction; the
resistor DAC, the bias and the 8 MHz hand-over delay are simulated from their schematics
with estimated wire loads. A Python model (`model/`) composes the period at each corner from
benches of the blocks on their own and picks the trim code, and the production trim search
is the SystemVerilog block fc_trim_search (`rtl/`), taken through the kit's OpenROAD flow. The datasheet is
[`doc/datasheet.md`](doc/datasheet.md). What is not met or not built is on
`signoff/pending`, which CI prints.

## Block diagram

    TRIM5..0 ─► fc_rdac ── RTOP ─► fc_bias ── VBP ─┬─► fc_ramp A ─ RAMPA ─► fc_cmp A ─ RBC ─► fc_rdly A ─ RB ─┐
                                                  └─► fc_ramp B ─ RAMPB ─► fc_cmp B ─ SBC ─► fc_rdly B ─ SB ─► fc_latch ─► CLK
    EN ────► every block          RSTA = not Q, RSTB = not QB to the ramps and comparators ◄───────────────────┘
    RANGE ─► both ramp banks and both hand-over delays

The top level `spice/fc_osc.spice` has the ports `VDD VSS EN RANGE TRIM5 TRIM4 TRIM3
TRIM2 TRIM1 TRIM0 CLK` and the estimated wire loads between the cells. Each cell is one
file in `spice/`, with the reason for each size beside the device. Its wire loads are
listed in `spice/wire/CELL.loads` and written into a simulation copy by `make wire`, so
the leaf file that LVS reads stays free of them.

| cell | holds | view simulated |
|---|---|---|
| fc_rdac | RN rhigh 1.96 sq, RP base 4 × 32.87 sq rppd, six binary rppd segments with 20/0.13 µm NMOS bypasses | schematic with wire loads |
| fc_bias | MN1 2/2 µm at its zero-TC point, MN4 second stage, unit-PMOS mirrors, Miller CC + RZ, start-up, EN power-down | schematic with wire loads |
| fc_ramp | unit-PMOS source, CRAMP of three 7 × 6.5 µm cmim units, 8 MHz bank of three ramp-node replicas behind a 64 µm top-plate switch, CT, NMOS reset | extracted layout |
| fc_cmp | MN3 (half of MN1) against copies of IB, diode mirror into C, NMOS-threshold output stage, PTAT trip offset from MP5, reset pull-up | extracted layout |
| fc_rdly | in the 8 MHz range, a replica of the comparator's output node (IB/8 into a node) and ten inverters; a NAND mux passes the comparator straight through at 32 MHz | schematic with wire loads |
| fc_latch | NAND latch with reset priority (RB blocks SB), EN preset Q = 1, RSTA = not Q, RSTB = not QB, CLK buffer | extracted layout |

## Results

From one `.ci/run` on a clean clone with an empty HOME (2026-12-24, commit afbc04d; `make
test`, `signoff run` of each configuration, 27.4 minutes on 8 cores). Every configuration
ends **SIGNOFF PASS**. A second clean-clone run, of commit 7a8e224 (the range and span decks'
start state moved into one include, the model's period written once), gave the same figures
and verdicts in 27.0 minutes. The worst case over the three corners (tt, slow_cold, fast_hot) and,
for the mismatch rows, over 20 samples at each:

| row | limit | worst | where | view |
|---|---|---|---|---|
| trimmed_accuracy (function_tt at tt: −0.19 %) | ±1 % | −0.33 % | slow_cold, code 58 | extracted, at the model's code |
| model_accuracy | ±0.5 % | +0.10 % | tt, code 39 | model from block benches against extracted |
| model_accuracy_code_0 / model_accuracy_code_63 (own rows) | ±0.5 % | +0.08 / +0.09 % | fast_hot | model from block benches against extracted |
| drift | ≤ 2 % | 1.73 % | fast_hot, code 17 | extracted |
| startup | ≤ 1.5 µs | 0.345 µs | slow_cold | extracted |
| low_range_ratio / low_range_ratio_mismatch (T(8 MHz) / (4 T(32 MHz)) − 1, positive when the 8 MHz clock is slower than a quarter of the 32 MHz one) | ±2 % | −1.14 % / −1.58 % | slow_cold | extracted |
| trim_span / trim_span_mismatch | ≥ 2 codes | 5 / 2 | slow_cold | extracted |
| power | ≤ 200 µW | 92.1 µW | tt | extracted |
| bias_stability | ≥ 45° | 65.7° | fast_hot, code 0 | schematic with the real loads |
| bias_startup | ≤ 1.0 µs | 0.311 µs | slow_cold | schematic with the real loads |
| trim_logic | 0 | 0 failed checks | logic bench, 301 cases in two builds | RTL in Icarus |
| trim_logic_setup / trim_logic_hold | ≥ 0 | +12.00 / +0.115 ns | slow / fast Liberty, 5 % derate | routed block |
| trim_logic_violations | 0 | 0 | routed block | routed block |
| period_jitter (stretch) | ≤ 60 ps | 52.9 ps | fast_hot | model, from .noise |
| own rows (power-up, bias over temperature, mode changes) | see below | met | all corners | extracted |

The trim bench is one command a corner. It runs the model's block benches at the corner,
composes the model, runs the search of fc_trim_search on the model's counts, and simulates
the whole oscillator at the model's code and at codes 0 and 63. The drift row's code is the
model's code at 27 °C, 1.2 V on the corner's process, so it can differ from the corner's
trimmed code. The margins aimed for beyond the limits (drift at most 1.5 %, ratio within
±1.5 %, four codes of span to spare) are not reached everywhere: drift is 1.58 % at
slow_cold and 1.73 % at fast_hot, the lowest slow_cold mismatch sample of the 8 MHz ratio is
−1.58 %, and the span keeps 2 codes over mismatch at slow_cold in CI's draw and fewer under
another (below). In CI's draw all of them meet the specification's limits.

The drawn cells' own configurations, each with DRC and LVS clean (same CI run):

| configuration | row | limit | tt | slow_cold | fast_hot | area |
|---|---|---|---|---|---|---|
| fc_cmp | cmp_delay / cmp_recovery | 1.37…2.05 ns / ≤ 2 ns | 1.614 / 0.649 ns | 1.898 / 1.042 ns | 1.522 / 0.459 ns | 364 µm² |
| fc_latch | latch_handover_ns / latch_reset_priority | ≤ 0.25 ns / ≥ 0.9 VDD | 0.131 ns / 1.00 | 0.215 ns / 1.00 | 0.092 ns / 1.00 | 382 µm² |
| fc_ramp | ramp_ratio | 3.89…4.11 | 4.029 | 3.971 | 4.032 | 5228 µm² |

Outside CI, `make seeds` ran the range and span benches at every corner under two further
seeds (`make -j3 seeds` on 2026-12-24, the benches of commit 39ffa3d, 56 minutes):

| seed | bench | samples simulated | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| 5 | range, ratio error at codes 0 / 63 | 60 of 60 | +0.13 … +0.78 / +0.38 … +0.95 % | −0.13 … +0.43 / −1.40 … −0.81 % | −0.64 … −0.12 / −0.39 … +0.20 % |
| 5 | span, least codes to spare | 60 of 60 | 19 | **0 (missed)** | 14 |
| 6 | range, ratio error at codes 0 / 63 | 60 of 60 | +0.07 … +0.71 / +0.35 … +0.85 % | −0.18 … +0.37 / −1.63 … −0.78 % | −0.79 … −0.11 / −0.46 … +0.12 % |
| 6 | span, least codes to spare | 60 of 60 | 21 | 3 | 15 |

Every sample simulated, and the 8 MHz ratio held under both seeds. trim_span_mismatch did
not: under seed 5 one slow_cold sample trims at code 62.6, with no code to spare, and a second
has one. The corners' 32 MHz codes sit near 58 (slow_cold) and 19 (fast_hot), not about the
span's centre; the miss stands on `signoff/pending` (seeds-span) until the span is centred.

The datasheet ([`doc/datasheet.md`](doc/datasheet.md)) has every figure at every corner with
its view and run, and the main curves. The breakdown of the drift, the blocks' currents, the
runs at the crossings of the specification's ranges, the bench times and the history of the
CI runs are in [`doc/runs.md`](doc/runs.md).

## Sign-off

The project needs the sign-off command `signoff` (on the machine; `signoff help`). It
judges every row of the specification at every corner from the locked limits
(`signoff/fusee_clock.limits.toml`, a byte copy of the locked file; `signoff lock`, and
`signoff run` where the locked original is present, compare the two, and a clone that stands
alone, as in CI, is not compared) and the project's configurations in `signoff/`:
`fusee_clock.toml` (kind models, the whole oscillator) and one configuration of kind analog
for each drawn cell (`fc_cmp.toml`, `fc_latch.toml`, `fc_ramp.toml`, each with DRC, LVS and
one row on that cell alone). Its last line is the verdict, and **only SIGNOFF PASS is signed
off**. SIGNOFF OPEN means that everything that failed is on `signoff/pending`. Every
configuration ends SIGNOFF PASS in this release. Four items stay on the pending list without
failing a check: fc_rdly is not drawn, the latch fault is not caught by the power-up row
(below), the EN = 0 current misses its 100 nA target at fast_hot (no row holds it), and
trim_span_mismatch misses under a mismatch draw other than CI's (`make seeds`, above).

The project's own rows, besides the specification's:

| row | configuration | holds | why |
|---|---|---|---|
| powerup_handovers | fusee_clock | at least 3 hand-overs after VDD ramps from 0 V over 5 µs with EN tied high | review table, case 1 |
| bias_flat_over_temperature | fusee_clock | IB within 2 % of its 27 °C value over −40…85 °C at each corner | review table, case 2 |
| modes_trim_*, modes_en_*, modes_range_* (runts, stops, settle; resumed for EN) | fusee_clock | EN low for 5 ns and 200 ns, RANGE both ways in mid-ramp, TRIM 0 → 63 → 0 → 32 while running, one bench each: no half-period under 40 % of the 32 MHz one outside the EN pulses, no stop, both EN pulses resumed, every period within 1 % of its settled value by 1.5 µs | mode changes |
| model_accuracy_code_0, model_accuracy_code_63 | fusee_clock | the model within ±0.5 % of the whole oscillator at the span's ends | the model composed from blocks, away from the trimmed code |
| latch_reset_priority | fc_latch | SB and RB low together with EN high: RSTA high and RSTB low 2 ns later, (V(RSTA) − V(RSTB)) / VDD ≥ 0.9 | review table, case 1, on the drawn latch |
| cmp_delay, cmp_recovery | fc_cmp | the drawn comparator's delay on a current ramp into the latch's input, and its recovery after reset within 2 ns | the drawn comparator against its schematic |
| latch_handover_ns | fc_latch | the drawn latch's hand-over within 0.25 ns | the drawn latch |
| ramp_ratio | fc_ramp | the drawn ramp's 8 MHz charge-time ratio within 2 % of its value at each corner | the bank's count of units |

Planted faults (`tests/faults/`, applied by `signoff` to a copy of the project). Three are
caught in CI; the fourth entry, the latch fault against the power-up row, is a listed miss
(`signoff/pending`, fault-powerup) that runs only with `--release`:

| patch | what a designer got wrong | caught by |
|---|---|---|
| latch_no_reset_priority.patch | Q's pull-up and preset gated by ENB instead of X, in the schematic and the layout alike | row latch_reset_priority of fc_latch (0.00 VDD at each corner against 0.9). Not caught by powerup_handovers (37 / 31 / 42 hand-overs with the patch) |
| ramp_bank_unit_off.patch | one cmim unit of the bank left off the array in the layout script | LVS of fc_ramp |
| rn_decimal_slip.patch | RN of fc_rdac drawn at 19.6 squares instead of 1.96, so R rises by about 70 % and its TC no longer cancels (the model moves with it through fc_rdac's bench) | row trimmed_accuracy: −25.4 / −43.9 / −1.75 % at tt / slow_cold / fast_hot, the model's search at code 63 with its error flag, the model within 0.08 % of the transistors (CI run) |
| search_seventh_window_skipped.patch | fc_trim_search decides after the sixth window, so code 0 is never measured | row trim_logic: 93 failed checks (CI run) |

## Commands

On a fresh machine with the EDA tools (ngspice 45, KLayout, Magic, Netgen, the IHP kit
under `$PDK_ROOT`, `signoff`):

    make setup && make run    # the oscillator at tt: trimmed code, frequency, power, start-up,
                              # and build/plots/waveform_tt.png
    make test                 # the layouts, the project's tests, signoff run of every
                              # configuration, then the pending list

`make bench B=cmp_delay C=slow_cold` runs one bench at one corner, `make logic` the
trim-search RTL's bench, `make flow` its OpenROAD flow (in `build/flow/`), `make layout`
writes the GDS of the drawn cells into `build/gds/`, `make layout-png` renews their
pictures in `doc/`, `make datasheet` renews the datasheet's curves from the last
`signoff run` of the oscillator, `make crossings` runs each block's shortest bench at the
crossings of the specification's ranges, and `make seeds` the range and span benches under
two further mismatch seeds. CI (`.ci/run`) runs `make setup` and `make test`. The logic bench
needs Icarus Verilog and Verilator, and the flow needs OpenROAD-flow-scripts in `$FLOW_HOME`,
as the machine has them.

## Files

    spice/      the cells (fc_*.spice), the top level fc_osc.spice, wire/ (estimated wire loads)
    layout/     one KLayout script a drawn cell, common.py (rows, channel), png.py (pictures)
    model/      the Python model: oscillator.py (equations), blocks.py (block benches), fit.py,
                search.py (the search of fc_trim_search), jitter.py, ngspice.py (one batch run,
                for the benches too)
    rtl/ tb/    fc_trim_search.sv, its case bench and its reset test
    flow/       the ORFS configuration and constraints of fc_trim_search
    benches/    one deck or command a bench; window.py runs one oscillator window
    signoff/    locked limits copy, configurations, pending list
    tests/      unit tests, cases/ (own inputs and their generators), faults/ (planted patches)
    doc/        datasheet.md, design_review.rst (review table), failures.md (design failures),
                runs.md (run records), plots and layout pictures
    scripts/    datasheet_plots.py, plot_waveform.py, wire_netlist.py

# fusee-clock

A trimmed 32 MHz / 8 MHz RC relaxation oscillator in IHP SG13G2 (sg13_lv MOS at 1.2 V),
the fast-wake system clock of a duty-cycled 2.4 GHz radio SoC. It gives 32 MHz within
±1 % after a 6-bit resistor trim, runs within 1.5 µs of enable, long before the crystal
settles, and has a second range at 8 MHz. The half-period is R·C_eff + td: a copy of the
bias current IB = VGS1/R charges a ramp capacitor up to VGS1, where a current-mode
comparator built on a copy of MN1 fires, so VGS cancels to first order. RP (rppd) and RN
(rhigh) have opposite temperature coefficients, mixed so that the sum's first-order TC
cancels at the centre code.

Every block is in transistors, as hand-written SPICE. The comparator, the latch and the
ramp with its 8 MHz bank are drawn in KLayout and simulated from their extraction; the
resistor DAC, the bias and the 8 MHz hand-over delay are simulated from their schematics
with estimated wire loads. A Python model (`model/`) is fitted at each corner from block
benches and picks the trim code, and the production trim search is the SystemVerilog block
fc_trim_search (`rtl/`), taken through the kit's OpenROAD flow. The datasheet is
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

From one `.ci/run` on a clean clone with an empty HOME (2026-12-23, commit 638df0c; `make
test`, `signoff run` of each configuration, 27.5 minutes on 8 cores). Every configuration
ends **SIGNOFF PASS**, and every planted fault is caught. A second clean-clone run, of
commit 3bd6720 (the datasheet, these documents and the Makefile's datasheet target on top),
gave the same figures and verdicts in 24.6 minutes, and a third, of commit aafc7aa (one
ngspice runner for the benches and the model), again the same in 23.7 minutes. The datasheet has every row at
every corner, with its view, and the main curves. The worst case over the three corners
(tt, slow_cold, fast_hot) and, for the mismatch rows, over 20 samples at each:

| row | limit | worst | where | view |
|---|---|---|---|---|
| trimmed_accuracy (function_tt at tt: −0.19 %) | ±1 % | +0.47 % | fast_hot, code 20 | extracted, at the model's code |
| model_accuracy | ±0.5 % | −0.16 % | fast_hot | model against extracted |
| drift | ≤ 2 % | 1.68 % | fast_hot, code 18 | extracted |
| startup | ≤ 1.5 µs | 0.345 µs | slow_cold | extracted |
| low_range_ratio / low_range_ratio_mismatch | ±2 % | −1.15 % / −1.57 % | slow_cold | extracted |
| trim_span / trim_span_mismatch | ≥ 2 codes | 5 / 2 | slow_cold | extracted |
| power | ≤ 200 µW | 91.8 µW | tt | extracted |
| bias_stability | ≥ 45° | 65.7° | fast_hot, code 0 | schematic with the real loads |
| bias_startup | ≤ 1.0 µs | 0.311 µs | slow_cold | schematic with the real loads |
| trim_logic | 0 | 0 failed checks | logic bench | RTL in Icarus |
| trim_logic_setup / trim_logic_hold | ≥ 0 | +12.96 / +0.109 ns | slow / fast Liberty, 5 % derate | routed block |
| trim_logic_violations | 0 | 0 | routed block | routed block |
| period_jitter (stretch) | ≤ 60 ps | 52.1 ps | fast_hot | model, from .noise |
| own rows (power-up, bias over temperature, mode changes) | see below | met | all corners | extracted |

The trim bench is one command a corner (design review R5). It runs the model's block
benches at the corner, fits the model, runs the search of fc_trim_search on the model's
frequencies, and simulates the whole oscillator at the model's code. The model's own
frequency at that code is printed beside the transistors' (model_error_pct). The drift
row's code is the model's code at 27 °C, 1.2 V on the corner's process, so it can differ
from the corner's trimmed code. The margin aimed for when the corners were closed (drift
at most 1.5 %, ratio within ±1.5 %) is not reached everywhere: drift is 1.51 % at
slow_cold and 1.68 % at fast_hot, and the lowest slow_cold mismatch sample of the 8 MHz
ratio is −1.57 %. All three meet the specification's limits.

The drawn cells' own configurations, each with DRC and LVS clean (own runs of 2026-12-23,
the same figures in the clean-clone run of 638df0c):

| configuration | row | limit | tt | slow_cold | fast_hot | area |
|---|---|---|---|---|---|---|
| fc_cmp | cmp_delay, cmp_recovery | 1.37…2.05 ns, ≤ 2 ns | met (own run 2026-12-23, SIGNOFF PASS) | met | met | 364 µm² |
| fc_latch | latch_handover_ns (own run 2026-12-23) | ≤ 0.25 ns | 0.131 ns | 0.215 ns | 0.092 ns | 382 µm² |
| fc_ramp | ramp_ratio (own run 2026-12-23, SIGNOFF PASS) | 3.89…4.11 | 4.029 | 3.970 | 4.032 | 5228 µm² |

### Drift broken down

The lines of the architecture's drift table at each corner, from bench rdac_tc (the
resistor's swing over −40…85 °C at the centre code and at the code end nearest the
corner's code) and bench cmp_delay (the comparator on a current ramp into the real ramp,
over the 3 × 3 grid), run with `signoff sim signoff/fusee_clock.toml BENCH --corner C` on
2026-12-23 at tt; the slow_cold and fast_hot columns of the comparator come from the
crossings run below (ss with wcs R and C, ff with bcs R and C: the bench sweeps temperature
and supply itself, so those runs are the corners' own). The comparator's trip offset is made to move against its delay (its trip is
set about 27 mV under VGS1 at tt and falls with temperature), so the two lines cancel in
the period and the drift row, not either line, is the judge.

| line | tt | slow_cold | fast_hot |
|---|---|---|---|
| resistor swing at code 32 / at the code end | 0.20 % / 0.47 % (63) | 0.30 % / 0.64 % (63) | 0.31 % / 0.46 % (0) |
| comparator delay at 30 mV/ns: 27 °C, 1.2 V value; largest move over the grid | 1.55 ns; 0.14 ns (0.9 % of a 15.6 ns half-period) | 1.70 ns; 0.17 ns (1.1 %) | 1.44 ns; 0.10 ns (0.6 %) |
| comparator static trip: move over the grid | −8.1 … +8.0 mV (1.9 % of V(RTOP)) | −8.4 … +8.8 mV | −7.8 … +7.7 mV |
| measured drift (row) | 0.82 % (code 39) | 1.53 % (code 57) | not measured (same failure) |

### Current of each block at tt

Bench `currents` (`signoff sim signoff/fusee_clock.toml currents --corner tt`, 2026-12-23,
the same views as above, with CT at its final size): each block on its own supply at code 32 (30.16 MHz),
mean over four settled periods, CLK into 50 fF.

| block | measured | budget |
|---|---|---|
| bias and resistor branch (fc_bias, fc_rdac) | 23.6 µA | 25 µA |
| comparators (2 × fc_cmp) | 19.9 µA | 30 µA |
| ramp charging (2 × fc_ramp) | 18.6 µA | 20 µA |
| latch and buffer (fc_latch, with the 50 fF load) | 6.7 µA | 10 µA |
| hand-over delays (2 × fc_rdly, 32 MHz range) | 2.4 µA | within the comparators' line |
| total | 71.2 µA | 85 µA |

### Crossings

`make crossings` runs each block's shortest bench at the crossings of the specification's
ranges beyond the locked corners, outside CI (`make -j2 crossings`, 2026-12-23, on the
benches of commit 8bd403f, which sets the bench tolerances; logs in `build/crossings/`).
Every bench ran through, and every row that these benches carry is met. Corners: ff, bcs R
and C, 85 °C, 1.08 V (fast hot low); ss, wcs R and C, 85 °C, 1.08 V (slow hot low); ss, bcs
R and C, −40 °C, 1.08 V (slow MOS, fast passives); ff, wcs R and C, 85 °C, 1.32 V (fast MOS,
slow passives).

| bench: figure | limit | fast hot low | slow hot low | slow MOS, fast passives | fast MOS, slow passives |
|---|---|---|---|---|---|
| bias_startup: settled after EN | ≤ 1.0 µs | 0.183 µs | 0.247 µs | 0.210 µs | 0.314 µs |
| bias_startup: IB | — | 9.53 µA | 9.22 µA | 12.13 µA | 6.92 µA |
| startup: enable to every period within 1 % | ≤ 1.5 µs | 0.185 µs | 0.225 µs | 0.226 µs | 0.281 µs |
| span: codes to spare (code for 32 MHz) | ≥ 2 | 20 (19.8) | 6 (57.2) | 18 (17.8) | 5 (57.6) |
| latch_handover: slowest hand-over | — | 0.148 ns | 0.243 ns | 0.250 ns | 0.101 ns |
| rdac_tc: R swing over −40…85 °C at code 32 | — | 0.31 % | 0.30 % | 0.32 % | 0.30 % |
| cmp_delay: td at 27 °C, 1.2 V; largest move over the grid | — | 1.44 ns; 0.10 ns | 1.70 ns; 0.17 ns | 1.41 ns; 0.14 ns | 1.75 ns; 0.13 ns |
| cmp_delay: static trip move over the grid | — | −7.8 … +7.7 mV | −8.4 … +8.8 mV | −9.9 … +9.3 mV | −6.8 … +6.4 mV |
| cmp_delay: slowest recovery | ≤ 2 ns (F1) | 0.71 ns | 1.20 ns | 1.20 ns | 0.71 ns |

cmp_delay and rdac_tc sweep temperature (and cmp_delay the supply) themselves, so at these
corners only the process and the passives differ from the locked ones: their runs at ss
with wcs R and C and at ff with bcs R and C are those of slow_cold and fast_hot.

### Layout

The three drawn cells, from `make layout-png` (KLayout scripts in `layout/`, the kit's
PCells, DRC and LVS in `signoff run`).

| cell | size | picture |
|---|---|---|
| fc_cmp | 37.1 × 9.8 µm | ![fc_cmp](doc/layout_fc_cmp.png) |
| fc_latch | 32.1 × 11.9 µm | ![fc_latch](doc/layout_fc_latch.png) |
| fc_ramp | 84.6 × 61.8 µm | ![fc_ramp](doc/layout_fc_ramp.png) |

### Bench times

The clean-clone run of commit 638df0c took 27.5 minutes from `.ci/run` to its end on 8
cores: 1267 s in the spec check of the oscillator's configuration, 264 s in its planted
faults (the drift bench again at every corner, with the RN fault), and under a minute for
each drawn cell's configuration. Each run of a bench, while the others shared the machine
(from the run folders' times), on one core except where a second is named:

| bench | runs | each |
|---|---|---|
| trim (model's block benches, fit, search, one window) | 3 | 49–56 s |
| drift (fit and search, then the grid on two cores) | 3 | 156–185 s |
| startup | 3 | 178–193 s |
| range (both codes, both ranges) | 3 + 60 samples | 37–77 s |
| span | 3 + 60 samples | 15–37 s |
| power | 1 | 38 s |
| jitter | 3 | 34–42 s |
| logic | 1 | 20 s |
| flow (ORFS on two cores) | 1 | 271 s |
| bias_loop / bias_startup / bias_tc | 3 each | 44–48 s / 9–14 s / under 1 s |
| powerup | 3 | 213–280 s |
| modes_trim / modes_en / modes_range | 3 each | 193–230 s / 175–216 s / 215–235 s |

signoff starts the runs in the order of the rows, so the modes benches, whose rows come
last, end the spec check. An earlier run, before the windows were shortened, did not finish
in 48 minutes (design failures, "CI: the whole run went far past 30 minutes").

## Sign-off

The project needs the sign-off command `signoff` (on the machine; `signoff help`). It
judges every row of the specification at every corner from the locked limits
(`signoff/fusee_clock.limits.toml`, a byte copy of the locked file, compared by the run)
and the project's configurations in `signoff/`: `fusee_clock.toml` (kind models, the whole
oscillator) and one configuration of kind analog for each drawn cell (`fc_cmp.toml`,
`fc_latch.toml`, `fc_ramp.toml`, each with DRC, LVS and one row on that cell alone). Its
last line is the verdict, and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means
that everything that failed is on `signoff/pending`. Every configuration ends SIGNOFF PASS
in this release. Two items stay on the pending list without failing a check: fc_rdly is
not drawn, and the latch fault is not caught by the power-up row (below).

The project's own rows, besides the specification's:

| row | configuration | holds | why |
|---|---|---|---|
| powerup_handovers | fusee_clock | at least 3 hand-overs after VDD ramps from 0 V over 5 µs with EN tied high | second review of the plan, case 1 |
| bias_flat_over_temperature | fusee_clock | IB within 2 % of its 27 °C value over −40…85 °C at each corner | second review of the plan, case 2 |
| modes_trim_*, modes_en_*, modes_range_* (runts, stops, settle; resumed for EN) | fusee_clock | EN low for 5 ns and 200 ns, RANGE both ways in mid-ramp, TRIM 0 → 63 → 0 → 32 while running, one bench each: no half-period under 40 % of the 32 MHz one, no stop, both EN pulses resumed, every period within 1 % of its settled value by 1.5 µs | mode changes |
| latch_reset_priority | fc_latch | SB and RB low together with EN high: RSTA high and RSTB low 2 ns later, (V(RSTA) − V(RSTB)) / VDD ≥ 0.9 | second review of the plan, case 1, on the drawn latch |
| cmp_delay, cmp_recovery | fc_cmp | the drawn comparator's delay on a current ramp into the latch's input, and its recovery after reset within 2 ns | the drawn comparator against its schematic |
| latch_handover_ns | fc_latch | the drawn latch's hand-over within 0.25 ns | the drawn latch |
| ramp_ratio | fc_ramp | the drawn ramp's 8 MHz charge-time ratio within 2 % of its value at each corner | the bank's count of units |

Planted faults (`tests/faults/`, applied by `signoff` to a copy of the project):

| patch | what a designer got wrong | caught by |
|---|---|---|
| latch_no_reset_priority.patch | Q's pull-up and preset gated by ENB instead of X, in the schematic and the layout alike | row latch_reset_priority of fc_latch (0.00 VDD at each corner against 0.9). Against powerup_handovers it is not caught (37 / 31 / 42 hand-overs with the patch): that entry runs only with `--release` and stands on `signoff/pending` as fault-powerup |
| ramp_bank_unit_off.patch | one cmim unit of the bank left off the array in the layout script | LVS of fc_ramp |
| rn_decimal_slip.patch | RN of fc_rdac drawn at 19.6 squares instead of 1.96, so the resistor's TC no longer cancels (the model's drift moves with it) | row drift: 5.80 to 7.23 % at the three corners (CI run) |
| search_seventh_window_skipped.patch | fc_trim_search decides after the sixth window, so code 0 is never measured | row trim_logic: 75 failed checks (CI run) |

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
`signoff run` of the oscillator, and `make crossings` runs each block's shortest bench at
the crossings of the specification's ranges (above). CI (`.ci/run`) runs `make setup` and
`make test`. The logic bench needs Icarus Verilog and Verilator, and the flow needs
OpenROAD-flow-scripts in `$FLOW_HOME`, as the machine has them.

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
    doc/        design_review.rst (review table), failures.md (design failures), plots and layout pictures
    scripts/    datasheet_plots.py, plot_waveform.py, wire_netlist.py

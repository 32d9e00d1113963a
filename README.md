# fusee-clock

A trimmed 32 MHz / 8 MHz RC relaxation oscillator in IHP SG13G2 (sg13_lv MOS at 1.2 V):
the fast-wake system clock of a duty-cycled 2.4 GHz radio SoC. It gives 32 MHz within
±1 % after a 6-bit resistor trim, runs within 1.5 µs of enable, long before the crystal
settles, and has a second range at 8 MHz. The half-period is R·C_eff + td: a copy of the
bias current IB = VGS1/R charges a ramp capacitor up to VGS1, where a current-mode
comparator built on a copy of MN1 fires, so VGS cancels to first order. RP (rppd) and RN
(rhigh) have opposite temperature coefficients, mixed so that the sum's first-order TC
cancels at the centre code.

This release is the **first cut**: every block in transistors, hand-written SPICE, run on
the schematic at every corner. Nothing is drawn or extracted yet; the Python model and
the trim-search RTL are not built. What is not met or not built is on `signoff/pending`,
which CI prints.

## Block diagram

    TRIM5..0 ─► fc_rdac ── RTOP ─► fc_bias ── VBP ─┬─► fc_ramp A ─ RAMPA ─► fc_cmp A ─ RB ─┐
                (RN rhigh, RP rppd,  (MN1 at its   │   (IB, CRAMP 239 fF,     (MN3 = MN1,    │
                 6 binary segments)   zero-TC point,│    bank on RANGE)        current-mode)  ▼
                                      start-up)    └─► fc_ramp B ─ RAMPB ─► fc_cmp B ─ SB ─► fc_latch ─► CLK
    EN ──────────────────────────► every block        RSTA = not Q, RSTB = not QB to the ramps ◄──┘
    RANGE ───────────────────────► both ramp banks

Top level `spice/fc_osc.spice`: `VDD VSS EN RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK`
(the ports of the plan). Cells, one file each in `spice/`, with the reason for each size
beside the device:

| cell | holds | ports |
|---|---|---|
| fc_rdac | RN rhigh 1.96 sq, RP base 4 × 33.85 sq rppd, six binary rppd segments with 20/0.13 µm NMOS bypasses | as the plan |
| fc_bias | MN1 2/2 µm at its zero-TC point, MN4 second stage, unit-PMOS mirrors, Miller CC + RZ, start-up, EN power-down | as the plan |
| fc_cmp | MN3 (= MN1) against a unit-PMOS copy of IB, current-mode first node into a lifted diode mirror, inverter | as the plan |
| fc_ramp | unit-PMOS source, CRAMP 3 cmim units, 8 MHz bank 12 units behind a bottom-plate NMOS switch, NMOS reset | as the plan |
| fc_latch | NAND latch with reset priority (RB blocks SB), EN preset Q = 1, RSTA = not Q, RSTB = not QB, CLK buffer | as the plan |

## Results

All figures: `signoff run signoff/fusee_clock.toml` of 2026-12-23 (the run whose bench times are below; SIGNOFF OPEN, 11 min 46 s), on the
schematic (no layout is extracted yet: the locked rows that name the extracted core are
judged on the schematic until the cells are drawn). Mismatch rows: 20 samples at each
corner. Corners: tt (tt, 1.2 V, 27 °C), slow_cold (ss, wcs R and C, 1.08 V, −40 °C),
fast_hot (ff, bcs R and C, 1.32 V, 85 °C).

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| trimmed_accuracy: error from 32 MHz after trim (code, MHz) | ±1 % | +0.13 % (31, 32.041) | −0.37 % (52, 31.881) | −0.28 % (11, 31.911) | met on the schematic |
| drift: −40…85 °C × 1.08…1.32 V at the 27 °C, 1.2 V code | ≤ 2 % | 3.23 % | 4.12 % | 4.46 % | **missed** (pending) |
| startup: enable to every period within 1 % | ≤ 1.5 µs | 0.363 µs | 0.351 µs | 0.367 µs | met |
| low_range_ratio: codes 0 / 63 | ±2 % | +1.34 / +2.12 % | +2.45 / +5.07 % | −2.94 / −2.94 % | **missed** (pending) |
| low_range_ratio_mismatch: 20 samples, both codes, range | ±2 % | +1.15…+2.29 % | −5.72…+5.24 % | −3.15…−2.80 % | **missed** (pending) |
| trim_span: codes to spare | ≥ 2 | 31 | 10 | 12 | met |
| trim_span_mismatch: 20 samples, least | ≥ 2 | 27 | 4 | 6 | met |
| power at 32 MHz (code 31) | ≤ 200 µW | 89.4 µW | (tt only) | (tt only) | met on the schematic |
| model_accuracy | ±0.5 % | — | — | — | not built yet (pending) |
| trim_logic, trim_logic_setup, trim_logic_hold, trim_logic_violations | 0 | — | — | — | not built yet (pending) |
| period_jitter (stretch) | ≤ 60 ps | — | — | — | not built yet (pending) |
| own: trimmed_accuracy_tt | ±1 % | +0.13 % | — | — | met |
| own: powerup_handovers (EN tied high, VDD ramped over 5 µs) | ≥ 3 | 84 | 72 | 95 | met |
| own: bias_flat_over_temperature (IB over −40…85 °C) | ≤ 2 % | 0.55 % | 0.46 % | 0.66 % | met |

"Met on the schematic": the locked row names the extracted core, which does not exist yet;
the cells are not drawn (pending list). The drift row's code is the one found at 27 °C,
1.2 V on the corner's process (tt 31, ss 53, ff 4), which is not the corner's own trimmed
code (the corners' supply and temperature differ from 27 °C, 1.2 V).

The trim bench's code comes from a **transistor search**, not from the model: the model
(design review R5) is not built yet, so the bench runs the seven-window nearest-code
search of `model/search.py` on settled whole-oscillator transients and prints the
transistors' own frequency at the code it ends on. Row `model_accuracy` is therefore
not measured and is on the pending list.

### Current of each block at tt

Bench `currents` (`signoff sim signoff/fusee_clock.toml currents --corner tt`, 2026-12-23):
each block on its own supply, running at code 32 (32.25 MHz), mean over four settled
periods, CLK into 50 fF.

| block | measured | budget |
|---|---|---|
| bias and resistor branch (fc_bias, fc_rdac) | 23.5 µA | 25 µA |
| comparators (2 × fc_cmp) | 27.0 µA | 30 µA |
| ramp charging (2 × fc_ramp) | 18.6 µA | 20 µA |
| latch and buffer (fc_latch, with the 50 fF load) | 6.1 µA | 10 µA |
| total | 75.1 µA, 90.1 µW | 85 µA, ≈ 102 µW |

### Block benches

Plain decks in `benches/`, run by `make bench B=NAME C=CORNER`; no row gates them yet.

Runs of 2026-12-23, `signoff sim signoff/fusee_clock.toml BENCH --corner C`. Each bench
runs at its corner's process, supply and temperature (tt: 1.2 V, 27 °C; slow_cold: ss,
1.08 V, −40 °C; fast_hot: ff, 1.32 V, 85 °C), except where a row names 27 °C, 1.2 V or
a temperature and supply grid, which are then swept on the corner's process.

| bench | what it shows | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| rdac_tc (R7) | fc_rdac R at 27 °C at code 32, TC1; resistor swing over −40…85 °C (budget ±0.75 %) | 49.35 kΩ, +3.6 ppm/K, 0.20 % | 54.65 kΩ, −13.1 ppm/K, 0.32 % | 44.06 kΩ, +24.3 ppm/K, 0.30 % |
| rdac_tc | TC1 at code 0 / code 63 | +32.5 / −27.8 ppm/K | +19.2 / −50.0 ppm/K | +48.7 / +0.4 ppm/K |
| bias_startup | V(RTOP) within 0.5 % after EN rises (budget 0.8 µs at slow_cold); IB; bias-branch current | 0.344 µs, 9.25 µA, 23.5 µA | 0.303 µs, 9.15 µA, 23.0 µA | 0.444 µs, 9.40 µA, 24.1 µA |
| bias_tc (review case 2) | largest IB departure from 27 °C over −40…85 °C | 0.55 % | 0.46 % | 0.66 % |
| cmp_delay (R6) | at 27 °C, 1.2 V: td at 30 mV/ns (target 0.35 ns) / at 7.5 mV/ns | 1.73 / 2.26 ns | 1.74 / 2.12 ns | 1.77 / 2.47 ns |
| cmp_delay | td at 30 mV/ns over −40…85 °C × 1.08…1.32 V; spread (target 0.16 ns) | 1.44…2.12 ns; 0.68 ns | 1.48…2.13 ns; 0.65 ns | 1.40…2.19 ns; 0.79 ns |
| cmp_delay | static offset over the grid; recovery after reset (target 0.3 ns), at 27 °C, 1.2 V / slowest in the grid | −7.0…+3.1 mV; 1.09 / 1.51 ns | −14.3…+0.8 mV; 1.37 / 3.67 ns | −4.7…+5.2 mV; 0.97 / 1.07 ns |
| cmp_delay | at 27 °C, 1.2 V: supply idle; EN = 0: OUTB, supply | 12.8 µA; 1.2 V, 0.04 nA | 11.8 µA; 1.2 V, 0.008 nA | 13.4 µA; 1.2 V, 0.24 nA |
| latch_handover (R1) | worst hand-over delay, shortest comparator pulse, for comparator recoveries 200…20 ps | 0.112 ns, 0.144 ns | 0.171 ns, 0.201 ns | 0.081 ns, 0.114 ns |
| latch_handover | hand-over delay over −40…85 °C × 1.08…1.32 V | 0.092…0.141 ns | 0.107…0.171 ns | 0.078…0.115 ns |
| latch_handover | supply running (50 fF load); EN = 0 | 5.91 µA; 0.75 nA | 5.26 µA; 0.027 nA | 6.75 µA; 46.3 nA |

The comparator's delay, spread and recovery miss their targets in this first cut. Its
delay rise over temperature is the main cause of the drift miss, and with the ramp node's
fixed capacitance it causes the low-range misses (pending list: drift, low_range_ratio).

## Sign-off

The project needs the sign-off command `signoff` (on the machine; `signoff help`). It
judges every row of the specification at every corner from the locked limits
(`signoff/fusee_clock.limits.toml`, a byte copy of the locked file; `signoff lock`
compares it) and the project's configuration `signoff/fusee_clock.toml`. Its last line is
the verdict, and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that everything
that failed is on `signoff/pending`; this release ends SIGNOFF OPEN.

The project's own rows, besides the specification's:

| row | holds | why |
|---|---|---|
| trimmed_accuracy_tt | trim.freq_error_pct within ±1 % at tt | the first cut is held to the accuracy row at the typical corner |
| powerup_handovers | at least 3 hand-overs after VDD ramps from 0 V over 5 µs with EN tied high | second review of the plan, case 1 |
| bias_flat_over_temperature | IB within 2 % of its 27 °C value over −40…85 °C at each corner | second review of the plan, case 2 |

Planted fault (`tests/faults/`, applied by `signoff` to a copy of the project):
`latch_no_reset_priority.patch` removes the latch's reset priority; row
`powerup_handovers` must fail with it.

## Commands

On a fresh machine with the EDA tools (ngspice 45, the IHP kit under `$PDK_ROOT`,
`signoff`):

    make setup && make run    # the oscillator at tt: trimmed code, frequency, power, start-up,
                              # and build/plots/waveform_tt.png
    make test                 # the project's tests, signoff run of every row and corner,
                              # then the pending list

`make bench B=cmp_delay C=slow_cold` runs one bench at one corner. `make plots` renews the
committed `docs/waveform_tt.png`. CI (`.ci/run`) runs `make setup` and `make test`.

![start-up at tt](docs/waveform_tt.png)

`docs/waveform_tt.png`: output of `scripts/plot_waveform.py` for bench `startup` at tt
(`make plots`).

### Bench times

Wall time of each bench at each corner inside the whole `signoff run` of 2026-12-23 on
8 cores (the benches run side by side, so a bench alone is faster), from the run folders'
file times. Mismatch benches: the longest of the 21 runs (nominal and 20 samples).

| bench | tt | slow_cold | fast_hot | what one run does |
|---|---|---|---|---|
| trim | 54 s | 47 s | 52 s | six or seven settled windows of 4 periods |
| power | 48 s | — | — | the same search at tt |
| drift | 134 s | 128 s | 131 s | the search at 27 °C, 1.2 V, then the 3 × 3 grid |
| startup | 83 s | 84 s | 109 s | 3 µs from enable |
| powerup | 60 s | 41 s | 81 s | 6.3 µs, VDD ramped from 0 V |
| range | 68 s | 55 s | 53 s | codes 0 and 63, both ranges, in one run (× 21) |
| span | 20 s | 21 s | 21 s | codes 2 and 61 in one run (× 21) |
| bias_tc | 1 s | 1 s | 1 s | three operating points |

That whole run took 11 min 46 s, of which the spec check 670 s and the planted fault 35 s,
with block benches running beside it. `.ci/run` on a clean clone with an empty HOME
(2026-12-23, commit "Block bench table in the README", nothing else running): 505 s in
all, of which `make test` 497 s (unit tests 0.35 s, spec check 468 s, planted fault 28 s),
against the 30 minutes of design review R8.

## Files

    spice/      the cells (fc_*.spice) and the top level fc_osc.spice
    benches/    one deck or command a bench; startup_post.py counts hand-overs and settling
    model/      the nearest-code search and the ngspice window runner (the model is not built yet)
    signoff/    locked limits copy, configuration, pending list
    tests/      unit tests, cases/ (own inputs and their generator make_clk_cases.py), faults/ (planted patches)
    docs/       review table (review.md), design failures (failures.md), plots
    doc/        design_review.rst: the cases of the second review of the plan
    scripts/    plot_waveform.py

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
with estimated wire loads. The Python model and the trim-search RTL are not built yet.
What is not met or not built is on `signoff/pending`, which CI prints.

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

@@RESULTS@@

## Sign-off

The project needs the sign-off command `signoff` (on the machine; `signoff help`). It
judges every row of the specification at every corner from the locked limits
(`signoff/fusee_clock.limits.toml`, a byte copy of the locked file, compared by the run)
and the project's configurations in `signoff/`: `fusee_clock.toml` (kind models, the whole
oscillator) and one configuration of kind analog for each drawn cell (`fc_cmp.toml`,
`fc_latch.toml`, `fc_ramp.toml`, each with DRC, LVS and one row on that cell alone). Its
last line is the verdict, and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means
that everything that failed is on `signoff/pending`; the oscillator's configuration ends
SIGNOFF OPEN in this release.

The project's own rows, besides the specification's:

| row | configuration | holds | why |
|---|---|---|---|
| powerup_handovers | fusee_clock | at least 3 hand-overs after VDD ramps from 0 V over 5 µs with EN tied high | second review of the plan, case 1 |
| bias_flat_over_temperature | fusee_clock | IB within 2 % of its 27 °C value over −40…85 °C at each corner | second review of the plan, case 2 |
| modes_runts, modes_stops, modes_settle, modes_resumed | fusee_clock | EN low for 5 ns and 200 ns, RANGE both ways in mid-ramp, TRIM 0 → 63 → 0 while running: no half-period under 40 % of the 32 MHz one, no stop, both EN pulses resumed, every period within 1 % of its settled value by 1.5 µs (tt only, see below) | mode changes |
| cmp_delay, cmp_recovery | fc_cmp | the drawn comparator's delay on a current ramp into the latch's input, and its recovery after reset within 2 ns | the drawn comparator against its schematic |
| latch_handover_ns | fc_latch | the drawn latch's hand-over within 0.25 ns | the drawn latch |
| ramp_ratio | fc_ramp | the drawn ramp's 8 MHz charge-time ratio within 2 % of its value at each corner | the bank's count of units |

Planted faults (`tests/faults/`, applied by `signoff` to a copy of the project):

| patch | what a designer got wrong | caught by |
|---|---|---|
| latch_no_reset_priority.patch | Q's pull-up and preset gated by ENB instead of X, in the schematic and the layout alike | row powerup_handovers |
| ramp_bank_unit_off.patch | one cmim unit of the bank left off the array in the layout script | LVS of fc_ramp |

## Commands

On a fresh machine with the EDA tools (ngspice 45, KLayout, Magic, Netgen, the IHP kit
under `$PDK_ROOT`, `signoff`):

    make setup && make run    # the oscillator at tt: trimmed code, frequency, power, start-up,
                              # and build/plots/waveform_tt.png
    make test                 # the layouts, the project's tests, signoff run of every
                              # configuration, then the pending list

`make bench B=cmp_delay C=slow_cold` runs one bench at one corner, `make layout` writes the
GDS of the drawn cells into `build/gds/`, `make layout-png` renews their pictures in `doc/`,
`make plots` renews `doc/waveform_tt.png`, and `make crossings` runs each block's
shortest bench at the crossings of the specification's ranges (below). CI (`.ci/run`)
runs `make setup` and `make test`.

![start-up at tt](doc/waveform_tt.png)

`doc/waveform_tt.png`: output of `scripts/plot_waveform.py` for bench `startup` at tt
(`make plots`).

## Files

    spice/      the cells (fc_*.spice), the top level fc_osc.spice, wire/ (estimated wire loads)
    layout/     one KLayout script a drawn cell, common.py (rows, channel), png.py (pictures)
    benches/    one deck or command a bench; window.py runs one oscillator window, search.py the nearest-code search
    signoff/    locked limits copy, configurations, pending list
    tests/      unit tests, cases/ (own inputs and their generators), faults/ (planted patches)
    doc/        design_review.rst (review table), failures.md (design failures), plots and layout pictures
    scripts/    plot_waveform.py, wire_netlist.py

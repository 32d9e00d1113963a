# Run records

We keep here the runs behind the figures that are not rows of the sign-off, and the history
of the clean-clone CI runs. The README holds the results of the last CI run and the datasheet
the figures an integrator needs; each names its run.

## Clean-clone CI runs

| commit | date | time on 8 cores | verdicts |
|---|---|---|---|
| 638df0c | 2026-12-23 | 27.5 min | every configuration SIGNOFF PASS |
| 3bd6720 | 2026-12-23 | 24.6 min | the same figures and verdicts |
| aafc7aa | 2026-12-23 | 23.7 min | the same figures and verdicts |
| 39ffa3d | 2026-12-24 | 33.2 min | fusee_clock SIGNOFF FAIL: the RN fault gave no value (design failures, "CI: the block-built model took the run past 30 minutes"); spec 30 of 30 met; the drawn cells SIGNOFF PASS |
| afbc04d | 2026-12-24 | 27.4 min | every configuration SIGNOFF PASS |
| 7a8e224 | 2026-12-24 | 27.0 min | the same figures and verdicts |
| 0184d2c | 2026-12-24 | 26.6 min | the same verdicts; drift 0.81 / 1.58 / 1.73 % as before (the documents' words alone changed) |
| d9f44e8 | 2026-12-24 | 23.8 min | the same verdicts and drift figures (the documents' words alone changed) |

## Drift broken down

The drift's parts at each corner, from bench rdac_tc (the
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
| measured drift (row, clean-clone CI run of aafc7aa) | 0.78 % (code 39) | 1.51 % (code 57) | 1.68 % (code 18) |

## Current of each block at tt

Bench `currents` (`signoff sim signoff/fusee_clock.toml currents --corner tt`, 2026-12-23,
fc_cmp, fc_latch and fc_ramp extracted, the other cells from their schematics with wire loads, CT at its final size): each block on its own supply at code 32 (30.16 MHz),
mean over four settled periods, CLK into 50 fF.

| block | measured | budget |
|---|---|---|
| bias and resistor branch (fc_bias, fc_rdac) | 23.6 µA | 25 µA |
| comparators (2 × fc_cmp) | 19.9 µA | 30 µA |
| ramp charging (2 × fc_ramp) | 18.6 µA | 20 µA |
| latch and buffer (fc_latch, with the 50 fF load) | 6.7 µA | 10 µA |
| hand-over delays (2 × fc_rdly, 32 MHz range) | 2.4 µA | within the comparators' line |
| total | 71.2 µA | 85 µA |

## Crossings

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

## Bench times

The clean-clone run of commit afbc04d took 27.4 minutes from `.ci/run` to its end on 8
cores: 1427 s in the spec check of the oscillator's configuration, 86 s in its planted faults
(the trim bench again at every corner, with the RN fault, and the logic bench with the search
fault), and under a minute for each drawn cell's configuration. Each run of a bench, while the
others shared the machine (from the run folders' times), on one core except where more are
named:

| bench | runs | each |
|---|---|---|
| trim (block benches a code apiece, side by side; search; three windows side by side) | 3 | 111–117 s |
| drift (blocks and search, then the grid three runs at a time) | 3 | 241–255 s |
| startup | 3 | 218–278 s |
| range (both codes, both ranges) | 3 + 60 samples | 45–119 s |
| span | 3 + 60 samples | 14–33 s |
| power | 1 | 66 s |
| jitter | 3 | 50–61 s |
| logic | 1 | 52 s |
| flow (ORFS on two cores) | 1 | 317 s |
| bias_loop / bias_startup / bias_tc | 3 each | 59–65 s / 12–14 s / under 1 s |
| powerup | 3 | 249–320 s |
| modes_trim / modes_en / modes_range | 3 each | 244–269 s / 189–227 s / 244–261 s |

signoff starts the runs in the order of the rows, so the modes benches, whose rows come
last, end the spec check. An earlier run, before the windows were shortened, did not finish
in 48 minutes (design failures, "CI: the whole run went far past 30 minutes").

# fusee-clock: trimmed 32 MHz / 8 MHz RC oscillator, IHP SG13G2

fusee-clock is the fast-wake system clock of a duty-cycled 2.4 GHz radio SoC. It is a
relaxation oscillator whose half-period is set by a trimmed resistor and a ramp capacitor.
A copy of the bias current IB = VGS1/R charges each ramp up to VGS1, where a current-mode
comparator built on a copy of MN1 fires, so VGS cancels to first order and no offset loop
or calibration wait is needed at wake-up. R is a mix of rhigh and rppd whose temperature
coefficients cancel, and a 6-bit binary trim sets it at production test. A second range
gives 8 MHz from the same code. The trim code is found by the on-chip search block
fc_trim_search, which counts the oscillator against a reference clock.

All analog blocks are sg13_lv MOS at 1.2 V with the kit's resistors and cap_cmim. The
comparators, the latch and the ramps with their 8 MHz bank are drawn and their figures
below come from the extracted layouts. The resistor DAC, the bias and the 8 MHz hand-over
delay are simulated from their schematics with estimated wire loads.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| EN | in | 1 runs the oscillator. 0 stops it, holds both ramps in reset and presets the latch, and the next rise starts from that state. EN acts on CLK at once, so the half-periods at its edges can be short |
| RANGE | in | 0 selects 32 MHz, 1 selects 8 MHz at the same code |
| TRIM5..TRIM0 | in | trim code, a higher code is a higher frequency (about 0.9 % a step at tt) |
| CLK | out | clock, rated into 50 fF |

TRIM and RANGE may change while the oscillator runs. The clock then settles within the
mode-change figures below, with no runt half-period and no stop.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | −40 | 27 | 85 | °C |
| CLK load | | 50 | | fF |

The three corners of the tables: tt (tt MOS, typical R and C, 1.2 V, 27 °C), slow_cold (ss
MOS, wcs R and C, 1.08 V, −40 °C) and fast_hot (ff MOS, bcs R and C, 1.32 V, 85 °C).

## Electrical characteristics

All figures of this table come from one clean-clone `.ci/run` of commit afbc04d on
2026-12-24 (`signoff run signoff/fusee_clock.toml`, 27.4 minutes on 8 cores for the whole
run). The view column says where each figure comes from. "Extracted" means fc_cmp, fc_latch
and fc_ramp from their extracted layouts and fc_rdac, fc_bias and fc_rdly from their
schematics with estimated wire loads. Mismatch rows take 20 samples at each corner with fixed
seeds. Every row is met, and the configuration ends SIGNOFF PASS.

| parameter | limit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|
| frequency after trim, error from 32 MHz (code) | ±1 % | −0.19 % (39) | −0.33 % (58) | −0.27 % (19) | extracted, at the model's code |
| model against transistors at that code | ±0.5 % | +0.10 % | +0.09 % | +0.03 % | model from block benches, and extracted |
| model against transistors at codes 0 / 63 | ±0.5 % | +0.05 / +0.03 % | −0.01 / −0.02 % | +0.08 / +0.09 % | model from block benches, and extracted |
| drift over −40…85 °C × 1.08…1.32 V at the 27 °C, 1.2 V code (code) | ≤ 2 % | 0.81 % (39) | 1.58 % (57) | 1.73 % (17) | extracted |
| drift of the model at the same code and grid | — | 0.84 % | 1.50 % | 1.68 % | model from block benches |
| start-up, EN rising to every period within 1 % | ≤ 1.5 µs | 0.250 µs | 0.345 µs | 0.207 µs | extracted |
| 8 MHz ratio error on periods, T(8 MHz) / (4 T(32 MHz)) − 1, codes 0 / 63 | ±2 % | +0.50 / +0.68 % | +0.22 / −1.14 % | −0.29 / −0.05 % | extracted |
| 8 MHz ratio error over mismatch, both codes | ±2 % | −0.01 … +1.07 % | −1.58 … +0.64 % | −0.69 … +0.36 % | extracted |
| trim codes to spare | ≥ 2 | 24 | 5 | 19 | extracted |
| trim codes to spare over mismatch, least | ≥ 2 | 20 | 2 | 17 | extracted |
| supply power at 32 MHz, CLK into 50 fF | ≤ 200 µW | 92.1 µW | — | — | extracted |
| bias loop phase margin, worse of codes 0 and 63 | ≥ 45° | 86.3° | 100.1° | 65.7° | schematic (fc_bias) with the real loads |
| bias start-up, V(RTOP) within 0.5 % | ≤ 1.0 µs | 0.261 µs | 0.311 µs | 0.210 µs | schematic (fc_bias) with the real loads |
| period jitter at 32 MHz, estimate from .noise (stretch) | ≤ 60 ps | 40.4 ps | 29.8 ps | 52.9 ps | model |
| hand-overs after a 5 µs supply ramp with EN high | ≥ 3 | 37 | 31 | 42 | extracted |
| IB over −40…85 °C, largest move | ≤ 2 % | 0.18 % | 0.08 % | 0.20 % | schematic |
| settling after a TRIM, EN or RANGE change, worst | ≤ 1.5 µs | 0.251 µs | 0.343 µs | 0.215 µs | extracted |
| runt half-periods and stops over the TRIM and RANGE changes and outside the EN pulses | 0 | 0 | 0 | 0 | extracted |

The mode changes are TRIM stepped 0 → 63 → 0 → 32, EN low for 5 ns and for 200 ns, and RANGE
switched both ways in mid-ramp, each while running. A runt is a half-period under 40 % of the
settled 32 MHz one. Half-periods that overlap an EN pulse, or end within 2 ns of its rise,
are not counted. EN gates CLK directly, so EN falling cuts a high phase short, and an EN pulse
shorter than a half-period, such as the 5 ns one, leaves a runt low phase. A positive 8 MHz
ratio error is an 8 MHz clock slower than a quarter of the 32 MHz one.

## Integration

Code 32, CLK into 50 fF, the pins from drivers on a supply of their own, so each current is
the IP's alone. Runs of 2026-12-24 on the cells of this release: `signoff sim
signoff/fusee_clock.toml clk_out --corner C` (EN = 0 current, duty, edges) and `... startup_fine
--corner C` (settling to 0.1 %); supply pushing and the accuracy over the range come from the
drift bench of the CI run above.

| parameter | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|
| supply current with EN = 0, 32 MHz / 8 MHz range (design target < 100 nA) | 6.71 / 6.42 nA | 0.650 / 0.418 nA | 234.9 / 240.2 nA | extracted, 50 µs after EN falls |
| CLK at code 32, 32 MHz / 8 MHz range | 30.16 / 7.499 MHz | 25.50 / 6.378 MHz | 35.32 / 8.841 MHz | extracted |
| CLK duty cycle, 32 MHz / 8 MHz range | 50.23 / 50.06 % | 50.33 / 50.08 % | 50.19 / 50.04 % | extracted |
| CLK rise / fall, 10–90 %, 32 MHz range | 152 / 144 ps | 216 / 208 ps | 116 / 114 ps | extracted |
| CLK rise / fall, 10–90 %, 8 MHz range | 153 / 144 ps | 217 / 208 ps | 115 / 115 ps | extracted |
| EN rising to every period within 0.1 % | 0.417 µs | 0.581 µs | 0.264 µs | extracted, 50 ps step |
| supply pushing at the 27 °C, 1.2 V code, steepest over the three temperatures | 2.90 %/V | 4.99 %/V | 1.63 %/V | extracted |
| error from 32 MHz after one trim at 27 °C, 1.2 V, worst over −40…85 °C × 1.08…1.32 V | 1.01 % | 1.37 % | 2.06 % | extracted |

The EN = 0 current is settled: the last two 5 µs windows of the 50 µs idle agree within
0.26 %. At fast_hot it misses the design's 100 nA target by 2.4 times, because the kit's
long-channel NMOS (MN4 and MNS in fc_bias, the inverter chain of fc_rdly) have thresholds of
0.11 to 0.16 V at ff, 85 °C and leak across the supply in power-down; that item is on
`signoff/pending`. Settling to 0.1 % at slow_cold depends on the step by a period or two
(0.50, 0.54 and 0.58 µs at 200, 100 and 50 ps), since the last part of the settling is slow
against the periods' own scatter. The accuracy after one trim takes the code that the search
finds at 27 °C and 1.2 V on each process corner and holds it over the grid, so it holds the
trim error and the drift together.

The drawn cells take 2 × 5228 µm² (fc_ramp) + 2 × 364 µm² (fc_cmp) + 382 µm² (fc_latch) =
0.0116 mm². fc_rdac, fc_bias and the two fc_rdly are not drawn yet, so the IP's area is not
known; their largest devices are fc_bias's 25 × 25 µm compensation capacitor and fc_rdac's
231 µm of 1 µm rppd strips.

## Curves

![frequency against code](datasheet_freq_code.png)

Frequency of the 32 MHz range against the trim code at each corner. The lines are the model
composed from the block benches at that corner in the trim bench, and the circles are the
transistors: the span bench at codes 2 and 61 and the trim bench at codes 0, 63 and the
trimmed code. From the clean-clone run of commit afbc04d (`scripts/datasheet_plots.py`,
`make datasheet`).

![drift](datasheet_drift.png)

Frequency against temperature at three supplies with the code fixed at its 27 °C, 1.2 V
value on each process corner (drift bench). Lines are the transistors, crosses the model at
the same code and grid point, each from the block benches at that point. From the
clean-clone run of commit afbc04d (`scripts/datasheet_plots.py`, `make datasheet`).

![start-up at tt](waveform_tt.png)

Start-up at tt, code 32: EN rises at 50 ns, V(RTOP) settles, and the ramps hand over from
the first half-period (startup bench). From the clean-clone run of commit afbc04d
(`scripts/plot_waveform.py`, `make datasheet`).

![8 MHz ratio](datasheet_ratio.png)

Error of the 8 MHz range against a quarter of the 32 MHz range, against the code, taken on
periods, T(8 MHz) / (4 T(32 MHz)) − 1: a positive figure is an 8 MHz clock slower than a
quarter of the 32 MHz one. Lines are the model of both ranges (bench model_ranges), circles
the transistors at codes 0 and 63 (range bench). The model comes from `signoff sim
signoff/fusee_clock.toml model_ranges --corner C` with the model of commit afbc04d, the
transistors from its clean-clone run (`make datasheet`).

| fc_cmp | fc_latch | fc_ramp |
|---|---|---|
| ![fc_cmp](layout_fc_cmp.png) | ![fc_latch](layout_fc_latch.png) | ![fc_ramp](layout_fc_ramp.png) |
| 37.1 × 9.8 µm | 32.1 × 11.9 µm | 84.6 × 61.8 µm |

## Trim search

fc_trim_search finds the code whose count of CLK cycles in a window of reference cycles is
nearest the target. It runs six windows MSB first, each after a settle interval, keeping a
bit while the count at the trial code is at or below the target. The seventh window measures
code 0 when no bit was kept, since every other neighbour of the result is then measured
already, and the nearer of code and code + 1 wins (a tie goes to the lower code). The gate is
open for exactly the window and crosses into the CLK domain through a two-flop synchroniser.
The count comes back through an acknowledge and is loaded into a clk_ref register once the
acknowledge has fallen, and every comparison reads that register.

| port | direction | width | function |
|---|---|---|---|
| clk_ref | in | 1 | reference clock |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | one clk_ref cycle high starts a search, also during one and in the two cycles after rst_n rises |
| osc_clk | in | 1 | the oscillator's CLK, asynchronous to clk_ref |
| target | in | 16 | expected count per window |
| window | in | 16 | reference cycles per window |
| code | out | 6 | TRIM5..0: the trial code during the search, the result after it |
| done | out | 1 | the search has ended |
| error | out | 1 | the result is not trusted (list below) |

| parameter | value |
|---|---|
| SETTLE (RTL parameter) | 16 reference cycles before each window, at least 1 |
| TIMEOUT (RTL parameter) | 64 reference cycles for each phase of the handshake, at least 6; SETTLE + TIMEOUT at most 65536 (elaboration stops otherwise) |
| window N | 2 to 65535 reference cycles |
| count | N · f_osc / f_ref within one count, 16 bits, held at 65535 |
| resolution | the final neighbours' counts must differ by 10 or more, so a count is worth at most 0.1 % of f. A step of N · Δf / f_ref of 11 counts or more is always trusted (Δf is the trim step at the result) |
| shortest window that resolves a step | N ≥ 11 · f_ref / Δf: 151 to 206 cycles at 4 MHz and 32 MHz over the corners' steps. The window of 256 gives 13.7 counts a step or more |
| reference faster than the oscillator | f_ref / f_osc below (TIMEOUT − 2) / 3, that is 20 at TIMEOUT = 64. Beyond it the search ends with error |
| oscillator faster than the reference | no limit from the handshake; the count's 16 bits bound N · f_osc / f_ref |
| search time | 6 (SETTLE + N + h) + 2 reference cycles, with a seventh window when it runs. h is 4 while CLK is faster than the reference |
| search time at 4 MHz, N = 256, 32 MHz | 1658 cycles (414.5 µs), or 1934 cycles (483.5 µs) with the seventh window |
| longest search | 7 (SETTLE + 3 TIMEOUT + N + 4) + 2 TIMEOUT + 4 cycles from the last start: 3408 cycles (852 µs) at the defaults and N = 256 |

The search ends with done and error set when the nearest count misses the target by more
than the step between the final neighbours, when that step is under 10 counts, when the
window is under 2 cycles, when the oscillator side has not left reset or an acknowledge is
still high SETTLE + TIMEOUT cycles after the settle interval began (no CLK edges), or when
the acknowledge does not rise within TIMEOUT cycles of the gate's close or does not fall
within TIMEOUT cycles after it rose. A CLK that stops for part of a window and resumes
before TIMEOUT runs out gives a short count that is not detected, so the oscillator must run
through each window. The block needs no reset after a stop: the next start trims again.

From the same CI run (benches logic and flow):

| parameter | limit | value |
|---|---|---|
| failed checks of the RTL bench (301 cases in two builds, SETTLE 16 / TIMEOUT 64 and SETTLE 40 / TIMEOUT 32, in Icarus against the model's counts; the reset test; Verilator lint) | 0 | 0 |
| unknown outputs in the reset test (283,800 samples, both builds) | 0 | 0 |
| worst setup slack, slow Liberty (1.08 V, 125 °C), 5 % derate | ≥ 0 | +12.00 ns |
| worst hold slack, fast Liberty (1.32 V, −40 °C), 5 % derate | ≥ 0 | +0.115 ns |
| routed DRC, antenna, slew, capacitance and fanout violations | 0 | 0 |
| cells, core utilisation | — | 2246, 41.9 % |

Both clocks are constrained at 50 MHz in the flow (`flow/constraint.sdc`). Every path between
them is held to one reference period (20 ns) without clock latency and is not checked for
hold, and the flow fails when such a path ends anywhere but a synchroniser's first flop or the
count register. The flow's own LVS and KLayout DRC were not run.

## Model

The model (`model/`) composes each half-period from the blocks' own benches at the corner:

    R(code)  = R63 + sum of segment i over the bits i that are 0
    t_half   = t_ramp(code) + td_cmp(code) + t_rdly + t_latch
    T        = t_half(A) + t_half(B)

Each figure comes from a block bench of its own, run through the corner's models in the
trim bench: fc_rdac alone (R63 and its six segments), fc_bias on fc_rdac with a static fc_cmp
(V(RTOP), IB, the static trip, the ramp source's current at the trip), fc_cmp on a copy of
the ramp node released by a latch-like reset edge and loaded by fc_rdly (its delay from the
trip crossing), fc_rdly and fc_latch driven by comparator-like edges and loaded by the ramps'
and comparators' reset inputs (the hand-over from each side), and both fc_ramp cells with
their resets driven by copies of the latch's reset drivers (ramp A's time from its release to
the trip, after two hand-overs, so that VBP carries the ripple of the running oscillator). No
bench closes the oscillator's loop. The benches run at codes 0, 32 and 63; between them t_ramp
is read as a parabola in R and the delays as parabolas in 1/R. The first-order ramp
C_ramp · V_trip / I_ramp, with C_ramp from fc_ramp charged by a known current, is printed
beside the measured one.

The trim bench then runs the search of fc_trim_search on the model's counts (4 MHz
reference, 256-cycle window, target 2048) and simulates the transistors at the model's code
and at codes 0 and 63, which no part of the model has run as a whole oscillator.

From the same CI run (bench trim):

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| R63, segment 0 (one step) | 37.31 kΩ, 413.4 Ω | 41.72 kΩ, 447.3 Ω | 33.24 kΩ, 376.3 Ω |
| C_ramp (fc_ramp on a known current, with its comparator's input) | 294.4 fF | 313.3 fF | 277.5 fF |
| trip against V(RTOP), codes 0 / 63 | 0.943 / 0.941 | 0.966 / 0.964 | 0.919 / 0.920 |
| ramp mirror ratio at the trip, code 32 | 1.0007 | 1.0009 | 0.9937 |
| ramp A, release to trip, codes 0 / 32 / 63 | 17.56 / 13.89 / 10.34 ns | 21.04 / 16.71 / 12.52 ns | 14.61 / 11.51 / 8.50 ns |
| first-order ramp C_ramp · V_trip / I_ramp, code 32 | 13.84 ns | 16.76 ns | 11.48 ns |
| comparator delay from the trip, codes 0 / 32 / 63 | 2.97 / 2.42 / 1.87 ns | 2.98 / 2.47 / 1.96 ns | 3.07 / 2.46 / 1.88 ns |
| hand-over through fc_rdly and fc_latch, sides A / B, code 32 | 0.278 / 0.259 ns | 0.451 / 0.418 ns | 0.197 / 0.184 ns |
| model's code, predicted frequency | 39, 31.972 MHz | 58, 31.922 MHz | 19, 31.923 MHz |

The first-order ramp and the measured one agree within 0.4 % at code 32, the rest being the
reset's start level and the source's output conductance over the swing. The comparator's
delay, 15 to 21 % of the half-period, is the term that does not scale with R.

## Jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
period jitter is an estimate from .noise (jitter bench). The comparator's input noise at its
static trip, over the input stage's noise bandwidth, divided by the ramp's slope gives the
jitter of each crossing, two a period. The noise of the ramp current (bias, mirrors and the
poly resistors, which make noise in .noise) is averaged over each charge, and the reset's
kT/C is added. The parts add as root-sum-square.

From the same CI run (bench jitter, at the model's code of each corner: 39, 58 and 19):

| part | tt | slow_cold | fast_hot |
|---|---|---|---|
| comparator input noise over its noise bandwidth | 657 µV | 531 µV | 725 µV |
| ramp slope at the trip | 32.8 mV/ns | 37.2 mV/ns | 28.3 mV/ns |
| comparator, two crossings | 28.5 ps | 20.2 ps | 36.7 ps |
| ramp current (bias, mirrors, resistors) | 28.2 ps | 21.6 ps | 37.5 ps |
| reset kT/C | 5.0 ps | 3.8 ps | 6.6 ps |
| period jitter, rms | 40.4 ps | 29.8 ps | 52.9 ps |

The poly resistors carry 9 to 15 % of the ramp current's noise. Flicker noise is integrated
from 1 kHz, that is period jitter over a 1 ms record. At fast_hot the ramp current's part
(37.5 ps) is above the 30 ps that our jitter budget gives the bias and resistor noise, and
the comparator's part is within its 47 ps (1 mV rms at 30 mV/ns, two crossings). The stretch
row holds at every corner.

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
| EN | in | 1 runs the oscillator. 0 stops it, holds both ramps in reset and presets the latch, and the next rise starts from that state |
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

All figures of this table come from one clean-clone `.ci/run` of commit 638df0c on
2026-12-23 (`signoff run signoff/fusee_clock.toml`, 27.5 minutes on 8 cores). The view
column says where each figure comes from. "Extracted" means fc_cmp, fc_latch and fc_ramp from their extracted layouts and
fc_rdac, fc_bias and fc_rdly from their schematics with estimated wire loads. Mismatch rows
take 20 samples at each corner with fixed seeds. Every row is met, and the configuration ends
SIGNOFF PASS.

| parameter | limit | tt | slow_cold | fast_hot | view |
|---|---|---|---|---|---|
| frequency after trim, error from 32 MHz (code) | ±1 % | −0.19 % (39) | −0.33 % (58) | +0.47 % (20) | extracted, at the model's code |
| model against transistors at that code | ±0.5 % | −0.07 % | −0.09 % | −0.16 % | model and extracted |
| drift over −40…85 °C × 1.08…1.32 V at the 27 °C, 1.2 V code (code) | ≤ 2 % | 0.78 % (39) | 1.51 % (57) | 1.68 % (18) | extracted |
| drift of the model at the same code and grid | — | 0.81 % | 1.48 % | 1.72 % | model |
| start-up, EN rising to every period within 1 % | ≤ 1.5 µs | 0.250 µs | 0.345 µs | 0.207 µs | extracted |
| 8 MHz ratio error, codes 0 / 63 | ±2 % | +0.52 / +0.68 % | +0.21 / −1.15 % | −0.29 / −0.02 % | extracted |
| 8 MHz ratio error over mismatch, both codes | ±2 % | +0.03 … +1.05 % | −1.57 … +0.65 % | −0.69 … +0.32 % | extracted |
| trim codes to spare | ≥ 2 | 24 | 5 | 19 | extracted |
| trim codes to spare over mismatch, least | ≥ 2 | 20 | 2 | 17 | extracted |
| supply power at 32 MHz, CLK into 50 fF | ≤ 200 µW | 91.8 µW | — | — | extracted |
| bias loop phase margin, codes 0 / 63 | ≥ 45° | 86.3 / 105.5° | 100.1 / 106.6° | 65.7 / 91.4° | schematic (fc_bias) with the real loads |
| bias start-up, V(RTOP) within 0.5 % | ≤ 1.0 µs | 0.261 µs | 0.311 µs | 0.210 µs | schematic (fc_bias) with the real loads |
| period jitter at 32 MHz, estimate from .noise (stretch) | ≤ 60 ps | 40.4 ps | 29.8 ps | 52.1 ps | model |
| hand-overs after a 5 µs supply ramp with EN high | ≥ 3 | 37 | 31 | 42 | extracted |
| IB over −40…85 °C, largest move | ≤ 2 % | 0.18 % | 0.08 % | 0.20 % | schematic |
| settling after a TRIM, EN or RANGE change, worst | ≤ 1.5 µs | 0.251 µs | 0.343 µs | 0.215 µs | extracted |
| runt half-periods and stops over the mode changes | 0 | 0 | 0 | 0 | extracted |

The mode changes are TRIM stepped 0 → 63 → 0 → 32, EN low for 5 ns and for 200 ns, and RANGE
switched both ways in mid-ramp, each while running. A runt is a half-period under 40 % of the
settled 32 MHz one.

## Curves

![frequency against code](datasheet_freq_code.png)

Frequency of the 32 MHz range against the trim code at each corner. The lines are the model
fitted at that corner in the trim bench, and the circles are the transistors: the span bench
at codes 2 and 61 and the trim bench at the trimmed code. From the clean-clone run of
commit 638df0c (`scripts/datasheet_plots.py`, `make datasheet`).

![drift](datasheet_drift.png)

Frequency against temperature at three supplies with the code fixed at its 27 °C, 1.2 V
value on each process corner (drift bench). Lines are the transistors, crosses the model at
the same code and grid point. From the clean-clone run of commit 638df0c
(`scripts/datasheet_plots.py`, `make datasheet`).

![start-up at tt](waveform_tt.png)

Start-up at tt, code 32: EN rises at 50 ns, V(RTOP) settles, and the ramps hand over from
the first half-period (startup bench). From the clean-clone run of commit 638df0c
(`scripts/plot_waveform.py`, `make datasheet`).

![8 MHz ratio](datasheet_ratio.png)

Error of the 8 MHz range against a quarter of the 32 MHz range, against the code. Lines are
the model of both ranges (bench model_ranges), circles the transistors at codes 0 and 63
(range bench). The model comes from `signoff sim signoff/fusee_clock.toml model_ranges
--corner C` with the model of commit 638df0c, the transistors from its clean-clone run
(`make datasheet`).

| fc_cmp | fc_latch | fc_ramp |
|---|---|---|
| ![fc_cmp](layout_fc_cmp.png) | ![fc_latch](layout_fc_latch.png) | ![fc_ramp](layout_fc_ramp.png) |
| 37.1 × 9.8 µm | 32.1 × 11.9 µm | 84.6 × 61.8 µm |

## Trim search

fc_trim_search finds the code whose count of CLK cycles in a window of reference cycles is
nearest the target. It runs six windows MSB first, each after a settle interval, keeping a
bit while the count at the trial code is at or below the target. The seventh window measures
code 0 when no bit was kept, since every other neighbour of the result is then measured
already, and the nearer of code and code + 1 wins (a tie goes to the lower code). The count
crosses from the CLK domain through a two-flop synchronised gate and acknowledge, and is
read only after the acknowledge has fallen.

| port | direction | width | function |
|---|---|---|---|
| clk_ref | in | 1 | reference clock |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | one clk_ref cycle high starts a search, also during one |
| osc_clk | in | 1 | the oscillator's CLK, asynchronous to clk_ref |
| target | in | 16 | expected count per window |
| window | in | 16 | reference cycles per window |
| code | out | 6 | TRIM5..0: the trial code during the search, the result after it |
| done | out | 1 | the search has ended |
| error | out | 1 | the best count misses the target by more than one step, or the handshake timed out |

With a 4 MHz reference and a window of 256 cycles the count is about 2048 at 32 MHz (0.05 %
a count), and a search takes 1652 reference cycles (413 µs), or 1927 when the seventh window
runs. A missing or stopped CLK ends the search with error within a bounded time.

From the same run (benches logic and flow):

| parameter | limit | value |
|---|---|---|
| failed checks of the RTL bench (237 cases in Icarus against the model's oscillator, the reset test, Verilator lint) | 0 | 0 |
| unknown outputs in the reset test (141,900 samples) | 0 | 0 |
| worst setup slack, slow Liberty (1.08 V, 125 °C), 5 % derate | ≥ 0 | +12.96 ns |
| worst hold slack, fast Liberty (1.32 V, −40 °C), 5 % derate | ≥ 0 | +0.109 ns |
| routed DRC, antenna, slew, capacitance and fanout violations | 0 | 0 |
| cells (flip-flops), core utilisation | — | 2156 (147), 42 % |

Both clocks are constrained at 50 MHz in the flow (`flow/constraint.sdc`) and are
asynchronous to each other. The flow's own LVS and KLayout DRC were not run.

## Model

The model (`model/`) gives each half-period as the ramp's charge plus a delay:

    R(code) = R63 + sum of segment i over the bits i that are 0
    T(code) = 2 (R(code) C_eff + td)
    T_8MHz(code) = 2 (R(code) C_eff,low + td_low + t_replica)

C_eff folds the ramp's charge, the trip of MN3 against VGS1 and the ramp mirror's ratio into
one capacitance, and td holds the comparator's delay and the path through the hand-over
delay and the latch. Every parameter is fitted at the corner, in the trim bench's own run,
from block benches: fc_rdac alone (R63 and its six segments), fc_bias with a static fc_cmp
(V(RTOP), IB, trip), and a half-period of ramp A with the loop broken at SB after two
half-periods, so that the ripple on VBP is that of the running oscillator. The trim bench
then runs the search of fc_trim_search on the model and simulates the transistors at the
model's code.

Parameters fitted in the trim bench of the same run:

| parameter | tt | slow_cold | fast_hot |
|---|---|---|---|
| R63 | 37.31 kΩ | 41.72 kΩ | 33.24 kΩ |
| segment 0 (one step) | 413.5 Ω | 447.4 Ω | 376.3 Ω |
| C_eff | 324.0 fF | 340.2 fF | 311.9 fF |
| td | 0.401 ns | 0.738 ns | 0.229 ns |
| trip against V(RTOP), codes 0 / 63 | 0.943 / 0.941 | 0.966 / 0.964 | 0.919 / 0.920 |
| comparator delay, codes 0 / 63 | 2.99 / 1.88 ns | 2.98 / 1.97 ns | 3.09 / 1.90 ns |
| model's code, predicted frequency | 39, 31.916 MHz | 58, 31.864 MHz | 20, 32.100 MHz |

td is the intercept of the half-period against R, so it is smaller than the comparator's
own delay: that delay shortens as IB grows with the code, and the slope C_eff takes up the
difference. The low range's parameters (C_eff,low close to 4 C_eff and t_replica about
6.5 ns at tt) come from bench model_ranges, which no row uses.

## Jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
period jitter is an estimate from .noise (jitter bench). The comparator's input noise at its
static trip, over the input stage's noise bandwidth, divided by the ramp's slope gives the
jitter of each crossing, two a period. The noise of the ramp current (bias, mirrors and the
poly resistors, which make noise in .noise) is averaged over each charge, and the reset's
kT/C is added. The parts add as root-sum-square.

From the same run (bench jitter, at the model's code of each corner):

| part | tt | slow_cold | fast_hot |
|---|---|---|---|
| comparator input noise over its noise bandwidth | 657 µV | 531 µV | 722 µV |
| ramp slope at the trip | 32.8 mV/ns | 37.2 mV/ns | 28.6 mV/ns |
| comparator, two crossings | 28.5 ps | 20.2 ps | 36.2 ps |
| ramp current (bias, mirrors, resistors) | 28.2 ps | 21.6 ps | 37.0 ps |
| reset kT/C | 5.0 ps | 3.8 ps | 6.5 ps |
| period jitter, rms | 40.4 ps | 29.8 ps | 52.1 ps |

The poly resistors carry 9 to 15 % of the ramp current's noise. Flicker noise is integrated
from 1 kHz, that is period jitter over a 1 ms record. At fast_hot the ramp current's part
(37.0 ps) is above the 30 ps of the jitter budget (*Architecture and budgets*, section 4),
and the comparator's part is within its 47 ps. The stretch row holds at every corner.

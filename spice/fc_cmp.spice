* fc_cmp -- current-mode ramp comparator: fires when VIN reaches VGS1 (MN1 of fc_bias at IB).
* MN3 (the same device as MN1, gate VIN) sinks I3 from node A; MP3 (unit PMOS from VBP)
* sources IB into A, MPX a further IX = IB/8. The excess IB + IX - I3 flows into the diode
* MND, whose source S is lifted by the diode MNS so that A sits at VGS(MNS) + VGS(MND)
* ~0.7 V at the decision (MN1's VDS in the bias, v(xb.nb) = 0.70 V at code 32, tt).
* MN5 = 2 x MND mirrors it against I5 = 2 x IX (MP5) into node C: C rises when
* IB + IX - I3 < IX, i.e. when I3 > IB, by ratios alone (no voltage reference).
* The inverter INV drives OUTB.
* OUTB: high while VIN is below the threshold, falls when VIN crosses it.
* EN = 0: VBP = VDD (fc_bias) turns every PMOS source off; MNE holds C low, so OUTB = VDD
*  and no node floats into a current path.
* Ports: VDD VSS EN VBP VIN OUTB. VIN sees MN3's gate only.
* Current: IB (MP3) + IB/8 (MPX) + IB/4 (MP5) = 1.375 IB.
* Measured with benches/cmp_delay.sp (signoff sim signoff/fusee_clock.toml cmp_delay --corner C,
*  runs of 2026-12-23; fc_bias + fc_rdac at code 32, ideal ramp, 5 fF on OUTB).
*  FIRST CUT, TARGETS NOT MET:
*  27 C 1.2 V, tt / slow_cold / fast_hot: threshold V(RTOP) 0.4547 / 0.4969 / 0.4154 V;
*   td30 = 1.73 / 1.74 / 1.77 ns (target 0.35); td7p5 = 2.26 / 2.12 / 2.47 ns;
*   recovery 1.09 / 1.37 / 0.97 ns (target 0.3); supply 12.8 / 11.8 / 13.4 uA idle.
*  td30 over -40..85 C x 1.08..1.32 V: tt 1.44..2.12 ns, slow_cold 1.48..2.13,
*   fast_hot 1.40..2.19 (spread 0.68 / 0.65 / 0.79 ns, target 0.16).
*  static offset over the same grid: tt -7.0..+3.1 mV, slow_cold -14.3..+0.8 mV,
*   fast_hot -4.7..+5.2 mV. Slowest recovery: slow_cold -40 C 1.08 V, 3.67 ns.
*  EN = 0 (same bench, 27 C 1.2 V): OUTB = VDD; 0.04 / 0.008 / 0.24 nA.
.subckt fc_cmp VDD VSS EN VBP VIN OUTB
* MN3: the threshold device, identical to MN1 (w=2u l=2u): the trip tracks VGS1.
XMN3  A    VIN  VSS  VSS sg13_lv_nmos w=2u l=2u ng=1
* MP3: unit PMOS (as MPR in fc_bias), carries IB; MN3 balances it when VGS = VGS1.
XMP3  A    VBP  VDD  VDD sg13_lv_pmos w=8u l=2u ng=4
* MPX: IB/8 (one 1u finger against the unit's four 2u fingers), keeps MND on at the
*  decision, so A stays low-impedance there (1/gm of MND at 1.2 uA).
XMPX  A    VBP  VDD  VDD sg13_lv_pmos w=1u l=2u ng=1
* MND: diode of the current mirror; short l=0.3u keeps the gate load on A small.
XMND  A    A    S    VSS sg13_lv_nmos w=0.6u l=0.3u ng=1
* MN5: 2 x MND; its current equals I5 = 2 x IX exactly when MND carries IX (I3 = IB).
XMN5  C    A    S    VSS sg13_lv_nmos w=1.2u l=0.3u ng=1
* MNS: lifts the mirror's common source S by one VGS, so that A sits near MN1's VDS.
XMNS  S    S    VSS  VSS sg13_lv_nmos w=4u l=0.3u ng=1
* MP5: IB/4 (2u finger, l=2u as the unit): the pull-up of C, the comparison current.
XMP5  C    VBP  VDD  VDD sg13_lv_pmos w=2u l=2u ng=1
* INV: output inverter into the latch input (5 fF); NMOS 0.6u for the falling edge.
XINP  OUTB C    VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XINN  OUTB C    VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* Power-down: ENB inverter (minimum) and MNE holding C at VSS while EN = 0.
XMEP  ENB  EN   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEN  ENB  EN   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNE  C    ENB  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends fc_cmp

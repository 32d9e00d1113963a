* fc_ramp -- one ramp: a copy of IB charges CRAMP (plus the low-range bank when RANGE = 1)
* from 0 V; an NMOS switch resets it while RST = 1 or EN = 0.
* Ports: VDD VSS EN VBP RST RANGE RAMP (as the plan).
* Half-period = C_eff * VGS1 / IB = R * C_eff (VGS cancels: the comparator's MN3, on RAMP,
* fires at VGS1). C_eff = CRAMP + fixed node capacitance (MN3's gate in fc_cmp, the
* drains of MPS and the switches, the bank's floating bottom plate).
* Capacitors are unit arrays of 7u x 7.6u cap_cmim (79.8 fF), one instance each, so the bank
* to CRAMP ratio is a count of units and each unit has its own mismatch draw.
.subckt fc_ramp VDD VSS EN VBP RST RANGE RAMP
* MPS: unit PMOS (as MPR in fc_bias, w=8u l=2u ng=4): the ramp current equals the current
*  into R, so the period depends on the mirror ratio, not on either current. Always on;
*  while the ramp is held its IB flows into MNR.
XMPS  RAMP VBP  VDD VDD sg13_lv_pmos w=8u l=2u ng=4
* CRAMP: 3 units, 239 fF. The node adds ~63 fF (MN3's gate, the MPS, MNR and MNK
*  junctions, the bank in series with its floating bottom plate; from the slope of the
*  period against the code at tt), so C_eff ~ 302 fF. With td ~ 0.67 ns, tt then meets
*  32 MHz near the centre code, between fast_hot's and slow_cold's codes.
XC1   RAMP VSS  cap_cmim w=7u l=7.6u
XC2   RAMP VSS  cap_cmim w=7u l=7.6u
XC3   RAMP VSS  cap_cmim w=7u l=7.6u
* Low-range bank: 12 units, 958 fF = 3 x C_eff (906 fF) plus the td correction of the
*  plan, (4 td_high - td_low)/R0 ~ (2.7 - 1.0) ns / 48 kohm ~ 35 fF, within a sixth of a
*  unit. Top plates on RAMP, bottom plates on NBK.
XCB1  RAMP NBK  cap_cmim w=7u l=7.6u
XCB2  RAMP NBK  cap_cmim w=7u l=7.6u
XCB3  RAMP NBK  cap_cmim w=7u l=7.6u
XCB4  RAMP NBK  cap_cmim w=7u l=7.6u
XCB5  RAMP NBK  cap_cmim w=7u l=7.6u
XCB6  RAMP NBK  cap_cmim w=7u l=7.6u
XCB7  RAMP NBK  cap_cmim w=7u l=7.6u
XCB8  RAMP NBK  cap_cmim w=7u l=7.6u
XCB9  RAMP NBK  cap_cmim w=7u l=7.6u
XCB10 RAMP NBK  cap_cmim w=7u l=7.6u
XCB11 RAMP NBK  cap_cmim w=7u l=7.6u
XCB12 RAMP NBK  cap_cmim w=7u l=7.6u
* MNK: bottom-plate switch, on for RANGE = 1; Ron ~ 80 ohm, so Ron*C_bank ~ 0.08 ns,
*  0.1 % of the 62.5 ns low-range half-period. Off, NBK floats and the bank adds only its
*  series combination with the bottom-plate and junction capacitance.
XMNK  NBK  RANGE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
* MNR: reset switch, w=2u: the start level IB*Ron (~3 mV) and the charge the switch leaves
*  on the ramp when it opens (~-3 mV on CRAMP) are about equal here, and move in opposite
*  directions with the supply (Ron ~ 1/Vov, charge ~ Vov), so their sum is first-order flat.
XMNR  RAMP RST  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* MNE: holds the ramp at 0 V while EN = 0 (static, so small); ENB from a minimum inverter.
XMNE  RAMP ENB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP  ENB  EN   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN  ENB  EN   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends fc_ramp

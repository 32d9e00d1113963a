* fc_ramp -- ramp of the relaxation oscillator: a copy of IB into CRAMP, with the 8 MHz bank
.subckt fc_ramp VDD VSS EN VBP RST RANGE RAMP

* RAMP SOURCE
* The ramp current equals the current into R, so the half-period depends on the mirror
* ratio and not on either current. Always on: while the ramp is held its IB flows into MNR.
XMPS  RAMP VBP  VDD VDD sg13_lv_pmos w=8u l=2u ng=4     $ unit PMOS, as MPR in fc_bias

* CRAMP
* Three cmim units of 7 x 6.5 um (about 70 fF each), one instance a unit, so every unit has its
* own mismatch draw and the bank is a count of units.
XC1   RAMP VSS  cap_cmim w=7u l=6.5u
XC2   RAMP VSS  cap_cmim w=7u l=6.5u
XC3   RAMP VSS  cap_cmim w=7u l=6.5u

* RESET AND POWER-DOWN
XMNR  RAMP RST  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ start level IB*Ron ~3 mV, small injection
XMNE  RAMP ENB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds the ramp while EN = 0
XMIP  ENB  EN   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN  ENB  EN   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* 8 MHZ BANK
* Three replicas of the whole ramp node on BANK: three cmim units each, a dummy of MN3's gate (the
* comparator's input), and dummies of the MPS, MNR and MNE drains. The bank then follows
* the node's composition over the cmim and MOS corners, so C_low = 4 C_eff.
XCR1  BANK VSS  cap_cmim w=7u l=6.5u
XCR2  BANK VSS  cap_cmim w=7u l=6.5u
XCR3  BANK VSS  cap_cmim w=7u l=6.5u
XCR4  BANK VSS  cap_cmim w=7u l=6.5u
XCR5  BANK VSS  cap_cmim w=7u l=6.5u
XCR6  BANK VSS  cap_cmim w=7u l=6.5u
XCR7  BANK VSS  cap_cmim w=7u l=6.5u
XCR8  BANK VSS  cap_cmim w=7u l=6.5u
XCR9  BANK VSS  cap_cmim w=7u l=6.5u
* CT stands for what loads RAMP in the 32 MHz range and has no replica on BANK: the bank
* switch's junction and, in the drawn cell, the 10 fF between the switch's RAMP and BANK
* contact columns, which BANK at VSS turns into load. It is a PMOS gate in inversion
* (channel at VDD), as the junction follows the MOS corner and not the cmim one. The comparator's
* delay is made up in fc_rdly, not here.
XCT   VDD  BANK VDD  VDD sg13_lv_pmos w=4u l=2.4u ng=1     $ ~80 fF, sized on the range bench
XDG1  VSS  BANK VSS VSS sg13_lv_nmos w=1u l=2u ng=1     $ MN3 gate dummy
XDG2  VSS  BANK VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XDG3  VSS  BANK VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XDS1  BANK VDD  VDD VDD sg13_lv_pmos w=8u l=2u ng=4     $ MPS drain dummy, off
XDS2  BANK VDD  VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XDS3  BANK VDD  VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XDR1  BANK VSS  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ MNR drain dummy, off
XDR2  BANK VSS  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDR3  BANK VSS  VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XDE1  BANK VSS  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ MNE drain dummy, off
XDE2  BANK VSS  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDE3  BANK VSS  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* BANK SWITCH
* Top-plate NMOS switch: the bank's dummies sit on the substrate, so only a top-plate switch
* takes them off RAMP. 3/4 of IB flows through it near V(RTOP), where at slow_cold (1.08 V,
* -40 C) its gate drive is barely above threshold: the bank then lags RAMP by a few mV and
* the 8 MHz range runs fast by a fixed time, so the switch is sized for that corner.
* In the 32 MHz range MBG holds BANK at VSS, so it never floats.
XMSW  RAMP RANGE BANK VSS sg13_lv_nmos w=64u l=0.13u ng=32 $ wide for the slow_cold gate drive
XMBG  BANK RNGB VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMGP  RNGB RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMGN  RNGB RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends fc_ramp

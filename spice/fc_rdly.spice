* fc_rdly -- hand-over delay of the 8 MHz range, in each comparator's path to the latch
.subckt fc_rdly VDD VSS RANGE IN OUT

* DELAY CHAIN
* The 8 MHz half-period must be four of the 32 MHz ones, but the gate delays of the hand-over
* (comparator output stages, latch, reset drivers) come once a half-period in either range.
* The bank's capacitance makes up the part of the comparator's delay that scales with R, and
* this chain adds the fixed part three times over. Its delay follows the MOS corner, supply
* and temperature as those gates do; eight stages at L = 0.5 um centre the 8 MHz ratio at
* codes 0 and 63 over the three corners (range bench).
XD1P  d1   IN   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD1N  d1   IN   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD2P  d2   d1   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD2N  d2   d1   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD3P  d3   d2   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD3N  d3   d2   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD4P  d4   d3   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD4N  d4   d3   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD5P  d5   d4   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD5N  d5   d4   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD6P  d6   d5   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD6N  d6   d5   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD7P  d7   d6   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD7N  d7   d6   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD8P  d8   d7   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD8N  d8   d7   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1

* RANGE SELECT
* OUT = IN for RANGE = 0, the delayed IN for RANGE = 1 (NAND-NAND mux). Both inputs of the
* mux are high between hand-overs, so switching RANGE makes no pulse on OUT.
XGP   RNGB RANGE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XGN   RNGB RANGE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XAP1  na   IN   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAP2  na   RNGB VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAN1  na   IN   na1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XAN2  na1  RNGB VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XBP1  nb   d8   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBP2  nb   RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBN1  nb   d8   nb1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XBN2  nb1  RANGE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XOP1  OUT  na   VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the latch input
XOP2  OUT  nb   VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XON1  OUT  na   on1  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XON2  on1  nb   VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends fc_rdly

* fc_rdly -- hand-over delay of the 8 MHz range, in each comparator's path to the latch
.subckt fc_rdly VDD VSS RANGE VBP IN OUT

* REPLICA OF THE COMPARATOR'S OUTPUT NODE
* The 8 MHz half-period must be four of the 32 MHz ones, but the comparator's own delay,
* the latch and this mux come once a half-period in either range, so the hand-over of the
* 8 MHz range gains three of them here. The comparator's delay is mostly its output node
* charged by IB/8 to an inverter's threshold, so X copies that node (same mirror, same
* threshold) and follows IB over code, corner and temperature. The starved stage runs in
* the 8 MHz range only: in the 32 MHz range XSE is off and XSN holds X low.
XSE   se   RNGB VDD  VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ enable, wide against XSP
XSP   X    VBP  se   VDD sg13_lv_pmos w=1u l=2u ng=1    $ IB/8, as MPO in fc_cmp
XSN   X    IN   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clears X within the reset
XCX   VDD  X    VDD  VDD sg13_lv_pmos w=0.5u l=0.5u ng=1  $ sets the starved part, range bench
XZP   d0   X    VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum: its gate is part of X
XZN   d0   X    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* INVERTER CHAIN
* The rest of the comparator's delay (its first stages, the output inverters) and the latch
* are gate delays, which follow the MOS corner, supply and temperature as these gates do.
* Ten stages (one at L = 0.7 um, the rest at 0.5 um) and XCX centre the 8 MHz ratio at
* codes 0 and 63 over the three corners (range bench).
XD1P   d1   d0   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD1N   d1   d0   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD2P   d2   d1   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD2N   d2   d1   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD3P   d3   d2   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD3N   d3   d2   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD4P   d4   d3   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD4N   d4   d3   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD5P   d5   d4   VDD  VDD sg13_lv_pmos w=0.3u l=0.7u ng=1
XD5N   d5   d4   VSS  VSS sg13_lv_nmos w=0.15u l=0.7u ng=1
XD6P   d6   d5   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD6N   d6   d5   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD7P   d7   d6   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD7N   d7   d6   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD8P   d8   d7   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD8N   d8   d7   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD9P   d9   d8   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD9N   d9   d8   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XD10P  d10  d9   VDD  VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XD10N  d10  d9   VSS  VSS sg13_lv_nmos w=0.15u l=0.5u ng=1

* RANGE SELECT
* OUT = IN for RANGE = 0, the delayed IN for RANGE = 1 (NAND-NAND mux). Both inputs of the
* mux are high between hand-overs, so switching RANGE makes no pulse on OUT.
XGP   RNGB RANGE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XGN   RNGB RANGE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XAP1  na   IN   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAP2  na   RNGB VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XAN1  na   IN   na1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XAN2  na1  RNGB VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XBP1  nb   d10  VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBP2  nb   RANGE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XBN1  nb   d10  nb1  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XBN2  nb1  RANGE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XOP1  OUT  na   VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the latch input
XOP2  OUT  nb   VDD  VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XON1  OUT  na   on1  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XON2  on1  nb   VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
.ends fc_rdly

* fc_osc -- top level of the fusee-clock RC relaxation oscillator (included by the benches,
* not a listed cell). Ports: VDD VSS EN RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK.
* Comparator A (on ramp A) drives RB and comparator B drives SB of the NAND latch; each
* ramp's reset follows the latch output that switches second (RSTA = not Q, RSTB = not QB).
.subckt fc_osc VDD VSS EN RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK
XR  RTOP VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_rdac
XB  VDD VSS EN RTOP VBP fc_bias
XRA VDD VSS EN VBP RSTA RANGE RAMPA fc_ramp
XRB VDD VSS EN VBP RSTB RANGE RAMPB fc_ramp
XCA VDD VSS EN VBP RAMPA RB fc_cmp
XCB VDD VSS EN VBP RAMPB SB fc_cmp
XL  VDD VSS EN SB RB RSTA RSTB CLK fc_latch
.ends fc_osc

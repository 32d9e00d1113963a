* fc_osc -- top level of the oscillator, included by the benches (not a listed cell)
.subckt fc_osc VDD VSS EN RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK
XR  RTOP VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 fc_rdac
XB  VDD VSS EN RTOP VBP fc_bias
XRA VDD VSS EN VBP RSTA RANGE RAMPA fc_ramp
XRB VDD VSS EN VBP RSTB RANGE RAMPB fc_ramp

* Comparator A drives RB and comparator B drives SB; each ramp's reset follows the latch
* output that switches second (RSTA = not Q, RSTB = not QB).
XCA VDD VSS EN VBP RAMPA RBC RSTA fc_cmp
XCB VDD VSS EN VBP RAMPB SBC RSTB fc_cmp
XDA VDD VSS RANGE VBP RBC RB fc_rdly
XDB VDD VSS RANGE VBP SBC SB fc_rdly
XL  VDD VSS EN SB RB RSTA RSTB CLK fc_latch

* WIRE LOADS BETWEEN CELLS
* Estimated at 0.1 fF per um of Metal2 run between the cells; the cells' own contacts and
* straps are in their load lists (spice/wire).
CWRTOP  RTOP  VSS 3f    $ rdac to bias, 30 um
CWVBP   VBP   VSS 15f   $ bias to both ramps and comparators, 150 um
CWRAMPA RAMPA VSS 2f    $ ramp to comparator, 20 um
CWRAMPB RAMPB VSS 2f    $ ramp to comparator, 20 um
CWRBC   RBC   VSS 2f    $ comparator to delay, 20 um
CWSBC   SBC   VSS 2f    $ comparator to delay, 20 um
CWRB    RB    VSS 1f    $ delay to latch, beside it, 10 um
CWSB    SB    VSS 1f    $ delay to latch, beside it, 10 um
CWRSTA  RSTA  VSS 6f    $ latch to ramp and comparator, 60 um
CWRSTB  RSTB  VSS 6f    $ latch to ramp and comparator, 60 um
CWEN    EN    VSS 20f   $ pin to every cell, 200 um
CWRANGE RANGE VSS 10f   $ pin to both ramps and both delays, 100 um
CWT5    TRIM5 VSS 5f    $ pin to rdac, 50 um
CWT4    TRIM4 VSS 5f    $ pin to rdac, 50 um
CWT3    TRIM3 VSS 5f    $ pin to rdac, 50 um
CWT2    TRIM2 VSS 5f    $ pin to rdac, 50 um
CWT1    TRIM1 VSS 5f    $ pin to rdac, 50 um
CWT0    TRIM0 VSS 5f    $ pin to rdac, 50 um
.ends fc_osc

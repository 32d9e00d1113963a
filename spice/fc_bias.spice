.subckt fc_bias VDD VSS EN RTOP VBP

* REFERENCE LOOP
* RTOP high pulls NB low, MN4 then draws less through MPD, VBP rises and MPR feeds R less.
* That loop has a gain of about gm1*R against the +1 of the MP1 path. A follower from NB to
* RTOP, the usual form, would stack two VGS under MP1 and lose it at 1.08 V, ss, -40 C.
* MN1: w=2u l=2u at 10 uA sits at its zero-TC point (tt, ss, ff), so IB stays flat with
*  temperature. MN3 in fc_cmp runs at the same current density, so its trip follows VGS1.
XMN1  NB   RTOP VSS VSS sg13_lv_nmos w=2u l=2u ng=1
* MP1, MPR: unit PMOS mirrors (w=8u l=2u ng=4, VSG ~0.58 V at 10 uA); long L for lambda
*  and 16 um^2 of gate for matching of the IB copies.
XMP1  NB   VBP  VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XMPR  RTOP VBP  VDD VDD sg13_lv_pmos w=8u l=2u ng=4
* MPD: half-unit diode, MN4 pulls IB/2 through it, which keeps the branch inside the
*  25 uA budget (IB in R, IB in MN1, IB/2 here).
XMPD  VBP  VBP  VDD VDD sg13_lv_pmos w=4u l=2u ng=2
* MN4: second stage at IB/2. W/L = 4 keeps its VGS low, so that MP1 stays saturated at
*  ss, 1.08 V and code 63, where IB is largest.
XMN4  VBP  NB   n4s VSS sg13_lv_nmos w=4u l=1u ng=1
* RS4: rppd 140 sq (36 kohm) holds MN4's transconductance near 1/RS4, so the crossover
*  moves little with the corner. Its drop at code 63 must leave MN4 saturated under the
*  VSG of MPD at 1.08 V; with 200 sq MN4 fell into triode at ss and the loop gain with it.
XRS4  n4s  VSS  VSS rppd w=1u l=140u

* COMPENSATION
* CC + RZ: Miller compensation across MN1 (RTOP to NB). CC (25u x 25u cmim, 0.94 pF) makes
*  NB the dominant pole, and the loop crosses at a few MHz, near the pole of VBP (about
*  1 pF of unit gates on 1/gm of MPD). RZ (rppd 300 sq, 78 kohm, far above 1/gm1) puts the
*  zero of CC just below the crossover. Its phase lead covers the VBP and RTOP poles at
*  ff, 85 C and code 0, where R and with it the loop gain are largest.
XCC   NB   ncz  cap_cmim w=25u l=25u
XRZ   ncz  RTOP VSS rppd w=1u l=300u

* START-UP
* With no current RTOP = 0, MSI is off and the weak MSP lifts S; MNS then pulls VBP down
*  until the loop conducts. In operation MSI (same density as MN1, ~10 uA capacity at VGS1)
*  holds S at 0 against MSP's ~0.2 uA. With EN tied high on a slow supply ramp, S rises
*  with VDD while RTOP is 0, so the loop starts the same way.
XMSI  S    RTOP VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMSP  S    ENB  VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMNS  VBP  S    VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* POWER-DOWN
* EN = 0: MPEN ties VBP to VDD, MNEN ties NB low, MSD holds S low.
XMPEN VBP  EN   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNEN NB   ENB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSD  S    ENB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* ENB: minimum inverter, drives three gates.
XMIP  ENB  EN   VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIN  ENB  EN   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends fc_bias

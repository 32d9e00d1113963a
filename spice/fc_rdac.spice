* fc_rdac -- trimmed reference resistor R = RN + RP(code), from RTOP to VSS.
* R(code) = RN + RPB + sum over cleared bits i of 2^i * dR   (dR ~ 0.76 % of R0)
* RN is rhigh (TC1 -2300 ppm/K), RP is rppd (TC1 +170 ppm/K). RP/RN ~ 17 at the
* centre code, so the first-order TC of the sum cancels there (Specification, What it is).
* A set TRIM bit turns its NMOS bypass on: a higher code is a lower R, a higher frequency.
* The segments sit at the bottom of the string, so the bypass sources stay below 0.25 V
* and the switches see nearly the full supply as gate drive.
* Ports: RTOP VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 (as the plan).
.subckt fc_rdac RTOP VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
* RN: fixed rhigh, 1.96 squares (~2.7 kohm with its heads): RP/RN ~ 17 at the centre code,
*  where TC1(RP) + TC1(RN) cancels once rppd's contact heads (-950 ppm/K) are counted.
XRN   RTOP nb  VSS rhigh w=1u l=1.96u
* RPB: rppd base, 4 equal pieces (a layout of unit strips), 4 x 34 sq ~ 35 kohm: puts the
*  tt 32 MHz code near the centre of 0..63 with the ramp's C_eff.
XRPB1 nb   np1 VSS rppd  w=1u l=33.85u
XRPB2 np1  np2 VSS rppd  w=1u l=33.85u
XRPB3 np2  np3 VSS rppd  w=1u l=33.85u
XRPB4 np3  s5  VSS rppd  w=1u l=33.85u
* Binary segments, rppd w=1u: dR ~ 357 ohm (1.38 sq). Each l holds 2^i * dR plus its own
* bypass Ron (~36 ohm at tt) less the two rppd contact heads (~70 ohm), so each step is binary.
XRS5  s5   s4  VSS rppd  w=1u l=44.1u
XRS4  s4   s3  VSS rppd  w=1u l=22.0u
XRS3  s3   s2  VSS rppd  w=1u l=10.9u
XRS2  s2   s1  VSS rppd  w=1u l=5.4u
XRS1  s1   s0  VSS rppd  w=1u l=2.63u
XRS0  s0   VSS VSS rppd  w=1u l=1.25u
* Bypasses: 20u/0.13u, Ron ~36 ohm (tt) moving +-3.5 ohm over -40..85 C; six on at
* code 63 move R by ~0.05 %, inside the switches' +-0.1 % drift line.
XMB5  s5   TRIM5 s4  VSS sg13_lv_nmos w=20u l=0.13u ng=8
XMB4  s4   TRIM4 s3  VSS sg13_lv_nmos w=20u l=0.13u ng=8
XMB3  s3   TRIM3 s2  VSS sg13_lv_nmos w=20u l=0.13u ng=8
XMB2  s2   TRIM2 s1  VSS sg13_lv_nmos w=20u l=0.13u ng=8
XMB1  s1   TRIM1 s0  VSS sg13_lv_nmos w=20u l=0.13u ng=8
XMB0  s0   TRIM0 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8
.ends fc_rdac

* fc_rdac -- trimmed reference resistor R = RN + RP(code) from RTOP to VSS
.subckt fc_rdac RTOP VSS TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
* RN: rhigh (-2300 ppm/K) against the rppd string (+170 ppm/K). 1.96 squares put RP/RN near 17
*  at the centre code, where the sum's TC1 cancels once rppd's contact heads (-950 ppm/K) count.
XRN   RTOP nb  VSS rhigh w=1u l=1.96u
* RPB: rppd base in 4 equal strips, about 34 kohm. It puts the midpoint of the corners' 32 MHz
*  codes (slow_cold high, fast_hot low) at the centre of 0..63.
XRPB1 nb   np1 VSS rppd  w=1u l=32.87u
XRPB2 np1  np2 VSS rppd  w=1u l=32.87u
XRPB3 np2  np3 VSS rppd  w=1u l=32.87u
XRPB4 np3  s5  VSS rppd  w=1u l=32.87u
* Binary segments, rppd w=1u, dR ~ 410 ohm (0.83 % of R at the centre code): wide enough for
* the corners and 3 sigma of mismatch with two codes to spare. At slow_cold's high codes the
* step reaches about 1 % of f, so the search's rounding stays within half of that. A set TRIM bit shorts its segment, so a higher code is a higher
* frequency. Each l holds 2^i * dR plus its bypass Ron (~36 ohm) less the two contact heads
* (~70 ohm), so each step is binary. The segments sit at the bottom of the string, so the
* bypass sources stay low and the switches see nearly the full supply as gate drive.
XRS5  s5   s4  VSS rppd  w=1u l=50.67u
XRS4  s4   s3  VSS rppd  w=1u l=25.29u
XRS3  s3   s2  VSS rppd  w=1u l=12.54u
XRS2  s2   s1  VSS rppd  w=1u l=6.22u
XRS1  s1   s0  VSS rppd  w=1u l=3.04u
XRS0  s0   VSS VSS rppd  w=1u l=1.45u
* Bypasses: Ron ~36 ohm moving +-3.5 ohm over -40..85 C, so six on at code 63 move R by 0.05 %.
XMB5  s5   TRIM5 s4  VSS sg13_lv_nmos w=20u l=0.13u ng=8
XMB4  s4   TRIM4 s3  VSS sg13_lv_nmos w=20u l=0.13u ng=8
XMB3  s3   TRIM3 s2  VSS sg13_lv_nmos w=20u l=0.13u ng=8
XMB2  s2   TRIM2 s1  VSS sg13_lv_nmos w=20u l=0.13u ng=8
XMB1  s1   TRIM1 s0  VSS sg13_lv_nmos w=20u l=0.13u ng=8
XMB0  s0   TRIM0 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8
.ends fc_rdac

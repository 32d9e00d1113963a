* fc_cmp -- current-mode ramp comparator with a PTAT trip offset that cancels its delay drift
.subckt fc_cmp VDD VSS EN VBP VIN OUTB RST

* INPUT NODE A
* MN3 is MN1 of fc_bias at half the width: at IB/2 it runs at MN1's current density, so the
* trip follows VGS1 over process, and its gate puts half MN1's charge on the ramp. It trips
* at I3 = 0.66 IB/2 (MP3, MPX and MP5 together), about 30 mV under VGS1. That offset is
* n*UT*ln(1/0.66) plus a constant, so it grows with temperature as the delay does (1/gm3),
* and the two cancel in the half-period. MP5 was set for the flattest 3 x 3 grid of the
* whole oscillator at tt, slow_cold and fast_hot.
XMN3  A    VIN  VSS  VSS sg13_lv_nmos w=1u l=2u ng=1     $ MN1 at half width
XMP3  A    VBP  VDD  VDD sg13_lv_pmos w=3u l=2u ng=3     $ three 1u fingers, 3/8 IB
XMPX  A    VBP  VDD  VDD sg13_lv_pmos w=0.5u l=2u ng=1   $ IX = IB/16 keeps MND conducting at the trip
XMND  A    A    VSS  VSS sg13_lv_nmos w=0.3u l=0.3u ng=1  $ diode, A ~ 0.41 V: MP3 saturated at 1.08 V

* CURRENT MIRROR INTO C
* C rises once 4 I(MND) falls below I5 = 0.425 IB.
XMN5  C    A    VSS  VSS sg13_lv_nmos w=1.2u l=0.3u ng=4  $ mirror gain 4 for a fast C edge
XMP5  C    VBP  VDD  VDD sg13_lv_pmos w=3.4u l=2u ng=2   $ I5, sets the trip offset

* OUTPUT
* MNO switches where C reaches one NMOS VGS, not VDD/2, so the delay hardly moves with the
* supply. Its load MPO is a copy of IB/8; MPR pulls O up during the reset, since MPO alone
* took several ns and held RB low into the next ramp.
XMNO  O    C    VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPO  O    VBP  VDD  VDD sg13_lv_pmos w=1u l=2u ng=1     $ IB/8
XMPR  O    ON   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI1P  O2   O    VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XI1N  O2   O    VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XINP  OUTB O2   VDD  VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XINN  OUTB O2   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ falling edge into the latch input

* RESET AND POWER-DOWN
* While the ramp is held (RST = 1) or EN = 0, MNE holds C low and MPR holds O high, so OUTB
* is back high within a fraction of a nanosecond of the reset and never rests near a threshold.
XMNE  C    OFF  VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XRIP  RSTN RST  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRIN  RSTN RST  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XOP1  OFF  RSTN VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  $ OFF = NAND(RSTN, EN)
XOP2  OFF  EN   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XON1  OFF  RSTN off1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XON2  off1 EN   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XONP  ON   OFF  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XONN  ON   OFF  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends fc_cmp

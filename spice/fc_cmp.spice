* fc_cmp -- current-mode ramp comparator with a PTAT trip offset that cancels its delay drift
.subckt fc_cmp VDD VSS EN VBP VIN OUTB RST

* INPUT NODE A
* MN3 is MN1 of fc_bias at half the width: at IB/2 it runs at MN1's current density, so the
* trip follows VGS1 over process, and its gate puts half MN1's charge on the ramp. It
* trips at I3 = 0.625 IB/2 (MP3, MPX and MP5 together), about 30 mV under VGS1. That offset
* is n*UT*ln(1/0.625) plus a constant, so it grows with temperature as the delay does
* (1/gm3), and the two cancel in the half-period (MP5 was set for the flattest 3 x 3 grid).
XMN3  A    VIN  VSS  VSS sg13_lv_nmos w=1u l=2u ng=1    $ MN1 at half width
XMP3  A    VBP  VDD  VDD sg13_lv_pmos w=3u l=2u ng=3    $ three 1u fingers, 3/8 IB
XMPX  A    VBP  VDD  VDD sg13_lv_pmos w=0.5u l=2u ng=1  $ IX = IB/16 keeps MND conducting at the trip
XMND  A    A    VSS  VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 $ diode, A ~ 0.41 V: MP3 saturated at 1.08 V

* CURRENT MIRROR INTO C
* MN5 = 4 x MND compares 4 I(MND) against I5 = IB/2: C rises once I(MND) < IB/8.
XMN5  C    A    VSS  VSS sg13_lv_nmos w=1.2u l=0.3u ng=4 $ mirror gain 4 for a fast C edge
XMP5  p5   VBP  VDD  VDD sg13_lv_pmos w=4u l=2u ng=2    $ I5 = two unit fingers, sets the trip offset
XSP5  C    OFF  p5   VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ I5 off while the ramp is held

* OUTPUT
XINP  OUTB C    VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XINN  OUTB C    VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ fast falling edge into the latch

* RESET AND POWER-DOWN
* While the ramp is held (RST = 1) or EN = 0, MNE holds C low, so OUTB is back high within
* a fraction of a nanosecond of the reset and never rests near a threshold.
XMNE  C    OFF  VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XRIP  RSTN RST  VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRIN  RSTN RST  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XOP1  OFF  RSTN VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ OFF = NAND(RSTN, EN)
XOP2  OFF  EN   VDD  VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XON1  OFF  RSTN off1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XON2  off1 EN   VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends fc_cmp

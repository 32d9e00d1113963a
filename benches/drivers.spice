* Each pin is driven through a small inverter, so a bench's source gives the complement.
.subckt pin_driver VDD VSS A Y
XMP  Y  A  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ small register output, ~3 kohm up
XMN  Y  A  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ ~3 kohm down, to match
.ends pin_driver

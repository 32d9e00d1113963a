fusee-clock bias_tc bench: IB of fc_bias over temperature
* fc_bias with fc_rdac at code 32 and EN high; one unit-PMOS load on VBP held at 0.3 V
* carries a copy of IB, the current that biases the ramps and the comparators. An
* operating point at -40, 27 and 85 C at the corner's process and supply; prints IB at
* each and ib_spread_pct, the largest departure from the 27 C value.
.csparam vsup = {vdd}
XB vdd 0 vdd rtop vbp fc_bias
XR rtop 0 vdd 0 0 0 0 0 fc_rdac
XL1 l1 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=4
Vl l1 0 0.3
Vd vdd 0 {vdd}
.control
option method=gear rshunt=1e12 gmin=1e-11
* values are kept in variables: each op opens a new plot
option temp=-40
op
let ibc = i(Vl)*1e6
set ibc = "$&ibc"
option temp=27
op
let ibn = i(Vl)*1e6
set ibn = "$&ibn"
option temp=85
op
let ibh = i(Vl)*1e6
let ibc = $ibc
let ibn = $ibn
let dc = abs(ibc/ibn - 1)*100
let dh = abs(ibh/ibn - 1)*100
let sp = dc
if dh gt dc
  let sp = dh
end
echo "ib_cold_ua = $&ibc"
echo "ib_ua = $&ibn"
echo "ib_hot_ua = $&ibh"
echo "ib_spread_pct = $&sp"
.endc
.end

* START STATE OF A SETTLED WINDOW (range and span benches)
* The operating point starts from the levels of the running oscillator as ramp A is released.
* Left to gmin and source stepping, some mismatch draws gave no operating point, or one with
* RSTA at 1 kV (design failures, "Windows: no operating point, or a wrong one, under
* mismatch"). benches/window.py writes the same lines at its own supply.
.ic v(xo.rampa)=0 v(xo.rampb)=0 v(xo.xl.q)={vdd} v(xo.xl.qb)=0 v(xo.rsta)=0 v(xo.rstb)={vdd}
* bias, running: each value near the middle of its spread over the corners and codes 0..63
.nodeset v(xo.rtop)=0.46 v(xo.xb.ncz)=0.46 v(xo.xb.nb)=0.5 v(xo.vbp)={vdd-0.56} v(xo.xb.n4s)=0.18 v(xo.xb.s)=0
* comparators: A reads its released ramp at 0 V, B is held by RSTB
.nodeset v(xo.xca.c)=0 v(xo.xca.o)={vdd} v(xo.xca.o2)=0 v(xo.rbc)={vdd}
.nodeset v(xo.xca.rstn)={vdd} v(xo.xca.off)=0 v(xo.xca.on)={vdd}
.nodeset v(xo.xcb.c)=0 v(xo.xcb.o)={vdd} v(xo.xcb.o2)=0 v(xo.sbc)={vdd}
.nodeset v(xo.xcb.rstn)=0 v(xo.xcb.off)={vdd} v(xo.xcb.on)=0
* hand-over delays: X cleared by the high comparator output, both outputs high
.nodeset v(xo.xda.d0)={vdd} v(xo.xda.d1)=0 v(xo.xda.d2)={vdd} v(xo.xda.d3)=0 v(xo.xda.d4)={vdd} v(xo.xda.d5)=0
.nodeset v(xo.xda.d6)={vdd} v(xo.xda.d7)=0 v(xo.xda.d8)={vdd} v(xo.xda.d9)=0 v(xo.xda.d10)={vdd} v(xo.rb)={vdd}
.nodeset v(xo.xdb.d0)={vdd} v(xo.xdb.d1)=0 v(xo.xdb.d2)={vdd} v(xo.xdb.d3)=0 v(xo.xdb.d4)={vdd} v(xo.xdb.d5)=0
.nodeset v(xo.xdb.d6)={vdd} v(xo.xdb.d7)=0 v(xo.xdb.d8)={vdd} v(xo.xdb.d9)=0 v(xo.xdb.d10)={vdd} v(xo.sb)={vdd}
* latch, EN preset with RB and SB high
.nodeset v(xo.xl.x)=0 v(xo.xl.qp)={vdd} v(xo.xl.qbp)={vdd} v(xo.xl.qn)=0 v(xo.xl.qbn)=0 v(xo.xl.cb)=0 v(clk)={vdd}

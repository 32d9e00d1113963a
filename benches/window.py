"""Runs one ngspice window of the whole oscillator (spice/fc_osc.spice) at a corner.

A window starts from an operating point with EN high in which the .ic holds both ramps at
0 V and the latch in its EN preset (Q = 1, QB = 0, RSTA = 0, RSTB = VDD). The operating
point starts from the running bias and from the levels that both comparators, both
hand-over delays and the latch hold in that state (start_state), as the range and span
benches do. At t = 0 the .ic is released and ramp A charges from 0 V while ramp B stays
in reset: the start of ramp A's half-period, except that comparator B has long recovered,
the bias carries no ripple yet and no enable transient is simulated. The window checks
that the latch is still at Q = 1, QB = 0 1 ns after the release, then measures N clock
periods from the first rising edge of CLK (one full period after the release), and the
supply current over exactly those periods. EN, RANGE and TRIM5..0 come from pin drivers
(benches/drivers.spice) on a supply of their own, so the current is the oscillator's
alone. The corner's models come from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST,
as signoff's command benches give them.
"""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.ngspice import SimulationFailed, simulate  # noqa: E402
from model.oscillator import code_bits  # noqa: E402


def start_state(vdd, rng):
    """The .ic and .nodeset lines of a window's start: ramp A released from 0 V, ramp B held.

    Left to gmin and source stepping, the bias loop and the logic gave no operating point
    in some mismatch samples, and in one an operating point with RSTA at 1 kV (design
    failures, "Windows: no operating point, or a wrong one, under mismatch"). The bias
    values sit near the middle of their spread over the corners and codes 0..63.
    """
    high, low = f"{vdd:g}", "0"
    levels = {
        "xo.rtop": "0.46", "xo.xb.ncz": "0.46", "xo.xb.nb": "0.5", "xo.vbp": f"{vdd - 0.56:g}",
        "xo.xb.n4s": "0.18", "xo.xb.s": low, "rng": f"{rng * vdd:g}",
        "xo.xca.c": low, "xo.xca.o": high, "xo.xca.o2": low, "xo.rbc": high,
        "xo.xca.rstn": high, "xo.xca.off": low, "xo.xca.on": high,
        "xo.xcb.c": low, "xo.xcb.o": high, "xo.xcb.o2": low, "xo.sbc": high,
        "xo.xcb.rstn": low, "xo.xcb.off": high, "xo.xcb.on": low,
        "xo.xl.x": low, "xo.xl.qp": high, "xo.xl.qbp": high, "xo.xl.qn": low, "xo.xl.qbn": low,
        "xo.xl.cb": low, "clk": high, "xo.rb": high, "xo.sb": high,
    }
    for delay in ("xo.xda", "xo.xdb"):
        levels.update({f"{delay}.d{stage}": low if stage % 2 else high for stage in range(11)})
    ic = f".ic v(xo.rampa)=0 v(xo.rampb)=0 v(xo.xl.q)={high} v(xo.xl.qb)=0 v(xo.rsta)=0 v(xo.rstb)={high}"
    return "\n".join([ic] + [f".nodeset v({node})={value}" for node, value in levels.items()])


def window(code, vdd, temp, rng=0, periods=1, tstop_ns=None, tstep_ps=50, name="window", folder=None):
    """Simulates the oscillator at one trim code, supply (V), temperature (C) and range.

    Returns a dict: period_ns (mean of the measured periods), freq_mhz, idd_ua (mean
    supply current over those periods), power_uw. Raises SimulationFailed on any ngspice
    error or on a measurement that did not complete (too few edges): never a stale value.
    """
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    if tstop_ns is None:  # the slowest expected clock: 20 MHz high range, 5 MHz low range
        tstop_ns = (periods + 2) * (200.0 if rng else 50.0)
    trims = "\n".join(f"Vt{5 - i} t{5 - i}n 0 {(1 - bit) * vdd}" for i, bit in enumerate(code_bits(code)))
    pins = "\n".join(f"XD{pin} vio 0 {pin}n {pin} pin_driver"
                     for pin in ("en", "rng", "t5", "t4", "t3", "t2", "t1", "t0"))
    half = vdd / 2
    deck = f"""* {name}: code {code}, {vdd} V, {temp} C, range {rng}
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'fc_osc.spice'}
.include {ROOT / 'benches' / 'drivers.spice'}
XO vdd 0 en rng t5 t4 t3 t2 t1 t0 clk fc_osc
CL clk 0 50f
Vd vdd 0 {vdd}
Vio vio 0 {vdd}
{pins}
Ven enn 0 0
Vrg rngn 0 {(1 - rng) * vdd}
{trims}
{start_state(vdd, rng)}
.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11 temp={temp}
tran {tstep_ps}p {tstop_ns}n
meas tran start_q find v(xo.xl.q) at=1n
meas tran start_qb find v(xo.xl.qb) at=1n
meas tran start_rsta find v(xo.rsta) at=1n
echo "start_q = $&start_q"
echo "start_qb = $&start_qb"
echo "start_rsta = $&start_rsta"
let t_a = -1
let t_b = -1
meas tran t_a when v(clk)={half} rise=1
meas tran t_b when v(clk)={half} rise={periods + 1}
if t_a > 0 and t_b > t_a
  let idd = -i(Vd)
  meas tran iavg avg idd from=$&t_a to=$&t_b
  let period_ns = (t_b - t_a) / {periods} * 1e9
  echo "period_ns = $&period_ns"
  let idd_ua = iavg * 1e6
  echo "idd_ua = $&idd_ua"
else
  echo "window_incomplete = 1"
end
.endc
.end
"""
    log_path = folder / f"{name}.log"
    values, log = simulate(deck, name, folder)
    if "non-existent node" in log:
        raise SimulationFailed(f"a start-state node is missing from the netlist ({log_path})")
    start = [values.get(k) for k in ("start_q", "start_qb", "start_rsta")]
    if None in start or not (start[0] > 0.9 * vdd and start[1] < 0.1 * vdd and start[2] < 0.1 * vdd):
        raise SimulationFailed(f"the latch did not start at Q = 1, QB = 0, RSTA = 0 ({log_path})")
    if "window_incomplete" in values or "period_ns" not in values:
        raise SimulationFailed(f"fewer than {periods + 1} clock edges in {tstop_ns} ns ({log_path})")
    period = values["period_ns"]
    return {"period_ns": period, "freq_mhz": 1e3 / period,
            "idd_ua": values["idd_ua"], "power_uw": values["idd_ua"] * vdd}

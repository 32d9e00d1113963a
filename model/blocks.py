"""Block benches of the model, run at one corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

Two ngspice runs at a supply and a temperature:

  dc     fc_bias on fc_rdac with a static copy of fc_cmp on a DC input, at each fitted code:
         V(RTOP) = VGS1, IB (the current in R) and the comparator's static trip. Then fc_rdac
         alone with RTOP forced at the mean V(RTOP): R at code 63 and with each segment in
         alone, so R(code) follows from the segments.
  half   one half-period of ramp A and comparator A in their own surroundings: both fc_ramp
         and fc_cmp on the bias, fc_rdly A into fc_latch, and the latch's SB driven from a
         pin driver in place of comparator B (the loop broken at SB). From RSTA falling
         (ramp A released) to RSTB falling (ramp B released): the ramp to the static trip,
         the comparator's own delay, fc_rdly, and the latch.

The half-period moves by about 0.7 % with the ripple that the ramps' resets and the
comparators' edges leave on VBP, and a half-period from rest misses it. Both transients
therefore start in state A with ramp A at 0 V: the first lets ramp A hand over through RB and
ramp B fire comparator B into a free output (SBD), whose fall is the time at which SB would
hand back; the second drives SB at that time, and the half-period measured is ramp A's
second, after two half-periods of ripple as in the oscillator.

The nets between cells carry the wire loads of spice/fc_osc.spice, read from it.
"""
import os
import re
from pathlib import Path

from model.ngspice import SimulationFailed, simulate
from model.oscillator import BITS, TOP_CODE, code_bits

ROOT = Path(__file__).resolve().parent.parent
_LOAD = re.compile(r"^(CW\w+)\s+(\w+)\s+(\w+)\s+([0-9.]+[fp])\b", re.M)
STEP = "50p"  # the window benches' step: their period is within 0.02 % of one at 20 ps
OPTIONS = "reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11"
PINS = (("en", "en"), ("rg", "range"), ("t5", "trim5"), ("t4", "trim4"), ("t3", "trim3"),
        ("t2", "trim2"), ("t1", "trim1"), ("t0", "trim0"))


def wire_loads():
    """The loads between cells, as fc_osc places them: [(name, net, value)]."""
    text = (ROOT / "spice" / "fc_osc.spice").read_text()
    loads = [(name, net, value) for name, net, ground, value in _LOAD.findall(text) if ground.upper() == "VSS"]
    if not loads:
        raise SimulationFailed("no wire loads found in spice/fc_osc.spice")
    return loads


def segment_codes():
    """Code 63 and, for each bit, code 63 with that bit cleared (its segment in)."""
    return [TOP_CODE] + [TOP_CODE & ~(1 << bit) for bit in range(BITS)]


def half_estimate_ns(code, low):
    """A generous half-period for the transients' length only (slow corner, the code's R)."""
    return (1.25 * (37e3 + (TOP_CODE - code) * 410) * 0.33e-12 * (4 if low else 1) + 4e-9) * 1e9


def _trim_alters(code, vdd, prefix="Vt", inverted=True):
    # the pin drivers invert: a set bit is a source at 0 V
    return [f"alter {prefix}{5 - i} dc = {((1 - bit) if inverted else bit) * vdd}"
            for i, bit in enumerate(code_bits(code))]


def _head(name, vdd, temp):
    return f"""* {name}: model block bench at {vdd} V, {temp} C
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT / 'benches' / 'drivers.spice'}
Vd   vdd 0 {vdd}
Vio  vio 0 {vdd}
"""


def dc_deck(codes, vdd, temp, name="dc"):
    vh = vdd / 2
    pins = "\n".join(f"XD{pin} vio 0 {pin}n {net} pin_driver" for pin, net in PINS)
    trims = "\n".join(f"Vt{bit} t{bit}n 0 0" for bit in range(5, -1, -1))
    forced = "\n".join(f"Vm{bit} m{bit} 0 {vdd}" for bit in range(5, -1, -1))
    control = [f"option {OPTIONS} temp={temp}", "let vsum = 0"]
    for code in codes:
        tag = f"c{code}"
        control += _trim_alters(code, vdd) + [
            "op",
            "let v1 = v(rtop)",
            "let ib = i(Vr)",
            f"echo \"v_rtop_{tag} = $&v1\"",
            f"echo \"ib_{tag} = $&ib\"",
            "let vsum = vsum + v1",
            "set vsum = \"$&vsum\"",
            "let vstat = -1",
            "dc Vins 0.25 0.65 5m",
            f"meas dc vstat find v(vins) when v(outs)={vh} fall=1",
            "let vlo = vstat - 6m",
            "let vhi = vstat + 6m",
            "set vlo = \"$&vlo\"",
            "set vhi = \"$&vhi\"",
            "destroy all",
            "let vstat = -1",
            "dc Vins $vlo $vhi 0.2m",
            f"meas dc vstat find v(vins) when v(outs)={vh} fall=1",
            f"echo \"v_trip_{tag} = $&vstat\"",
            "destroy all",
            "let vsum = $vsum",
        ]
    control += [f"let vforce = vsum / {len(codes)}", "alter Vf dc = $&vforce", f"echo \"v_force = $&vforce\""]
    for code in segment_codes():
        control += _trim_alters(code, vdd, "Vm", inverted=False) + [
            "op", "let rm = v(rf) / i(Vfm)", f"echo \"r_ohm_c{code} = $&rm\"", "destroy all"]
    body = "\n".join(control)
    return _head(name, vdd, temp) + f"""
* BIAS ON THE RDAC, STATIC COMPARATOR
XR   rtop rbot trim5 trim4 trim3 trim2 trim1 trim0 fc_rdac
Vr   rbot 0 0
XB   vdd 0 en rtop vbp fc_bias
XCS  vdd 0 en vbp vins outs rsts fc_cmp
Vins vins 0 0.4
CLS  outs 0 10f
Vrs  rsts 0 0
{pins}
Ven  enn 0 0
Vrg  rgn 0 {vdd}
{trims}

* RDAC ALONE, RTOP FORCED
Vf   rf 0 0.4
Vfm  rf rfm 0
XRM  rfm 0 m5 m4 m3 m2 m1 m0 fc_rdac
{forced}

.control
{body}
.endc
.end
"""


def _half(tag, code, low, vdd, v_trip):
    vh = vdd / 2
    lines = _trim_alters(code, vdd) + [
        f"alter Vrg dc = {(1 - low) * vdd}",
        "alter @Vsb[pulse] = [ 0 0 1u 0.1n 0.1n 1n 2u ]",
        f"stop when v(sbd) < {vh}",
        f"tran {STEP} {4.5 * half_estimate_ns(code, low):.1f}n",
        "let tsb = time[length(time) - 1]",
        f"echo \"t_sb_{tag} = $&tsb\"",
        "set tsb = \"$&tsb\"",
        "delete all",
        f"alter @Vsb[pulse] = [ 0 {vdd} $tsb 0.1n 0.1n 1n 2u ]",
        f"stop when v(rstb) > {vh}",
        "resume",
        "delete all",
        f"stop when v(rstb) < {vh}",
        "resume",
        "delete all",
    ]
    edges = (("t0", f"v(rsta)={vh} fall=1"), ("t1", f"v(rampa)={v_trip} rise=2"),
             ("t2", f"v(rbc)={vh} fall=2"), ("t2b", f"v(rb)={vh} fall=2"), ("t3", f"v(rstb)={vh} fall=2"))
    for var, when in edges:
        lines += [f"let {var} = -1", f"meas tran {var} when {when}", f"echo \"{var}_{tag} = $&{var}\""]
    lines += [
        "let iramp = -1",
        "let ira = -i(Vra)",
        "if t0 > 0 and t1 > t0",
        "  meas tran iramp avg ira from=$&t0 to=$&t1",
        "end",
        f"echo \"i_ramp_{tag} = $&iramp\"",
        "destroy all",
    ]
    return lines


def half_deck(codes, v_trips, vdd, temp, ranges=(0,), name="half"):
    loads = "\n".join(f"{n} {net} 0 {value}" for n, net, value in wire_loads())
    pins = "\n".join(f"XD{pin} vio 0 {pin}n {net} pin_driver" for pin, net in PINS + (("sb", "sb"),))
    trims = "\n".join(f"Vt{bit} t{bit}n 0 0" for bit in range(5, -1, -1))
    control = [f"option {OPTIONS} temp={temp}"]
    for code in codes:
        for low in ranges:
            control += _half(f"c{code}_r{low}", code, low, vdd, v_trips[code])
    body = "\n".join(control)
    return _head(name, vdd, temp) + f"""
* BIAS, RAMPS, COMPARATORS, DELAYS, LATCH: the oscillator with SB driven
XR   rtop rbot trim5 trim4 trim3 trim2 trim1 trim0 fc_rdac
Vr   rbot 0 0
XB   vdd 0 en rtop vbp fc_bias
Vra  vdda 0 {vdd}
XRA  vdda 0 en vbp rsta range rampa fc_ramp
XRB  vdd 0 en vbp rstb range rampb fc_ramp
XCA  vdd 0 en vbp rampa rbc rsta fc_cmp
XCB  vdd 0 en vbp rampb sbc rstb fc_cmp
XDA  vdd 0 range vbp rbc rb fc_rdly
XDB  vdd 0 range vbp sbc sbd fc_rdly
XL   vdd 0 en sb rb rsta rstb clk fc_latch
CL   clk 0 50f
CSBD sbd 0 1f
{loads}

* PINS: the sources give the complement
{pins}
Ven  enn 0 0
Vrg  rgn 0 {vdd}
{trims}
Vsb  sbn 0 pulse(0 0 1u 0.1n 0.1n 1n 2u)

.ic v(rampa)=0 v(rampb)=0 v(xl.q)={vdd} v(xl.qb)=0
.control
{body}
.endc
.end
"""


def run(codes, vdd, temp, ranges=(0,), name="blocks", folder=None):
    """Both block benches at one supply and temperature; their figures as one dict.

    Raises SimulationFailed on any ngspice error or a static trip that was not found.
    """
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))
    values, _ = simulate(dc_deck(codes, vdd, temp, f"{name}_dc"), f"{name}_dc", folder)
    v_trips = {}
    for code in codes:
        v_trip = values.get(f"v_trip_c{code}", -1)
        if not 0 < v_trip < vdd:
            raise SimulationFailed(f"no static trip of fc_cmp at code {code} ({folder / name}_dc.log)")
        v_trips[code] = v_trip
    values.update(simulate(half_deck(codes, v_trips, vdd, temp, ranges, f"{name}_half"), f"{name}_half", folder)[0])
    return values

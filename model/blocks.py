"""Block benches of the model, run at one corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

Each half-period is composed from blocks measured on their own, each driven as its neighbour
drives it and loaded by its next stage; no bench closes the oscillator's loop:

  dc     fc_bias on fc_rdac at each code: V(RTOP), IB, VBP; fc_cmp's static trip on a slow DC
         sweep; the ramp source's current with RAMP held at the trip (the mirror ratio k).
         fc_rdac alone with RTOP forced: R63 and the six segments. fc_ramp charged from rest by
         a known current into the comparator's input: C_ramp.
  cmp    fc_cmp on a copy of the ramp node (fc_ramp on the bias at that code), released by a
         latch-like reset edge and loaded by fc_rdly: V_trip crossing to RBC falling.
  latch  fc_rdly A and B into fc_latch, driven by comparator-like falling edges, the resets
         loaded by idle fc_ramp and fc_cmp cells: RBC to RB (SBC to SB), and RB to RSTB
         falling (SB to RSTA falling), the end of each half-period.
  ramp   both fc_ramp cells on the bias at that code, each loaded by its comparator, with
         their resets driven by copies of the latch's reset inverters. Ramp A charges, the
         resets hand over to B when A crosses the trip plus the cmp and latch benches' delay,
         and back to A the same way, so the ripple on VBP is that of the running oscillator;
         ramp A's second charge is timed from RSTA falling to the trip.

The nets between cells carry the wire loads of spice/fc_osc.spice, read from it.
"""
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model.ngspice import SimulationFailed, simulate
from model.oscillator import BITS, TOP_CODE, code_bits

ROOT = Path(__file__).resolve().parent.parent
_LOAD = re.compile(r"^(CW\w+)\s+(\w+)\s+(\w+)\s+([0-9.]+[fp])\b", re.M)
STEP = "50p"  # the window benches' step: their period is within 0.02 % of one at 20 ps
OPTIONS = "reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11"
PINS = (("en", "en"), ("rg", "range"), ("t5", "trim5"), ("t4", "trim4"), ("t3", "trim3"),
        ("t2", "trim2"), ("t1", "trim1"), ("t0", "trim0"))
HANDOVER_SKEW = 60e-12   # the latch's second output follows its first by about one stage
PULSE_NS = {0: 2.0, 1: 16.0}  # comparator-like pulse: past the hand-over and the replica delay
C_RAMP_CURRENT = 10e-6


def wire_loads():
    """The loads between cells, as fc_osc places them: [(name, net, value)]."""
    text = (ROOT / "spice" / "fc_osc.spice").read_text()
    loads = [(name, net, value) for name, net, ground, value in _LOAD.findall(text) if ground.upper() == "VSS"]
    if not loads:
        raise SimulationFailed("no wire loads found in spice/fc_osc.spice")
    return loads


def loads_on(nets):
    """Wire-load capacitors of fc_osc on the nets a deck holds, by fc_osc's net names."""
    wanted = {net.lower(): local for net, local in nets.items()}
    lines = [f"{name}_{local} {local} 0 {value}" for name, net, value in wire_loads()
             for local in [wanted.get(net.lower())] if local]
    return "\n".join(lines)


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


def _bias(vdd):
    """fc_bias on fc_rdac with the pins through drivers: nets rtop, vbp, en, range, trim5..0."""
    pins = "\n".join(f"XD{pin} vio 0 {pin}n {net} pin_driver" for pin, net in PINS)
    trims = "\n".join(f"Vt{bit} t{bit}n 0 0" for bit in range(5, -1, -1))
    return f"""
* BIAS ON THE RDAC
XR   rtop rbot trim5 trim4 trim3 trim2 trim1 trim0 fc_rdac
Vr   rbot 0 0
XB   vdd 0 en rtop vbp fc_bias
{loads_on({'RTOP': 'rtop', 'VBP': 'vbp', 'EN': 'en', 'RANGE': 'range'})}

* PINS: the sources give the complement
{pins}
Ven  enn 0 0
Vrg  rgn 0 {vdd}
{trims}
"""


def _echo(name, value="$&" + "{v}"):
    return f'echo "{name} = {value}"'


# DC: BIAS, STATIC TRIP, MIRROR RATIO, R(CODE), C_RAMP

def dc_deck(codes, vdd, temp, name="dc", r_codes=None, c_ramp=True):
    """r_codes: the codes at which fc_rdac alone is measured (default: 63 and each segment in)."""
    vh = vdd / 2
    forced = "\n".join(f"Vm{bit} m{bit} 0 {vdd}" for bit in range(5, -1, -1))
    control = [f"option {OPTIONS} temp={temp}", "let vsum = 0"]
    for code in codes:
        tag = f"c{code}"
        control += _trim_alters(code, vdd) + [
            "op",
            "let v1 = v(rtop)",
            "let ib = i(Vr)",
            "let vb = v(vbp)",
            f"echo \"v_rtop_{tag} = $&v1\"",
            f"echo \"ib_{tag} = $&ib\"",
            f"echo \"vbp_{tag} = $&vb\"",
            "let vsum = vsum + v1",
            "set vsum = \"$&vsum\"",
            "destroy all",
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
            "set vstat = \"$&vstat\"",
            "destroy all",
            "alter Vhold dc = $vstat",
            "op",
            "let ih = i(Vhold)",
            f"echo \"i_ramp_{tag} = $&ih\"",
            "destroy all",
            "let vsum = $vsum",
        ]
    control += [f"let vforce = vsum / {len(codes)}", "alter Vf dc = $&vforce", "echo \"v_force = $&vforce\""]
    for code in segment_codes() if r_codes is None else r_codes:
        control += _trim_alters(code, vdd, "Vm", inverted=False) + [
            "op", "let rm = v(rf) / i(Vfm)", f"echo \"r_ohm_c{code} = $&rm\"", "destroy all"]

    # C_RAMP: a known current into an idle ramp, loaded by its comparator, at the last code
    control += [] if not c_ramp else [
        "alter Vrstc dc = 0",
        "tran 20p 40n",
        "let tc1 = -1",
        "let tc2 = -1",
        "meas tran tc1 when v(rampc)=0.1 rise=1",
        "meas tran tc2 when v(rampc)=$vstat rise=1",
        f"let cr = {C_RAMP_CURRENT} * (tc2 - tc1) / ($vstat - 0.1)",
        "if tc1 < 0 or tc2 <= tc1",
        "  let cr = -1",
        "end",
        "echo \"c_ramp = $&cr\"",
    ]
    body = "\n".join(control)
    return _head(name, vdd, temp) + _bias(vdd) + f"""
* STATIC COMPARATOR, AND A RAMP SOURCE HELD AT THE TRIP
XCS  vdd 0 en vbp vins outs rsts fc_cmp
Vins vins 0 0.4
CLS  outs 0 10f
Vrs  rsts 0 0
XRH  vdd 0 en vbp rsth range rhold fc_ramp
Vrsh rsth 0 0
Vhold rhold 0 0.4

* RAMP ON A KNOWN CURRENT: its own source off (VBP at VDD), its comparator on the bias
XRC  vdd 0 en vdd rstc range rampc fc_ramp
XCC  vdd 0 en vbp rampc outc rstc fc_cmp
CLC  outc 0 10f
Ic   0 rampc {C_RAMP_CURRENT}
Vrstc rstc 0 {vdd}

* RDAC ALONE, RTOP FORCED
Vf   rf 0 0.4
Vfm  rf rfm 0
XRM  rfm 0 m5 m4 m3 m2 m1 m0 fc_rdac
{forced}

.ic v(rampc)=0
.control
{body}
.endc
.end
"""


# LATCH-LIKE AND COMPARATOR-LIKE EDGES

EDGES = """
* the latch's Q or QB: a strong inverter from a 100 ps source edge
.subckt q_like VDD VSS IN OUT
XP OUT IN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XN OUT IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
.ends q_like
* the latch's reset driver, RSTA = not Q (sizes of fc_latch)
.subckt rst_like VDD VSS Q RST
XP RST Q VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2
XN RST Q VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends rst_like
* the comparator's output stage: O2 from a 100 ps edge, then its output inverter
.subckt cmp_like VDD VSS IN OUTB
XP1 O2 IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN1 O2 IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2 OUTB O2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN2 OUTB O2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
.ends cmp_like
"""


def _range_alter(low, vdd):
    return f"alter Vrg dc = {(1 - low) * vdd}"


# COMPARATOR: V_TRIP CROSSING TO RBC

def cmp_deck(codes, v_trips, vdd, temp, ranges=(0,), name="cmp"):
    vh = vdd / 2
    control = [f"option {OPTIONS} temp={temp}"]
    for code in codes:
        for low in ranges:
            tag = f"c{code}_r{low}"
            control += _trim_alters(code, vdd) + [
                _range_alter(low, vdd),
                f"stop when v(rbc) < {0.2 * vdd}",
                f"tran {STEP} {4 * half_estimate_ns(code, low) + 3:.1f}n",
                "delete all",
                "let tr0 = -1", "let tx = -1", "let tc = -1",
                f"meas tran tr0 when v(rst)={vh} fall=1",
                f"meas tran tx when v(ramp)={v_trips[code]} rise=1",
                f"meas tran tc when v(rbc)={vh} fall=1",
                f"echo \"cmp_t0_{tag} = $&tr0\"",
                f"echo \"cmp_tx_{tag} = $&tx\"",
                f"echo \"cmp_tc_{tag} = $&tc\"",
                "destroy all",
            ]
    body = "\n".join(control)
    return _head(name, vdd, temp) + _bias(vdd) + EDGES + f"""
* A COPY OF THE RAMP NODE, ITS COMPARATOR, AND fc_rdly AS ITS LOAD
XRA  vdd 0 en vbp rst range ramp fc_ramp
XCA  vdd 0 en vbp ramp rbc rst fc_cmp
XDA  vdd 0 range vbp rbc rb fc_rdly
CRB  rb 0 5f
XQ   vdd 0 qn q q_like
XRS  vdd 0 q rst rst_like
Vqn  qn 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
{loads_on({'RAMPA': 'ramp', 'RBC': 'rbc', 'RB': 'rb', 'RSTA': 'rst'})}

.ic v(ramp)=0
.control
{body}
.endc
.end
"""


# LATCH AND HAND-OVER DELAY: RBC TO RB TO RSTB, SBC TO SB TO RSTA

def latch_deck(codes, vdd, temp, ranges=(0,), name="latch"):
    vh = vdd / 2
    control = [f"option {OPTIONS} temp={temp}"]
    for code in codes:
        for low in ranges:
            tag = f"c{code}_r{low}"
            width = PULSE_NS[low]
            period = 4 * width
            control += _trim_alters(code, vdd) + [
                _range_alter(low, vdd),
                f"alter @Vrbc[pulse] = [ {vdd} 0 2n 0.1n 0.1n {width}n {period}n ]",
                f"alter @Vsbc[pulse] = [ {vdd} 0 {2 + period / 2}n 0.1n 0.1n {width}n {period}n ]",
                f"tran {STEP} {2 + 1.5 * period}n",
            ]
            edges = (("ra", f"v(rbc)={vh} fall=2"), ("rb", f"v(rb)={vh} fall=2"), ("rc", f"v(rstb)={vh} fall=2"),
                     ("sa", f"v(sbc)={vh} fall=1"), ("sb", f"v(sb)={vh} fall=1"), ("sc", f"v(rsta)={vh} fall=1"))
            for var, when in edges:
                control += [f"let e{var} = -1", f"meas tran e{var} when {when}", f"echo \"latch_{var}_{tag} = $&e{var}\""]
            control += ["destroy all"]
    body = "\n".join(control)
    return _head(name, vdd, temp) + _bias(vdd) + EDGES + f"""
* COMPARATOR-LIKE EDGES INTO THE HAND-OVER DELAYS AND THE LATCH
XEA  vdd 0 rbcs rbc cmp_like
XEB  vdd 0 sbcs sbc cmp_like
Vrbc rbcs 0 pulse({vdd} 0 2n 0.1n 0.1n 2n 8n)
Vsbc sbcs 0 pulse({vdd} 0 6n 0.1n 0.1n 2n 8n)
XDA  vdd 0 range vbp rbc rb fc_rdly
XDB  vdd 0 range vbp sbc sb fc_rdly
XL   vdd 0 en sb rb rsta rstb clk fc_latch
CL   clk 0 50f

* THE RESETS' LOADS: idle ramps and comparators (their sources off)
XRA  vdd 0 en vdd rsta range rampa fc_ramp
XRB  vdd 0 en vdd rstb range rampb fc_ramp
XCA  vdd 0 en vdd rampa oa rsta fc_cmp
XCB  vdd 0 en vdd rampb ob rstb fc_cmp
COA  oa 0 5f
COB  ob 0 5f
{loads_on({'RBC': 'rbc', 'SBC': 'sbc', 'RB': 'rb', 'SB': 'sb', 'RSTA': 'rsta', 'RSTB': 'rstb'})}

.ic v(xl.q)={vdd} v(xl.qb)=0
.control
{body}
.endc
.end
"""


# RAMP: RSTA FALLING TO THE TRIP, WITH THE OSCILLATOR'S RIPPLE ON VBP

def _ramp_control(tag, code, low, vdd, v_trip, delay_a, delay_b):
    vh = vdd / 2
    skew = HANDOVER_SKEW
    hold = "[ 0 {vdd} 2u 0.1n 0.1n 1u 4u ]"
    return _trim_alters(code, vdd) + [
        _range_alter(low, vdd),
        f"alter @Vqn[pulse] = {hold.format(vdd=vdd)}",
        f"alter @Vqbn[pulse] = [ {vdd} 0 2u 0.1n 0.1n 1u 4u ]",
        f"stop when v(rampa) > {v_trip}",
        f"tran {STEP} {10 * half_estimate_ns(code, low):.1f}n",
        # A crossed: QB rises after the comparator and the latch, Q follows
        "let th1 = time[length(time) - 1] + " + f"{delay_a}",
        f"let th1q = th1 + {skew}",
        "set th1 = \"$&th1\"",
        "set th1q = \"$&th1q\"",
        f"alter @Vqbn[pulse] = [ {vdd} 0 $th1 0.1n 0.1n 1u 4u ]",
        f"alter @Vqn[pulse] = [ 0 {vdd} $th1q 0.1n 0.1n 1u 4u ]",
        "delete all",
        f"stop when v(rampb) > {v_trip}",
        "resume",
        # B crossed: Q rises, QB follows
        "let th2 = time[length(time) - 1] + " + f"{delay_b}",
        "let wq = th2 - th1q",
        f"let wqb = th2 + {skew} - th1",
        "set wq = \"$&wq\"",
        "set wqb = \"$&wqb\"",
        f"alter @Vqbn[pulse] = [ {vdd} 0 $th1 0.1n 0.1n $wqb 4u ]",
        f"alter @Vqn[pulse] = [ 0 {vdd} $th1q 0.1n 0.1n $wq 4u ]",
        "delete all",
        f"stop when v(rampa) > {v_trip}",
        "resume",
        "delete all",
        "let r0 = -1", "let r1 = -1",
        f"meas tran r0 when v(rsta)={vh} fall=1",
        f"meas tran r1 when v(rampa)={v_trip} rise=2",
        f"echo \"ramp_t0_{tag} = $&r0\"",
        f"echo \"ramp_t1_{tag} = $&r1\"",
        "let ira = -i(Vra)",
        "let iav = -1",
        "if r0 > 0 and r1 > r0",
        "  meas tran iav avg ira from=$&r0 to=$&r1",
        "end",
        f"echo \"ramp_i_{tag} = $&iav\"",
        "destroy all",
    ]


def ramp_deck(codes, v_trips, delays, vdd, temp, ranges=(0,), name="ramp"):
    """delays[(code, low)] = (A, B): trip crossing to the other ramp's release, in seconds."""
    control = [f"option {OPTIONS} temp={temp}"]
    for code in codes:
        for low in ranges:
            delay_a, delay_b = delays[code, low]
            control += _ramp_control(f"c{code}_r{low}", code, low, vdd, v_trips[code], delay_a, delay_b)
    body = "\n".join(control)
    return _head(name, vdd, temp) + _bias(vdd) + EDGES + f"""
* BOTH RAMPS, EACH LOADED BY ITS COMPARATOR AND ITS HAND-OVER DELAY
Vra  vdda 0 {vdd}
XRA  vdda 0 en vbp rsta range rampa fc_ramp
XRB  vdd 0 en vbp rstb range rampb fc_ramp
XCA  vdd 0 en vbp rampa rbc rsta fc_cmp
XCB  vdd 0 en vbp rampb sbc rstb fc_cmp
XDA  vdd 0 range vbp rbc rb fc_rdly
XDB  vdd 0 range vbp sbc sb fc_rdly
CRB  rb 0 5f
CSB  sb 0 5f

* RESETS FROM COPIES OF THE LATCH'S DRIVERS
XQ   vdd 0 qn q q_like
XQB  vdd 0 qbn qb q_like
XRSA vdd 0 q rsta rst_like
XRSB vdd 0 qb rstb rst_like
Vqn  qn 0 pulse(0 {vdd} 2u 0.1n 0.1n 1u 4u)
Vqbn qbn 0 pulse({vdd} 0 2u 0.1n 0.1n 1u 4u)
{loads_on({'RAMPA': 'rampa', 'RAMPB': 'rampb', 'RBC': 'rbc', 'SBC': 'sbc', 'RB': 'rb', 'SB': 'sb',
           'RSTA': 'rsta', 'RSTB': 'rstb'})}

.ic v(rampa)=0 v(rampb)=0
.control
{body}
.endc
.end
"""


# ALL FOUR AT ONE SUPPLY AND TEMPERATURE

def _need(values, key, log):
    value = values.get(key)
    if value is None or value != value:
        raise SimulationFailed(f"{key} missing from {log}")
    return value


def _pipeline(codes, vdd, temp, ranges, name, folder, r_codes, c_ramp):
    """dc first (the trips), then cmp and latch side by side, then ramp, whose hand-overs wait
    the delays that cmp and latch gave."""
    values, _ = simulate(dc_deck(codes, vdd, temp, f"{name}_dc", r_codes, c_ramp), f"{name}_dc", folder)
    v_trips = {}
    for code in codes:
        v_trip = values.get(f"v_trip_c{code}", -1)
        if not 0 < v_trip < vdd:
            raise SimulationFailed(f"no static trip of fc_cmp at code {code} ({folder / name}_dc.log)")
        v_trips[code] = v_trip
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(simulate, cmp_deck(codes, v_trips, vdd, temp, ranges, f"{name}_cmp"), f"{name}_cmp", folder),
                pool.submit(simulate, latch_deck(codes, vdd, temp, ranges, f"{name}_latch"), f"{name}_latch", folder)]
        for done in runs:
            values.update(done.result()[0])
    delays = {}
    for code in codes:
        for low in ranges:
            tag = f"c{code}_r{low}"
            td_cmp = _need(values, f"cmp_tc_{tag}", f"{name}_cmp.log") - _need(values, f"cmp_tx_{tag}", f"{name}_cmp.log")
            latch = {k: _need(values, f"latch_{k}_{tag}", f"{name}_latch.log") for k in ("ra", "rc", "sa", "sc")}
            delays[code, low] = (td_cmp + latch["rc"] - latch["ra"], td_cmp + latch["sc"] - latch["sa"])
    values.update(simulate(ramp_deck(codes, v_trips, delays, vdd, temp, ranges, f"{name}_ramp"),
                           f"{name}_ramp", folder)[0])
    return values


def run(codes, vdd, temp, ranges=(0,), name="blocks", folder=None, light=False):
    """The four block benches at one supply and temperature; their figures as one dict.

    Each code runs on its own (its decks in ngspice runs of their own, the codes side by side).
    fc_rdac's segments and C_ramp come from the first code's dc bench; light leaves them out
    and measures fc_rdac at the codes alone. Raises SimulationFailed on any ngspice error or a
    figure that was not found.
    """
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", "."))

    def one(index, code):
        first = index == 0 and not light
        return _pipeline([code], vdd, temp, ranges, f"{name}_c{code}", folder,
                         None if first else [code], first)

    values = {}
    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        runs = [pool.submit(one, i, code) for i, code in enumerate(codes)]
        # the first code's fc_rdac figures win: its segments share one forced V(RTOP)
        for done in runs[::-1]:
            values.update(done.result())
    return values

"""jitter bench: period jitter at 32 MHz at one corner, an estimate from .noise (model/jitter.py).

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter
is not simulated but estimated from small-signal noise at operating points of the half-period,
in one ngspice run at the corner. fc_cmp, biased from fc_bias and fc_rdac at the trim code, has
its input held by a DC source at its static trip, and its noise at node C is referred to that
input and limited by the input stage's bandwidth (VIN to node A, from .ac at the same point). The current of an fc_ramp source (a copy of IB) flows into a node held at half the trip
voltage, so its noise holds the bias, mirror and resistor noise. A second fc_ramp with its own
comparator is charged once from its reset, for the charge time, the slope at the trip and the
comparator's delay. Exits non-zero when a simulation fails or a figure is missing.
"""
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]  # the model package ahead of the benches
from model import jitter as model  # noqa: E402
from model.ngspice import SimulationFailed, simulate  # noqa: E402
from model.oscillator import code_bits  # noqa: E402

F_TOP = 1e10            # top of the .noise sweeps, far above the comparator's bandwidth
POINTS_PER_DECADE = 20

_FAILED_MEASURE = re.compile(r"failed!", re.I)
_RESISTOR = re.compile(r"\.nr1$")   # the r3_cmc element inside the kit's rppd and rhigh
MEASURED = ("v_rtop", "gm1", "i_r", "i_n1", "trip_v", "vc_trip", "bw_a_hz", "gain_a_db", "bw_c_hz",
            "gain_c_db", "i_mid", "i_trip", "charge_s", "slope_v_per_s", "td_s")


def deck(code, vdd, temp, header, netlist):
    trims = "\n".join(f"Vt{5 - i} t{5 - i}n 0 {(1 - bit) * vdd}" for i, bit in enumerate(code_bits(code)))
    pins = "\n".join(f"XD{pin} vio 0 {pin}n {pin} pin_driver"
                     for pin in ("en", "rng", "t5", "t4", "t3", "t2", "t1", "t0", "hold", "rel"))
    half = vdd / 2
    sweep = f"dec {POINTS_PER_DECADE} {model.FLICKER_FLOOR_HZ:g} {F_TOP:g}"
    bandwidths = "\n".join(
        f"let h{node} = vdb(xc.{node})\n"
        f"meas ac gain_{node}_db find h{node} at={model.FLICKER_FLOOR_HZ:g}\n"
        f"let h{node}3 = gain_{node}_db - 3\n"
        f"meas ac bw_{node}_hz when h{node}=$&h{node}3 fall=1\n"
        f"echo \"gain_{node}_db = $&gain_{node}_db\"\n"
        f"echo \"bw_{node}_hz = $&bw_{node}_hz\"" for node in ("c", "a"))
    return f"""jitter: .noise of comparator and ramp current, and one charge of the ramp, code {code}
.include {header}
.include {netlist}
.include {ROOT / 'benches' / 'drivers.spice'}
* KLU is refused by ngspice 45's .noise ("not (yet) supported with option KLU"), so the deck
* asks for Sparse 1.3 itself rather than rely on the build's default.
.options sparse

Vd   vdd 0 {vdd}
Vio  vio 0 {vdd}
{pins}
Ven  enn 0 0
Vrg  rngn 0 {vdd}
Vhd  holdn 0 {vdd}
Vrl  reln 0 pwl(0 0 2n 0 2.1n {vdd})
{trims}

* BIAS
XR   rtop 0 t5 t4 t3 t2 t1 t0 fc_rdac
XB   vdd 0 en rtop vbp fc_bias
CWRT rtop 0 3f
CWVB vbp 0 15f

* COMPARATOR ON A DC INPUT
XC   vdd 0 en vbp vin outc hold fc_cmp
Vin  vin 0 dc 0.4 ac 1
XDC  vdd 0 rng vbp outc dc fc_rdly

* RAMP CURRENT INTO A HELD NODE
* Hsn turns the current into Vhld into a voltage, so .noise reads it in A/sqrt(Hz) against Iin.
XRH  vdd 0 en vbp hold rng rh fc_ramp
Vhld rh 0 dc 0.2
Iin  0 rh dc 0 ac 1
Hsn  isn 0 Vhld 1

* ONE CHARGE OF A SECOND RAMP, RELEASED AT 2 NS
XRT  vdd 0 en vbp rel rng rt fc_ramp
CWRA rt 0 2f
XCT  vdd 0 en vbp rt outt rel fc_cmp
XDT  vdd 0 rng vbp outt dt fc_rdly
CWRB outt 0 2f

.control
option reltol=1e-4 abstol=1e-10 vntol=1e-5 rshunt=1e12 gmin=1e-11 temp={temp}
op
let v_rtop = v(rtop)
echo "v_rtop = $&v_rtop"
* MN1's gm and the current into R, for the resistor check (fc_bias is simulated from its schematic)
let gm1 = @n.xb.xmn1.nsg13_lv_nmos[gm]
let i_r = abs(@n.xb.xmpr.nsg13_lv_pmos[ids])
let i_n1 = abs(@n.xb.xmn1.nsg13_lv_nmos[ids])
echo "gm1 = $&gm1"
echo "i_r = $&i_r"
echo "i_n1 = $&i_n1"

* static trip, coarse then fine
dc Vin 0.25 0.65 0.5m
meas dc tripc find v(vin) when v(outc)={half} fall=1
let lo = tripc - 2m
let hi = tripc + 2m
dc Vin $&lo $&hi 5u
meas dc trip_v find v(vin) when v(outc)={half} fall=1
let vmid = trip_v / 2
let vlo = trip_v - 5m
let vhi = trip_v + 5m
set trip_v = "$&trip_v"
set vmid = "$&vmid"
set vlo = "$&vlo"
set vhi = "$&vhi"
echo "trip_v = $trip_v"
alter Vin dc = $trip_v
alter Vhld dc = $vmid

* comparator bandwidth at its trip: VIN to A (the input stage) and to C
op
let i_mid = i(Vhld)
echo "i_mid = $&i_mid"
let vc_trip = v(xc.c)
echo "vc_trip = $&vc_trip"
ac {sweep}
{bandwidths}
* noise densities, each written with every device's contribution; after .noise the
* integrated plot is the current one and the densities are the plot before it
set filetype=ascii
noise v(xc.c) Vin {sweep} 1
setplot previous
write noise_cmp.raw
noise v(isn) Iin {sweep} 1
setplot previous
write noise_ramp.raw

* ramp current at the trip, for C_eff
alter Vhld dc = $trip_v
op
let i_trip = i(Vhld)
echo "i_trip = $&i_trip"

* one charge: release, trip crossing, slope over +-5 mV there, comparator's output
tran 20p 30n
meas tran t_rel when v(rel)={half} fall=1
meas tran t_trip when v(rt)=$trip_v rise=1
meas tran t_lo when v(rt)=$vlo rise=1
meas tran t_hi when v(rt)=$vhi rise=1
meas tran t_out when v(outt)={half} fall=1
let charge_s = t_trip - t_rel
let slope_v_per_s = 10m / (t_hi - t_lo)
let td_s = t_out - t_trip
echo "charge_s = $&charge_s"
echo "slope_v_per_s = $&slope_v_per_s"
echo "td_s = $&td_s"
.endc
.end
"""


def read_raw(path):
    """Names and columns of an ASCII raw file of one plot (names may repeat)."""
    lines = Path(path).read_text().splitlines()
    try:
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        stop = lines.index("Values:")
    except (StopIteration, ValueError):
        raise SimulationFailed(f"{path} is not an ASCII raw file")
    names = [line.split("\t")[2] for line in lines[start:stop]]
    numbers = " ".join(lines[stop + 1:]).split()
    width = len(names) + 1
    if points < 2 or len(numbers) != points * width:
        raise SimulationFailed(f"{path}: {len(numbers)} numbers for {points} points of {len(names)} vectors")
    values = [float(x) for x in numbers]
    columns = [values[1 + k::width] for k in range(len(names))]
    return names, columns


class Noise:
    """One .noise run: frequencies, output density (per Hz), |gain|^2 from the input, and the
    output density of each device and of each of its generators (per Hz).

    ngspice names a device's total onoise_<device> and its generators onoise_<device>_<kind>
    or onoise_<device>_<kind> <words> (the r3_cmc resistors), so a name that extends a shorter
    one by '_' is a generator. The devices must add up to the total.
    """

    def __init__(self, path):
        names, columns = read_raw(path)
        if names[0] != "frequency" or "inoise_spectrum" not in names or "onoise_spectrum" not in names:
            raise SimulationFailed(f"{path} holds no noise densities")
        self.freqs = columns[0]
        out = columns[names.index("onoise_spectrum")]
        inp = columns[names.index("inoise_spectrum")]
        if any(not (math.isfinite(o) and math.isfinite(i) and i > 0) for o, i in zip(out, inp)):
            raise SimulationFailed(f"{path}: a density that is not a positive number")
        self.total = [o * o for o in out]
        self.gain2 = [(o / i) ** 2 for o, i in zip(out, inp)]
        parts = {}
        for name, column in zip(names, columns):
            if name.startswith("onoise_") and name != "onoise_spectrum":
                if any(not math.isfinite(x) for x in column):
                    raise SimulationFailed(f"{path}: {name} is not a number")
                squared = [x * x for x in column]
                key = name[len("onoise_"):]
                parts[key] = [a + b for a, b in zip(parts[key], squared)] if key in parts else squared
        ordered = sorted(parts)
        self.devices, self.generators = {}, {}
        for key in ordered:
            root = self._root(key, self.devices)
            (self.generators if root else self.devices)[key] = parts[key]
        if not self.devices:
            raise SimulationFailed(f"{path}: no device contributions")
        summed = self.sum(lambda d: True)
        if any(abs(s - t) > 1e-3 * t for s, t in zip(summed, self.total)):
            raise SimulationFailed(f"{path}: the devices' contributions do not add up to the output")

    @staticmethod
    def _root(key, devices):
        """The device that key is a generator of, or None (keys come in sorted order)."""
        cut = key.rfind("_")
        while cut > 0:
            if key[:cut] in devices:
                return key[:cut]
            cut = key.rfind("_", 0, cut)
        return None

    def sum(self, test, generators=False):
        picked = [d for name, d in (self.generators if generators else self.devices).items() if test(name)]
        return [sum(d[k] for d in picked) for k in range(len(self.freqs))]

    def largest(self, count, weight):
        """The devices of most weighted noise, ranked on the sweep's own points (log spaced, so
        density times frequency stands for the integral)."""
        weights = [f * weight(f) for f in self.freqs]
        score = {name: sum(w * s for w, s in zip(weights, d)) for name, d in self.devices.items()}
        return sorted(score, key=score.get, reverse=True)[:count]

    def input_referred(self, density):
        return [s / g for s, g in zip(density, self.gain2)]


def run(code, folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    text = deck(code, vdd, temp, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    name = f"jitter_code{code}"
    log_path = folder / f"{name}.log"
    for stale in ("noise_cmp.raw", "noise_ramp.raw"):
        (folder / stale).unlink(missing_ok=True)
    values, log = simulate(text, name, folder)
    if _FAILED_MEASURE.search(log):
        raise SimulationFailed(f"a measure failed in {log_path}")
    if "Using SPARSE 1.3" not in log or "Using KLU" in log:
        raise SimulationFailed(f"ngspice did not run on Sparse 1.3 ({log_path})")
    missing = [k for k in MEASURED if k not in values or not math.isfinite(values[k])]
    if missing:
        raise SimulationFailed(f"no value for {', '.join(missing)} in {log_path}")
    return temp, values


def jitter_at(code, folder):
    """Period jitter at one trim code, and its parts: a dict in seconds, volts, amperes."""
    folder = Path(folder)
    temp, v = run(code, folder)
    kelvin = temp + 273.15
    slope = v["slope_v_per_s"]
    charge = v["charge_s"]
    half_period = charge + v["td_s"]
    current = abs(v["i_mid"])
    if not (slope > 0 and charge > 0 and v["td_s"] > 0 and current > 0 and v["bw_a_hz"] > 0):
        raise SimulationFailed(f"a measured slope, time or current is not positive in {folder}")

    # COMPARATOR
    # its own devices differ from comparator to comparator; the bias's noise reaches both
    cmp = Noise(folder / "noise_cmp.raw")
    band = model.COMPARATOR_BANDWIDTHS * v["bw_a_hz"]
    own = cmp.sum(lambda d: d.startswith("n.xc."))
    shared = [t - o for t, o in zip(cmp.total, own)]
    vn_cmp = model.rms(cmp.freqs, cmp.input_referred(cmp.total), band)
    vn_own = model.rms(cmp.freqs, cmp.input_referred(own), band)
    cmp_own = model.crossing_pair_jitter(vn_own, slope)
    cmp_shared = model.shared_crossing_jitter(cmp.freqs, cmp.input_referred(shared), band,
                                              half_period, slope)
    # cross-check of the band: C integrates over the comparator's delay, so the mean of the
    # input noise over a window td
    vn_window = math.sqrt(model.mean_variance(cmp.freqs, cmp.input_referred(cmp.total), v["td_s"]))

    # RAMP CURRENT
    # each ramp's own source against the bias and resistors that feed both
    ramp = Noise(folder / "noise_ramp.raw")
    rel = lambda density: [s / current ** 2 for s in density]  # noqa: E731
    ramp_own = lambda d: d.startswith("n.xrh.")  # noqa: E731

    def part(test):
        own_part = ramp.sum(lambda d: test(d) and ramp_own(d))
        shared_part = ramp.sum(lambda d: test(d) and not ramp_own(d))
        return math.hypot(model.own_charge_jitter(ramp.freqs, rel(own_part), charge),
                          model.shared_charge_jitter(ramp.freqs, rel(shared_part), charge, half_period))

    bias_own = part(ramp_own)
    bias_shared = part(lambda d: not ramp_own(d))
    bias = math.hypot(bias_own, bias_shared)
    resistors = part(lambda d: bool(_RESISTOR.search(d)))
    rdac = part(lambda d: d.startswith("n.xr.") and bool(_RESISTOR.search(d)))
    largest = [((part(lambda d, name=name: d == name) / bias) ** 2, name)
               for name in ramp.largest(5, lambda f: model.window_weight(f, charge))]

    # RESISTOR CHECK
    # fc_rdac's thermal noise at the bottom of the sweep, against 4kT/R raised by the loop
    # (IB = VGS1/R: a current i_n into R moves IB by i_n / (1 - k / (gm1 R))) and mirrored
    # into the ramp's source
    r_dac = v["v_rtop"] / v["i_r"]
    k = v["i_n1"] / v["i_r"]
    loop = 1 / (1 - k / (v["gm1"] * r_dac))
    expected = 4 * model.BOLTZMANN * kelvin / r_dac * (loop * current / v["i_r"]) ** 2
    rdac_thermal = ramp.sum(lambda g: g.startswith("n.xr.") and "thermal" in g, generators=True)[0]

    # RESET
    c_eff = abs(v["i_trip"]) / slope
    reset = model.reset_jitter(c_eff, kelvin, slope)

    cmp_total = math.hypot(cmp_own, cmp_shared)
    cmp_window = model.crossing_pair_jitter(vn_window, slope)
    return {
        "code": code,
        "period_jitter": model.total(cmp_total, bias, reset),
        "cmp_jitter": cmp_total,
        "cmp_own_jitter": cmp_own,
        "cmp_bias_jitter": cmp_shared,
        "bias_jitter": bias,
        "bias_own_jitter": bias_own,
        "bias_shared_jitter": bias_shared,
        "reset_jitter": reset,
        "vn_cmp": vn_cmp,
        "vn_cmp_own": vn_own,
        "period_jitter_window": model.total(cmp_window, bias, reset),
        "vn_cmp_window": vn_window,
        "cmp_bw_hz": v["bw_a_hz"],
        "cmp_c_bw_hz": v["bw_c_hz"],
        "td": v["td_s"],
        "cmp_band_hz": band,
        "trip_v": v["trip_v"],
        "slope": slope,
        "charge": charge,
        "half_period": half_period,
        "current": current,
        "c_eff": c_eff,
        "resistor_share": (resistors / bias) ** 2,
        "rdac_share": (rdac / bias) ** 2,
        "rdac_thermal": math.sqrt(rdac_thermal),
        "rdac_thermal_ratio": rdac_thermal / expected,
        "largest": largest,
    }


def model_code():
    """The corner's 32 MHz code, from the model's fit and search as in the trim bench."""
    from trim import fitted, search
    osc, _ = fitted(float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), name="jitter_model")
    return search(osc)[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        r = jitter_at(model_code(), folder)
    except (SimulationFailed, ValueError) as failure:
        print(f"jitter: {failure}", file=sys.stderr)
        sys.exit(1)
    ps = 1e12
    print("ramp current noise, largest shares: "
          + ", ".join(f"{name} {share:.3f}" for share, name in r["largest"]))
    if r["rdac_thermal"] == 0:
        print("note: the resistors of fc_rdac made no thermal noise in .noise, so the estimate lacks it")
    print(f"code = {r['code']}")
    print(f"period_jitter_ps = {r['period_jitter'] * ps:.3f}")
    print(f"cmp_jitter_ps = {r['cmp_jitter'] * ps:.3f}")
    print(f"cmp_own_jitter_ps = {r['cmp_own_jitter'] * ps:.3f}")
    print(f"cmp_bias_jitter_ps = {r['cmp_bias_jitter'] * ps:.3f}")
    print(f"bias_jitter_ps = {r['bias_jitter'] * ps:.3f}")
    print(f"bias_own_jitter_ps = {r['bias_own_jitter'] * ps:.3f}")
    print(f"bias_shared_jitter_ps = {r['bias_shared_jitter'] * ps:.3f}")
    print(f"reset_jitter_ps = {r['reset_jitter'] * ps:.3f}")
    print(f"vn_cmp_uv = {r['vn_cmp'] * 1e6:.2f}")
    print(f"vn_cmp_own_uv = {r['vn_cmp_own'] * 1e6:.2f}")
    print(f"cmp_bw_mhz = {r['cmp_bw_hz'] / 1e6:.3f}")
    print(f"cmp_c_bw_mhz = {r['cmp_c_bw_hz'] / 1e6:.3f}")
    print(f"cmp_td_ns = {r['td'] * 1e9:.3f}")
    print(f"vn_cmp_window_uv = {r['vn_cmp_window'] * 1e6:.2f}")
    print(f"period_jitter_window_ps = {r['period_jitter_window'] * ps:.3f}")
    print(f"cmp_band_mhz = {r['cmp_band_hz'] / 1e6:.3f}")
    print(f"trip_mv = {r['trip_v'] * 1e3:.2f}")
    print(f"slope_mv_per_ns = {r['slope'] * 1e-6:.3f}")
    print(f"charge_ns = {r['charge'] * 1e9:.3f}")
    print(f"half_period_ns = {r['half_period'] * 1e9:.3f}")
    print(f"ramp_current_ua = {r['current'] * 1e6:.4f}")
    print(f"c_eff_ff = {r['c_eff'] * 1e15:.2f}")
    print(f"resistor_noise_share = {r['resistor_share']:.4f}")
    print(f"rdac_noise_share = {r['rdac_share']:.4f}")
    print(f"rdac_thermal_pa_per_rthz = {r['rdac_thermal'] * 1e12:.4f}")
    print(f"rdac_thermal_ratio = {r['rdac_thermal_ratio']:.3f}")
    print("estimate = 1")


if __name__ == "__main__":
    main()

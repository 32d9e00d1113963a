"""drift bench: drift over -40..85 C and 1.08..1.32 V at a fixed code, one process corner.

The code is the model's 32 MHz code at 27 C, 1.2 V on the corner's process (the trim bench's
blocks and search); then the code is held and the whole oscillator is simulated at the 3 x 3
grid of temperatures and supplies. drift_pct is the largest |f / f(27 C, 1.2 V) - 1| on the
grid, in %, from the transistors (the row). From the same grid: supply_pushing_pct_per_v, the
largest slope of f over 1.08..1.32 V at any of the three temperatures, and
accuracy_over_range_pct, the largest |f / 32 MHz - 1| on the grid once the grid is scaled to
the 27 C, 1.2 V window at the trim bench's 50 ps step (trim error and drift together). Beside
them, the model's drift at the same code and grid: at each point the block benches at that
code give the ramp, the comparator and the hand-over path, and model_drift_pct is the largest
move of their sum, with the share of each part and of R alone. Exits non-zero when a window or
a block bench fails.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from model import blocks, fit  # noqa: E402
from trim import TARGET_MHZ, fitted, search  # noqa: E402
from window import window  # noqa: E402

TEMPS = (-40, 27, 85)
SUPPLIES = (1.08, 1.2, 1.32)
NOMINAL = (27, 1.2)
# The drift is a ratio of periods taken at one step, so the windows run at the coarser step
# of 200 ps (at tt, code 39, 27 C, 1.2 V the period there was 0.08 % short of its value at
# 20 ps).
STEP_PS = 200
WORKERS = 3  # ngspice runs at a time over the grid


def tag(temp, vdd):
    return f"t{temp}_v{vdd}".replace("-", "m").replace(".", "p")


def largest_move(freqs, nominal):
    """The largest |f / f(nominal) - 1| over a grid {(temp, vdd): f}, in %."""
    f0 = freqs[nominal]
    if not f0 > 0:
        raise ValueError(f"frequency {f0} at {nominal} is not positive")
    return max(abs(100 * (f / f0 - 1)) for f in freqs.values())


def pushing(freqs, nominal):
    """The largest |df/dV| / f(nominal) over the supplies at any one temperature, in %/V."""
    f0 = freqs[nominal]
    if not f0 > 0:
        raise ValueError(f"frequency {f0} at {nominal} is not positive")
    slopes = []
    for temp in sorted({t for t, _ in freqs}):
        row = sorted((vdd, f) for (t, vdd), f in freqs.items() if t == temp)
        if len(row) < 2:
            raise ValueError(f"fewer than two supplies at {temp} C")
        (v_lo, f_lo), (v_hi, f_hi) = row[0], row[-1]
        slopes.append(abs(100 * (f_hi - f_lo) / (v_hi - v_lo) / f0))
    return max(slopes)


def worst_error(freqs, nominal, f_nominal, target):
    """The largest |f / target - 1| in %, with the grid scaled so that its nominal point is
    f_nominal."""
    f0 = freqs[nominal]
    if not (f0 > 0 and f_nominal > 0 and target > 0):
        raise ValueError("frequencies and target must be positive")
    return max(abs(100 * (f * f_nominal / f0 / target - 1)) for f in freqs.values())


def model_parts(code, vdd, temp, name):
    """The model at one grid point from the block benches at the code: (R, BlockPoint)."""
    values = blocks.run([code], vdd, temp, name=name, light=True)
    r = values.get(f"r_ohm_c{code}")
    if r is None or not r > 0:
        raise fit.FitError(f"no R at code {code} in {name}")
    return r, fit.point(values, code)


def main():
    temp0, vdd0 = NOMINAL
    osc, _ = fitted(vdd0, temp0, name="drift_model")
    code, _, error, _ = search(osc)
    print(f"code = {code}")
    print(f"search_error = {int(error)}")

    # TRANSISTORS AND MODEL AT THE SAME CODE
    # Three ngspice runs at a time, one thread each: the grid's windows and block runs are
    # independent of each other (a block run holds two at once for a while).
    grid = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]

    def transistors(point):
        temp, vdd = point
        return window(code, vdd, temp, tstep_ps=STEP_PS, name=f"drift_{tag(temp, vdd)}")["freq_mhz"]

    def model(point):
        temp, vdd = point
        return model_parts(code, vdd, temp, f"drift_blocks_{tag(temp, vdd)}")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        nominal_run = pool.submit(window, code, vdd0, temp0, name="drift_nominal")
        freq_runs = [pool.submit(transistors, point) for point in grid]
        part_runs = [pool.submit(model, point) for point in grid]
        freqs = {point: run.result() for point, run in zip(grid, freq_runs)}
        parts = {point: run.result() for point, run in zip(grid, part_runs)}
        f_nominal = nominal_run.result()["freq_mhz"]

    f0 = freqs[NOMINAL]
    print(f"f0_mhz = {f0:.5f}")
    print(f"f0_fine_step_mhz = {f_nominal:.5f}")
    for (temp, vdd), f in freqs.items():
        print(f"freq_{tag(temp, vdd)}_mhz = {f:.5f}")

    r0, p0 = parts[NOMINAL]
    h0 = p0.period / 2
    model_freqs = {}
    for point, (r, p) in parts.items():
        model_freqs[point] = 1 / p.period
        shares = {
            "r": -(r / r0 - 1) * p0.t_ramp,
            "ramp": -(p.t_ramp - p0.t_ramp),
            "cmp": -(p.td_cmp - p0.td_cmp),
            "path": -(p.t_path_a + p.t_path_b - p0.t_path_a - p0.t_path_b) / 2,
        }
        print(f"model_drift_{tag(*point)}_pct = {100 * (p0.period / p.period - 1):.4f}")
        for name, share in shares.items():
            print(f"model_share_{name}_{tag(*point)}_pct = {100 * share / h0:.4f}")

    print(f"model_f0_mhz = {model_freqs[NOMINAL] / 1e6:.5f}")
    print(f"model_drift_pct = {largest_move(model_freqs, NOMINAL):.4f}")
    print(f"supply_pushing_pct_per_v = {pushing(freqs, NOMINAL):.4f}")
    print(f"accuracy_over_range_pct = {worst_error(freqs, NOMINAL, f_nominal, TARGET_MHZ):.4f}")
    print(f"drift_pct = {largest_move(freqs, NOMINAL):.4f}")


if __name__ == "__main__":
    main()

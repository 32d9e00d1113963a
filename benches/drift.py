"""drift bench: drift over -40..85 C and 1.08..1.32 V at a fixed code, one process corner.

The code is the model's 32 MHz code at 27 C, 1.2 V on the corner's process (the trim bench's
fit and search); then the code is held and the whole oscillator is simulated at the 3 x 3 grid
of temperatures and supplies. drift_pct is the largest |f / f(27 C, 1.2 V) - 1| on the grid,
in %, from the transistors (the row). Beside it, the model's drift at the same code and grid:
at each point the block benches give R(code), C_eff = t_ramp / R and td = td_cmp + t_path,
and model_drift_pct is the largest move of 1 / (2 (R C_eff + td)), with the share of each
part. Exits non-zero when a window or a block bench fails.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from model import blocks, fit  # noqa: E402
from model.search import nearest_code  # noqa: E402
from trim import TARGET_MHZ, fitted  # noqa: E402
from window import window  # noqa: E402

TEMPS = (-40, 27, 85)
SUPPLIES = (1.08, 1.2, 1.32)
NOMINAL = (27, 1.2)
# The drift is a ratio of periods taken at one step, so the windows run at the coarser step
# of 200 ps (at tt, code 39, 27 C, 1.2 V the period there was 0.08 % short of its value at
# 20 ps).
STEP_PS = 200


def tag(temp, vdd):
    return f"t{temp}_v{vdd}".replace("-", "m").replace(".", "p")


def largest_move(freqs, nominal):
    """The largest |f / f(nominal) - 1| over a grid {(temp, vdd): f}, in %."""
    f0 = freqs[nominal]
    if not f0 > 0:
        raise ValueError(f"frequency {f0} at {nominal} is not positive")
    return max(abs(100 * (f / f0 - 1)) for f in freqs.values())


def main():
    temp0, vdd0 = NOMINAL
    osc, _ = fitted(vdd0, temp0, name="drift_model")
    code, _, error, _ = nearest_code(lambda c: osc.frequency(c) / 1e6, TARGET_MHZ)
    print(f"code = {code}")
    print(f"search_error = {int(error)}")

    # TRANSISTORS AND MODEL AT THE SAME CODE
    # Two ngspice runs at a time, one thread each: the grid's windows and block runs are
    # independent of each other.
    grid = [(temp, vdd) for temp in TEMPS for vdd in SUPPLIES]

    def transistors(point):
        temp, vdd = point
        return window(code, vdd, temp, tstep_ps=STEP_PS, name=f"drift_{tag(temp, vdd)}")["freq_mhz"]

    def model(point):
        temp, vdd = point
        values = blocks.run([code], vdd, temp, name=f"drift_blocks_{tag(temp, vdd)}")
        r, half = fit.at_code(values, code)
        return r, half.t_ramp / r, half.td_cmp + half.t_path

    with ThreadPoolExecutor(max_workers=2) as pool:
        freq_runs = [pool.submit(transistors, point) for point in grid]
        part_runs = [pool.submit(model, point) for point in grid]
        freqs = {point: run.result() for point, run in zip(grid, freq_runs)}
        parts = {point: run.result() for point, run in zip(grid, part_runs)}

    f0 = freqs[NOMINAL]
    print(f"f0_mhz = {f0:.5f}")
    for (temp, vdd), f in freqs.items():
        print(f"freq_{tag(temp, vdd)}_mhz = {f:.5f}")

    r0, c0, td0 = parts[NOMINAL]
    model_f0 = 1 / (2 * (r0 * c0 + td0))
    model_freqs = {}
    for (temp, vdd), (r, c, td) in parts.items():
        f = 1 / (2 * (r * c + td))
        dev = 100 * (f / model_f0 - 1)
        model_freqs[temp, vdd] = f
        share_r = -100 * (r - r0) * c0 / (r0 * c0 + td0)
        share_c = -100 * r0 * (c - c0) / (r0 * c0 + td0)
        share_td = -100 * (td - td0) / (r0 * c0 + td0)
        print(f"model_drift_{tag(temp, vdd)}_pct = {dev:.4f}")
        print(f"model_share_r_{tag(temp, vdd)}_pct = {share_r:.4f}")
        print(f"model_share_c_eff_{tag(temp, vdd)}_pct = {share_c:.4f}")
        print(f"model_share_td_{tag(temp, vdd)}_pct = {share_td:.4f}")

    worst = largest_move(freqs, NOMINAL)
    print(f"model_f0_mhz = {model_f0 / 1e6:.5f}")
    print(f"model_drift_pct = {largest_move(model_freqs, NOMINAL):.4f}")
    print(f"drift_pct = {worst:.4f}")


if __name__ == "__main__":
    main()

"""trim bench: the model's 32 MHz code at one corner, and the transistors at that code.

One command a corner (design review R5): the model's block benches (model/blocks.py) at the
corner's process, supply and temperature, the fit (model/fit.py), the production search of
fc_trim_search on the model's frequencies (model/search.py), then one settled window of the
whole oscillator at the code that the model picked (benches/window.py). Prints, as
'name = number': code, model_freq_mhz, freq_mhz and freq_error_pct (the transistors),
model_error_pct (model against transistors at that code), power_uw, search_error (1 when the
target lies beyond the span), and the fitted parameters. Exits non-zero when a simulation or
the fit fails.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from model import blocks, fit  # noqa: E402
from model.search import nearest_code  # noqa: E402
from window import window  # noqa: E402

TARGET_MHZ = 32.0
FIT_CODES = (0, 63)  # the span's ends: the half-period is linear in R to 0.02 % between them


def fitted(vdd, temp, name="model"):
    """The model at a supply and temperature of the corner's process: (Oscillator, halves)."""
    return fit.fit(blocks.run(FIT_CODES, vdd, temp, name=name), FIT_CODES)


def print_model(osc, halves):
    print(f"r63_ohm = {osc.r_all_on:.1f}")
    for bit, seg in enumerate(osc.segments):
        print(f"segment{bit}_ohm = {seg:.1f}")
    print(f"c_eff_ff = {osc.c_eff * 1e15:.3f}")
    print(f"td_ns = {osc.td * 1e9:.4f}")
    for (code, _), half in sorted(halves.items()):
        print(f"half_c{code}_ns = {half.t_half * 1e9:.4f}")
        print(f"ramp_c{code}_ns = {half.t_ramp * 1e9:.4f}")
        print(f"td_cmp_c{code}_ns = {half.td_cmp * 1e9:.4f}")
        print(f"t_path_c{code}_ns = {half.t_path * 1e9:.4f}")
        print(f"trip_ratio_c{code} = {half.trip_ratio:.5f}")
        print(f"mirror_ratio_c{code} = {half.mirror_ratio:.5f}")
        print(f"c_ramp_c{code}_ff = {half.c_ramp * 1e15:.2f}")


def trimmed(prefix):
    """Model search at the corner, then the transistors: (code, window run, model MHz, error, seen)."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    osc, halves = fitted(vdd, temp, name=f"{prefix}_model")
    print_model(osc, halves)
    code, _, error, seen = nearest_code(lambda c: osc.frequency(c) / 1e6, TARGET_MHZ)
    for c in seen:
        print(f"model window code {c}: {seen[c]:.4f} MHz")
    run = window(code, vdd, temp, name=f"{prefix}_code{code}")
    return code, run, osc.frequency(code) / 1e6, error, seen


def main():
    code, run, model_mhz, error, seen = trimmed("trim")
    freq = run["freq_mhz"]
    print(f"code = {code}")
    print(f"model_freq_mhz = {model_mhz:.5f}")
    print(f"freq_mhz = {freq:.5f}")
    print(f"freq_error_pct = {100 * (freq / TARGET_MHZ - 1):.4f}")
    print(f"model_error_pct = {100 * (model_mhz / freq - 1):.4f}")
    print(f"power_uw = {run['power_uw']:.3f}")
    print(f"search_error = {int(error)}")
    print(f"windows = {len(seen)}")


if __name__ == "__main__":
    main()

"""trim bench: the model's 32 MHz code at one corner, and the transistors at that code.

One command a corner: the model's block benches (model/blocks.py) at codes 0, 32 and 63 at
the corner's process, supply and temperature, the model composed from them (model/fit.py),
the production search of fc_trim_search on the model's counts (model/search.py), then a
settled window of the whole oscillator at the model's code and at codes 0 and 63
(benches/window.py), none of which the model has seen. Prints, as 'name = number': code,
model_freq_mhz, freq_mhz and freq_error_pct (the transistors), model_error_pct (model against
transistors at that code) and model_error_c0_pct, model_error_c63_pct, power_uw,
search_error, and the blocks' figures. Exits non-zero when a simulation or the model fails.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from model import blocks, fit  # noqa: E402
from model.search import nearest_code  # noqa: E402
from window import window  # noqa: E402

TARGET_MHZ = 32.0
BLOCK_CODES = (0, 32, 63)  # the span's ends and its centre
END_CODES = (0, 63)

# PRODUCTION SEARCH
# fc_trim_search counts CLK cycles in a window of reference cycles; the datasheet's setting.
REFERENCE_HZ = 4e6
WINDOW_CYCLES = 256
TARGET_COUNT = round(TARGET_MHZ * 1e6 * WINDOW_CYCLES / REFERENCE_HZ)


def count(frequency_hz):
    """CLK cycles that a window holds: whole cycles, as the counter takes them."""
    return int(frequency_hz * WINDOW_CYCLES / REFERENCE_HZ)


def fitted(vdd, temp, name="model", codes=BLOCK_CODES, ranges=(0,)):
    """The model at a supply and temperature of the corner's process: (Oscillator, {code: Bias})."""
    return fit.fit(blocks.run(codes, vdd, temp, ranges=ranges, name=name), codes, ranges)


def search(osc):
    """The search of fc_trim_search on the model's counts: (code, count, error, seen)."""
    return nearest_code(lambda c: count(osc.frequency(c)), TARGET_COUNT)


def print_model(osc, dc, low=False):
    print(f"r63_ohm = {osc.r_all_on:.1f}")
    for bit, seg in enumerate(osc.segments):
        print(f"segment{bit}_ohm = {seg:.1f}")
    for code, bias in sorted(dc.items()):
        print(f"v_rtop_c{code}_mv = {bias.v_rtop * 1e3:.2f}")
        print(f"ib_c{code}_ua = {bias.ib * 1e6:.4f}")
        print(f"trip_ratio_c{code} = {bias.trip_ratio:.5f}")
        print(f"mirror_ratio_c{code} = {bias.mirror_ratio:.5f}")
        print(f"first_order_ramp_c{code}_ns = {bias.first_order_ramp * 1e9:.4f}")
    print(f"c_ramp_ff = {next(iter(dc.values())).c_ramp * 1e15:.2f}")
    for rng, points in (("", osc.high), ("low_", osc.low if low else ())):
        for p in points:
            print(f"{rng}ramp_c{p.code}_ns = {p.t_ramp * 1e9:.4f}")
            print(f"{rng}td_cmp_c{p.code}_ns = {p.td_cmp * 1e9:.4f}")
            print(f"{rng}path_a_c{p.code}_ns = {p.t_path_a * 1e9:.4f}")
            print(f"{rng}path_b_c{p.code}_ns = {p.t_path_b * 1e9:.4f}")


def trimmed(prefix, ends=False):
    """Model search at the corner, then the transistors at its code (and at the code ends).

    Returns (code, {code: window run}, osc, error, seen).
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    osc, dc = fitted(vdd, temp, name=f"{prefix}_model")
    print_model(osc, dc)
    code, _, error, seen = search(osc)
    for c in seen:
        print(f"model window code {c}: {seen[c]} counts")
    codes = sorted({code, *(END_CODES if ends else ())})
    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        runs = {c: pool.submit(window, c, vdd, temp, name=f"{prefix}_code{c}") for c in codes}
        runs = {c: run.result() for c, run in runs.items()}
    return code, runs, osc, error, seen


def model_error(osc, code, run):
    return 100 * (osc.frequency(code) / (run["freq_mhz"] * 1e6) - 1)


def main():
    code, runs, osc, error, seen = trimmed("trim", ends=True)
    freq = runs[code]["freq_mhz"]
    for end in END_CODES:
        print(f"freq_c{end}_mhz = {runs[end]['freq_mhz']:.5f}")
        print(f"model_freq_c{end}_mhz = {osc.frequency(end) / 1e6:.5f}")
        print(f"model_error_c{end}_pct = {model_error(osc, end, runs[end]):.4f}")
    print(f"code = {code}")
    print(f"model_freq_mhz = {osc.frequency(code) / 1e6:.5f}")
    print(f"freq_mhz = {freq:.5f}")
    print(f"freq_error_pct = {100 * (freq / TARGET_MHZ - 1):.4f}")
    print(f"model_error_pct = {model_error(osc, code, runs[code]):.4f}")
    print(f"power_uw = {runs[code]['power_uw']:.3f}")
    print(f"search_error = {int(error)}")
    print(f"windows = {len(seen)}")


if __name__ == "__main__":
    main()

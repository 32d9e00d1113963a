"""model_ranges bench: the model of both ranges at one corner, for the datasheet (no row).

Fits the model at the corner's process, supply and temperature from its block benches with
the 8 MHz range too (model/blocks.py, model/fit.py), and prints its parameters as
'name = number': those of the trim bench, c_eff_low_ff, td_low_ns and t_replica_ns, and the
frequency of both ranges and their ratio error (f_high / 4 f_low - 1) at codes 0, 32 and 63.
Exits non-zero when a block bench or the fit fails.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from model import blocks, fit  # noqa: E402
from trim import FIT_CODES, print_model  # noqa: E402


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    values = blocks.run(FIT_CODES, vdd, temp, ranges=(0, 1), name="model_ranges")
    osc, halves = fit.fit(values, FIT_CODES, low=True)
    print_model(osc, {k: v for k, v in halves.items() if not k[1]})
    print(f"c_eff_low_ff = {osc.c_eff_low * 1e15:.3f}")
    print(f"td_low_ns = {osc.td_low * 1e9:.4f}")
    print(f"t_replica_ns = {osc.t_replica * 1e9:.4f}")
    for code in (0, 32, 63):
        high, low = osc.frequency(code), osc.frequency(code, low=True)
        print(f"freq_c{code}_mhz = {high / 1e6:.5f}")
        print(f"freq_low_c{code}_mhz = {low / 1e6:.5f}")
        print(f"ratio_error_c{code}_pct = {100 * (high / (4 * low) - 1):.4f}")


if __name__ == "__main__":
    main()

"""model_ranges bench: the model of both ranges at one corner, for the datasheet (no row).

The block benches of the trim bench at codes 0, 32 and 63 in both ranges (model/blocks.py,
model/fit.py), and, as 'name = number', the blocks' figures of both ranges and the frequency of
both ranges and their ratio error (f_high / 4 f_low - 1) at every eighth code and at 63. Exits
non-zero when a block bench or the model fails.
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from trim import fitted, print_model  # noqa: E402


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    osc, dc = fitted(vdd, temp, name="model_ranges", ranges=(0, 1))
    print_model(osc, dc, low=True)
    for code in (*range(0, 64, 8), 63):
        high, low = osc.frequency(code), osc.frequency(code, low=True)
        print(f"freq_c{code}_mhz = {high / 1e6:.5f}")
        print(f"freq_low_c{code}_mhz = {low / 1e6:.5f}")
        print(f"ratio_error_c{code}_pct = {100 * (high / (4 * low) - 1):.4f}")


if __name__ == "__main__":
    main()

"""drift bench: drift over -40..85 C and 1.08..1.32 V at a fixed code, one process corner.

The code is the nearest 32 MHz code found at 27 C, 1.2 V on the corner's process (a
transistor search stands in for the model's, as in the trim bench); then the code is held
and the oscillator is simulated at the 3 x 3 grid of temperatures and supplies. drift_pct is
the largest |f / f(27 C, 1.2 V) - 1| on the grid, in %. Exits non-zero when a window fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from window import window  # noqa: E402
from search import nearest_code  # noqa: E402

TARGET_MHZ = 32.0
TEMPS = (-40, 27, 85)
SUPPLIES = (1.08, 1.2, 1.32)


def main():
    def measure(code):
        return window(code, 1.2, 27, name=f"drift_search_code{code}")["freq_mhz"]

    code, f0, _, _ = nearest_code(measure, TARGET_MHZ)
    print(f"code = {code}")
    print(f"f0_mhz = {f0:.5f}")
    worst = 0.0
    for temp in TEMPS:
        for vdd in SUPPLIES:
            if (temp, vdd) == (27, 1.2):
                f = f0
            else:
                f = window(code, vdd, temp, name=f"drift_t{temp}_v{vdd}")["freq_mhz"]
            dev = 100 * (f / f0 - 1)
            worst = max(worst, abs(dev))
            print(f"grid {temp} C {vdd} V: {f:.5f} MHz, {dev:+.4f} %")
    print(f"drift_pct = {worst:.4f}")


if __name__ == "__main__":
    main()

"""trim bench: the trimmed 32 MHz code at one corner, and the transistors at that code.

The model is not built yet, so a transistor search stands in for the model's search (as the
README says): the seven-window nearest-code search of benches/search.py, each window a settled
whole-oscillator transient (benches/window.py) at the corner's process, supply and
temperature. Prints code, freq_mhz, freq_error_pct, power_uw (and search_error, 1 when the
target lies beyond the span) as 'name = number'. Exits non-zero when a window fails.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from window import window  # noqa: E402
from search import nearest_code  # noqa: E402

TARGET_MHZ = 32.0


def trimmed(prefix):
    """Searches the nearest code at the corner; returns (code, run at that code, error, seen)."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    runs = {}

    def measure(code):
        runs[code] = window(code, vdd, temp, name=f"{prefix}_code{code}")
        return runs[code]["freq_mhz"]

    code, _, error, seen = nearest_code(measure, TARGET_MHZ)
    return code, runs[code], error, seen


def main():
    code, run, error, seen = trimmed("trim")
    freq = run["freq_mhz"]
    for c in sorted(seen):
        print(f"window code {c}: {seen[c]:.4f} MHz")
    print(f"code = {code}")
    print(f"freq_mhz = {freq:.5f}")
    print(f"freq_error_pct = {100 * (freq / TARGET_MHZ - 1):.4f}")
    print(f"power_uw = {run['power_uw']:.3f}")
    print(f"search_error = {int(error)}")
    print(f"windows = {len(seen)}")


if __name__ == "__main__":
    main()

"""power bench: supply power of the whole oscillator at 32 MHz (row power, typical corner).

Runs the trim bench's steps (benches/trim.py: model fit and search, then the transistors at
the model's code) and prints the supply power over the measured periods at that code, with
the code and its frequency, as 'name = number'. The supply current is the whole fc_osc's,
CLK driving the standard 50 fF load.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from trim import TARGET_MHZ, trimmed  # noqa: E402


def main():
    code, runs, _, error, _ = trimmed("power")
    run = runs[code]
    print(f"code = {code}")
    print(f"freq_mhz = {run['freq_mhz']:.5f}")
    print(f"idd_ua = {run['idd_ua']:.3f}")
    print(f"power_uw = {run['power_uw']:.3f}")
    print(f"search_error = {int(error)}")
    if error:
        sys.exit(f"the search found no code within one step of {TARGET_MHZ} MHz")


if __name__ == "__main__":
    main()

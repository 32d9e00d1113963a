"""After the startup or powerup deck: periods from CLK's rising edges, hand-overs, settling.

Reads $SIGNOFF_DIR/startup_clk.dat (time, v(clk)) and the corner's supply. Prints
handovers (CLK edges after enable, each edge one hand-over of the latch), settle_us (time
from enable to the rising edge from which every later period is within 1 % of the settled
period, the mean of the last five), the settled frequency and settled_scatter_pct, the
largest departure of the last 20 periods from the settled one. Fewer than three
hand-overs or fewer than 20 periods exit 1: a check that can't run fails.
With FC_FINE_SETTLE=1 (the startup_fine bench) it also prints settle_0p1_us, the same
within 0.1 %, and exits 1 when the scatter is over half of that band, where the run's step
and not the circuit would set the figure.
With FC_COUNT_ONLY=1 (the powerup bench) it prints only handovers and exits 0 whatever the
count: there the row powerup_handovers (at least three) judges it, so that a count of zero
is a failed row, not a run that gave no value.
"""
import os
import sys

import numpy as np

from crossings import crossings

T_ENABLE = float(os.environ.get("FC_T_ENABLE_NS", "50")) * 1e-9
COUNT_ONLY = os.environ.get("FC_COUNT_ONLY") == "1"
FINE = os.environ.get("FC_FINE_SETTLE") == "1"
SETTLED_PERIODS = 5
SCATTER_PERIODS = 20
FINE_TOLERANCE = 0.001


def settle_time(rise, periods, settled, tolerance):
    """Time of the rising edge from which every later period is within tolerance of settled."""
    bad = np.where(np.abs(periods / settled - 1) > tolerance)[0]
    return rise[bad[-1] + 1] if len(bad) else rise[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = np.loadtxt(os.path.join(folder, "startup_clk.dat"), ndmin=2)
    t, v = data[:, 0], data[:, 1]
    rise = crossings(t, v, vdd / 2, True)
    fall = crossings(t, v, vdd / 2, False)
    rise, fall = rise[rise > T_ENABLE], fall[fall > T_ENABLE]
    handovers = len(rise) + len(fall)
    print(f"handovers = {handovers}")
    if COUNT_ONLY:
        return
    if handovers < 3:
        print("fewer than three hand-overs after enable: the oscillator did not start", file=sys.stderr)
        sys.exit(1)
    periods = np.diff(rise)
    if len(periods) < SCATTER_PERIODS:
        print(f"only {len(periods)} periods: too few to judge settling", file=sys.stderr)
        sys.exit(1)
    settled = periods[-SETTLED_PERIODS:].mean()
    scatter = np.abs(periods[-SCATTER_PERIODS:] / settled - 1).max()
    print(f"settled_freq_mhz = {1e-6 / settled:.4f}")
    print(f"first_edge_us = {(rise[0] - T_ENABLE) * 1e6:.4f}")
    print(f"settle_us = {(settle_time(rise, periods, settled, 0.01) - T_ENABLE) * 1e6:.4f}")
    print(f"settled_scatter_pct = {scatter * 100:.4f}")
    if not FINE:
        return
    if scatter > FINE_TOLERANCE / 2:
        print(f"the last {SCATTER_PERIODS} periods scatter by {scatter * 100:.4f} %, over half of "
              "the 0.1 % band: the run does not resolve settle_0p1_us", file=sys.stderr)
        sys.exit(1)
    print(f"settle_0p1_us = {(settle_time(rise, periods, settled, FINE_TOLERANCE) - T_ENABLE) * 1e6:.4f}")


if __name__ == "__main__":
    main()

"""After the clk_out deck: CLK's duty cycle and edges in each range, and the current with EN low.

Reads from $SIGNOFF_DIR the files that ngspice's wrdata writes with wr_vecnames (a line of
names, then a time column before each vector), and the corner's supply $SIGNOFF_VDD.

- clk_high.dat and clk_low.dat hold v(clk) from a settled start. Periods run from one
  rising edge at VDD/2 to the next. The first two are left out and the next four are
  measured: the duty cycle is the high time over the period (mean of the four), rise and
  fall are the 10-90 % times of the edges within them (the slowest of each).
- idle_high.dat and idle_low.dat hold v(en), v(clk) and i(vd) of a run in which EN falls
  once. CLK must stay below 10 % of VDD from 10 ns after EN falls. The supply current is
  averaged over the last two 5 us windows of the run, which must begin at least 5 us after
  EN falls and agree within 1 % (or 5 pA), else the block has not settled.
- idle_high_nodes.dat and idle_low_nodes.dat hold every vector of those runs on a grid. The
  largest move of a node voltage over the last window is printed as idle_node_move_*_mv.

Prints the figures as 'name = number'; idle_current_na is the larger of the two ranges.
Exits 1 on a missing or garbled file or a figure that can't be taken.
"""
import os
import sys

import numpy as np

from crossings import crossings

SKIP_PERIODS = 2
MEASURED_PERIODS = 4
LOW, HIGH = 0.1, 0.9
EN_GUARD_S = 10e-9
IDLE_WINDOW_S = 5e-6
IDLE_TOLERANCE = 0.01
IDLE_FLOOR_A = 5e-12
MIN_NODES = 20


class DataError(Exception):
    pass


def load(path, names):
    """(time, {name: column}) from a wrdata file with a header line; names must all be there."""
    try:
        with open(path) as f:
            header = f.readline().split()
            data = np.loadtxt(f, ndmin=2)
    except (OSError, ValueError) as error:
        raise DataError(f"cannot read {path}: {error}") from None
    if len(header) < 2 or len(header) % 2 or header[::2] != ["time"] * (len(header) // 2):
        raise DataError(f"{path}: the first line is not a wrdata header (time, name, time, name ...)")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise DataError(f"{path}: {data.shape[1]} columns in {data.shape[0]} rows under "
                        f"{len(header)} names")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: values that are not numbers")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0) or np.any(data[:, 0::2] != t[:, None]):
        raise DataError(f"{path}: time columns that do not rise together")
    columns = {name: data[:, 2 * k + 1] for k, name in enumerate(header[1::2])}
    missing = [name for name in names if name not in columns]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)} among {', '.join(header[1::2])}")
    return t, columns


def clock(t, clk, vdd):
    """Period (s), duty cycle, slowest rise and fall (s) over the measured periods."""
    rise = crossings(t, clk, vdd / 2, True)
    fall = crossings(t, clk, vdd / 2, False)
    if len(rise) < SKIP_PERIODS + MEASURED_PERIODS + 1:
        raise DataError(f"{len(rise)} rising edges of CLK: want {SKIP_PERIODS + MEASURED_PERIODS + 1}")
    rise_low, rise_high = crossings(t, clk, LOW * vdd, True), crossings(t, clk, HIGH * vdd, True)
    fall_high, fall_low = crossings(t, clk, HIGH * vdd, False), crossings(t, clk, LOW * vdd, False)
    duties, rises, falls = [], [], []
    for start, end in zip(rise[SKIP_PERIODS:], rise[SKIP_PERIODS + 1:SKIP_PERIODS + MEASURED_PERIODS + 1]):
        inside = fall[(fall > start) & (fall < end)]
        if len(inside) != 1:
            raise DataError(f"{len(inside)} falling edges of CLK between rising edges at "
                            f"{start * 1e9:.3f} and {end * 1e9:.3f} ns")
        middle = inside[0]
        duties.append((middle - start) / (end - start))
        before = fall[fall < start]
        rises.append(edge_time(rise_low, rise_high, start, before[-1] if len(before) else None, middle))
        falls.append(edge_time(fall_high, fall_low, middle, start, end))
    period = (rise[SKIP_PERIODS + MEASURED_PERIODS] - rise[SKIP_PERIODS]) / MEASURED_PERIODS
    return period, float(np.mean(duties)), max(rises), max(falls)


def edge_time(begins, ends, centre, after, before):
    """From the last begin crossing before centre to the first end crossing after it.

    Both must lie between the neighbouring mid-level edges (after, before), where given,
    or the edge did not swing through 10 and 90 % of VDD.
    """
    begin, end = begins[begins <= centre], ends[ends >= centre]
    if not len(begin) or not len(end):
        raise DataError(f"the CLK edge at {centre * 1e9:.3f} ns does not cross 10 % and 90 % of VDD")
    begin, end = begin[-1], end[0]
    if (after is not None and begin <= after) or (before is not None and end >= before):
        raise DataError(f"the CLK edge at {centre * 1e9:.3f} ns does not cross 10 % and 90 % of VDD")
    return end - begin


def window_mean(t, y, start, stop):
    """Mean of y over the simulator's own points within [start, stop], trapezoidal.

    The supply current rings from point to point under the trapezoidal rule (about 5 uA
    against a few nA at tt), which each pair of points cancels. A value interpolated at a
    window's edge would not, so the window ends at points.
    """
    inside = (t >= start) & (t <= stop)
    times, values = t[inside], y[inside]
    if len(times) < 2 or times[-1] - times[0] < 0.9 * (stop - start):
        raise DataError(f"too few points between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (times[-1] - times[0]))


def idle(t, en, clk, current, vdd):
    """Supply current (A) in the last window and in the one before, after EN falls once."""
    if len(crossings(t, en, vdd / 2, True)):
        raise DataError("EN rises in the idle run")
    falls = crossings(t, en, vdd / 2, False)
    if len(falls) != 1:
        raise DataError(f"EN falls {len(falls)} times in the idle run: want once")
    off = falls[0]
    if np.max(clk[t >= off + EN_GUARD_S], initial=0.0) > LOW * vdd or t[-1] <= off + EN_GUARD_S:
        raise DataError(f"CLK is not held low from {EN_GUARD_S * 1e9:.0f} ns after EN falls")
    end = t[-1]
    if end - 2 * IDLE_WINDOW_S < off + IDLE_WINDOW_S:
        raise DataError(f"{(end - off) * 1e6:.2f} us after EN falls: want "
                        f"{3 * IDLE_WINDOW_S * 1e6:.0f} us for the two windows")
    first = window_mean(t, current, end - 2 * IDLE_WINDOW_S, end - IDLE_WINDOW_S)
    last = window_mean(t, current, end - IDLE_WINDOW_S, end)
    if abs(last - first) > max(IDLE_TOLERANCE * abs(last), IDLE_FLOOR_A):
        raise DataError(f"the supply current moved from {first * 1e9:.4f} to {last * 1e9:.4f} nA "
                        "between the last two windows: not settled")
    return last, first


def node_move(t, columns, end):
    """Largest change of a node voltage over the last window of a run that ended at end (V)."""
    nodes = [name for name in columns if "#" not in name]
    if len(nodes) < MIN_NODES:
        raise DataError(f"{len(nodes)} node voltages: want every node (at least {MIN_NODES})")
    if abs(t[-1] - end) > 1e-12:
        raise DataError(f"the node grid ends at {t[-1] * 1e6:.4f} us, the run at {end * 1e6:.4f} us")
    start = t[-1] - IDLE_WINDOW_S
    if start < t[0]:
        raise DataError("the node grid is shorter than a window")
    return max(abs(columns[name][-1] - np.interp(start, t, columns[name])) for name in nodes)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = {}
        currents = []
        for label in ("high", "low"):
            t, columns = load(os.path.join(folder, f"clk_{label}.dat"), ["v(clk)"])
            period, duty, rise, fall = clock(t, columns["v(clk)"], vdd)
            figures[f"freq_{label}_mhz"] = 1e-6 / period
            figures[f"duty_{label}_pct"] = 100 * duty
            figures[f"rise_{label}_ps"] = 1e12 * rise
            figures[f"fall_{label}_ps"] = 1e12 * fall

            t, columns = load(os.path.join(folder, f"idle_{label}.dat"), ["v(en)", "v(clk)", "i(vd)"])
            end = t[-1]
            last, first = idle(t, columns["v(en)"], columns["v(clk)"], -columns["i(vd)"], vdd)
            currents.append(last)
            figures[f"idle_current_{label}_na"] = 1e9 * last
            figures[f"idle_change_{label}_pct"] = 100 * (last / first - 1) if first else 0.0

            t, columns = load(os.path.join(folder, f"idle_{label}_nodes.dat"), [])
            figures[f"idle_node_move_{label}_mv"] = 1e3 * node_move(t, columns, end)
        figures["idle_current_na"] = 1e9 * max(currents)
    except (DataError, KeyError, ValueError) as error:
        print(f"clk_out_post: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

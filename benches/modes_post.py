"""After the modes deck: runts, stops, resumed EN pulses and the settling after each change.

Reads $SIGNOFF_DIR/modes_pins.dat, as ngspice's wrdata writes v(clk), v(en), v(rng) and
the trim code (a time column before each), and the corner's supply $SIGNOFF_VDD. Edges are
taken at VDD/2. A change is an EN rising edge (the end of an EN pulse), a RANGE edge or a
change of the code; changes of the code within 1 ns are one change.

- A segment runs from one change to the next (to the EN falling edge before a pulse, or to
  the end). Its settled period is the mean of its last five periods, rising edge to rising
  edge, and its settling time is the time from the change to the rising edge from which
  every later period of the segment is within 1 % of that. A segment with fewer than six
  periods has not settled: its settling time is its whole length.
- A half-period is the time between two CLK edges. EN low holds CLK low, so those that
  overlap an EN pulse, or end within 2 ns of its rising edge, are left out. A runt is a
  half-period shorter than 40 % of the reference, half the settled period of the last
  high-range segment that settled (the deck ends in the high range at the running code).
- A stop is a gap between CLK edges, from an EN rising edge to the next CLK edge, or from
  the last edge to the end, longer than four times the longer settled half-period of the
  segments it starts and ends in. The bias's restart after EN stretches the first
  half-periods to about twice their settled length, which is no stop.
- An EN pulse has resumed when CLK makes at least three edges after EN rises, within its
  segment.

Every change that the deck makes must be there ($FC_MODES_CHANGES, from each modes bench's
post line; by default all six of the three decks together: the EN pulses of 5 ns and 200 ns,
both RANGE edges and the steps to codes 63 and 0), and each RANGE edge
must fall between 20 % and 80 % of a half-period after the last CLK edge, or the bench has
not tested what it is for.

Prints runts, stops, resumed, settle_us (the worst), then each change's settle_<change>_us
and the figures behind them, as 'name = number'. Exits 1 on a missing or garbled file, a
missing change, a RANGE edge outside mid-ramp or a figure that can't be taken.
"""
import os
import sys

import numpy as np

from crossings import crossings

SETTLE_TOLERANCE = 0.01
TAIL_PERIODS = 5
RUNT_SHARE = 0.4
EN_GUARD_S = 2e-9
MERGE_S = 1e-9
STOP_HALVES = 4
MID_RAMP = (0.2, 0.8)
DECK_CHANGES = "en_5ns en_200ns range_low range_high trim_63 trim_0"


class DataError(Exception):
    pass


def load(path):
    """(t, clk, en, rng, code) from a wrdata file of four vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DataError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 8:
        raise DataError(f"{path}: want 8 columns (time, value for clk, en, rng, code), "
                        f"got {data.shape[1]} in {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: values that are not numbers")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0) or np.any(data[:, 2::2] != t[:, None]):
        raise DataError(f"{path}: time columns that do not rise together")
    return t, data[:, 1], data[:, 3], data[:, 5], np.rint(data[:, 7]).astype(int)


def changes_of(t, en, rng, code, level):
    """[(time, name)] of the changes, and the EN pulses as [(fall, rise)]."""
    changes = []
    falls = crossings(t, en, level, False)
    rises = crossings(t, en, level, True)
    pulses = []
    for fall in falls:
        after = rises[rises > fall]
        if len(after) == 0:
            raise DataError(f"EN falls at {fall * 1e6:.4f} us and never rises again")
        pulses.append((fall, after[0]))
        changes.append((after[0], f"en_{round((after[0] - fall) * 1e9):d}ns"))
    for edge in crossings(t, rng, level, True):
        changes.append((edge, "range_low"))
    for edge in crossings(t, rng, level, False):
        changes.append((edge, "range_high"))
    steps = np.where(code[1:] != code[:-1])[0] + 1
    start = None
    for k, i in enumerate(steps):
        if start is None:
            start = i
        if k + 1 == len(steps) or t[steps[k + 1]] - t[start] > MERGE_S:
            changes.append((t[start], f"trim_{code[i]}"))
            start = None
    changes.sort()
    names = [name for _, name in changes]
    for k, (time, name) in enumerate(changes):
        if names.count(name) > 1:
            changes[k] = (time, f"{name}_{names[:k].count(name) + 1}")
    return changes, pulses, names


def settling(rise, start, end):
    """(settled period or None, settling time from start) of the rising edges in (start, end)."""
    edges = rise[(rise > start) & (rise < end)]
    periods = np.diff(edges)
    if len(periods) < TAIL_PERIODS + 1:
        return None, end - start
    settled = periods[-TAIL_PERIODS:].mean()
    bad = np.where(np.abs(periods / settled - 1) > SETTLE_TOLERANCE)[0]
    first = edges[bad[-1] + 1] if len(bad) else edges[0]
    return settled, first - start


def analyse(t, clk, en, rng, code, vdd, expected=()):
    level = vdd / 2
    rise = crossings(t, clk, level, True)
    fall = crossings(t, clk, level, False)
    edges = np.sort(np.concatenate([rise, fall]))
    changes, pulses, names = changes_of(t, en, rng, code, level)
    if not changes:
        raise DataError("no change of TRIM, EN or RANGE in the run")
    missing = [name for name in expected if name not in names]
    if missing:
        raise DataError(f"changes missing from the run: {', '.join(missing)} (found: {', '.join(names)})")

    # segments: (start, end, name); the first one, before any change, has no name
    starts = [t[0]] + [time for time, _ in changes]
    segment_names = [None] + [name for _, name in changes]
    ends = []
    for k, start in enumerate(starts):
        end = starts[k + 1] if k + 1 < len(starts) else t[-1]
        for fall_en, _ in pulses:
            if start < fall_en < end:
                end = fall_en
        ends.append(end)
    segments = []
    for start, end, name in zip(starts, ends, segment_names):
        settled, settle = settling(rise, start, end)
        low_range = np.interp((start + end) / 2, t, rng) > level
        segments.append({"start": start, "end": end, "name": name, "settled": settled,
                         "settle": settle, "low_range": low_range})
    high = [segment["settled"] for segment in segments if segment["settled"] and not segment["low_range"]]
    if not high:
        raise DataError("no high-range segment has enough periods to give the reference half-period")
    reference = high[-1] / 2

    def cut_by_en(start, stop):
        return any((start < rise_en and stop > fall_en) or fall_en <= stop <= rise_en + EN_GUARD_S
                   for fall_en, rise_en in pulses)

    def segment_at(time):
        for segment in reversed(segments):
            if segment["start"] <= time:
                return segment
        return segments[0]

    def half_of(segment):
        return segment["settled"] / 2 if segment["settled"] else reference

    def too_long(start, stop):
        return stop - start > STOP_HALVES * max(half_of(segment_at(start)), half_of(segment_at(stop)))

    halves = [(a, b) for a, b in zip(edges[:-1], edges[1:]) if not cut_by_en(a, b)]
    if not halves:
        raise DataError("no CLK half-period outside the EN pulses")
    runts = [b - a for a, b in halves if b - a < RUNT_SHARE * reference]
    stops = int(sum(bool(too_long(a, b)) for a, b in halves))
    for _, rise_en in pulses:
        after = edges[edges > rise_en]
        if len(after) and too_long(rise_en, after[0]):
            stops += 1
    if len(edges) == 0 or t[-1] - edges[-1] > STOP_HALVES * half_of(segments[-1]):
        stops += 1

    resumed = 0
    for _, rise_en in pulses:
        segment = segment_at(rise_en)
        if np.count_nonzero((edges > rise_en) & (edges < segment["end"])) >= 3:
            resumed += 1

    figures = {
        "runts": len(runts),
        "stops": stops,
        "resumed": resumed,
        "en_pulses": len(pulses),
        "settle_us": max(s["settle"] for s in segments[1:]) * 1e6,
        "half_period_min_ns": min(b - a for a, b in halves) * 1e9,
        "reference_half_period_ns": reference * 1e9,
    }
    for segment in segments[1:]:
        figures[f"settle_{segment['name']}_us"] = segment["settle"] * 1e6
        if segment["settled"]:
            figures[f"freq_{segment['name']}_mhz"] = 1e-6 / segment["settled"]

    # RANGE edges: the phase in the half-period in progress, from the period before it
    for time, name in changes:
        if not name.startswith("range"):
            continue
        before = edges[edges < time]
        if len(before) < 3:
            raise DataError(f"{name} at {time * 1e6:.4f} us: fewer than three CLK edges before it")
        phase = (time - before[-1]) / ((before[-1] - before[-3]) / 2)
        if not MID_RAMP[0] <= phase <= MID_RAMP[1]:
            raise DataError(f"{name} at {time * 1e6:.4f} us falls at {phase:.2f} of the half-period, "
                            "not in mid-ramp")
        figures[f"phase_{name}"] = phase
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    expected = os.environ.get("FC_MODES_CHANGES", DECK_CHANGES).split()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        figures = analyse(*load(os.path.join(folder, "modes_pins.dat")), vdd, expected)
    except (DataError, KeyError, ValueError) as error:
        print(f"modes_post: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()

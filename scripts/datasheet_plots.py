"""The datasheet's curves (doc/datasheet_*.png) from a sign-off run and the model_ranges runs.

Usage: python3 scripts/datasheet_plots.py [--run build/signoff/fusee_clock/spec]
       [--ranges build/datasheet] [--out doc]
Reads the 'name = number' lines of the benches' logs in the run folders: trim and span
(frequency against code), drift (frequency against temperature and supply at the fixed
code), range (8 MHz ratio at codes 0 and 63) and model_ranges (the model of both ranges).
A log or figure that is missing stops the script.
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.oscillator import BlockPoint, Oscillator  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "k", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
TEMPS = (-40, 27, 85)
SUPPLIES = (1.08, 1.2, 1.32)
_VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def figures(path):
    if not path.is_file():
        sys.exit(f"missing log {path}")
    return {k: float(v) for k, v in _VALUE.findall(path.read_text())}


def need(values, key, path):
    if key not in values:
        sys.exit(f"figure {key} missing in {path}")
    return values[key]


def oscillator(values, path, low=False):
    """The model as the bench printed it: R63, the segments and the blocks' figures."""
    get = lambda key: need(values, key, path)  # noqa: E731

    def points(prefix):
        codes = sorted(int(m.group(1)) for key in values for m in [re.fullmatch(prefix + r"ramp_c(\d+)_ns", key)] if m)
        if not codes:
            sys.exit(f"no {prefix}ramp figures in {path}")
        return tuple(BlockPoint(c, *(get(f"{prefix}{name}_c{c}_ns") * 1e-9
                                     for name in ("ramp", "td_cmp", "path_a", "path_b"))) for c in codes)

    return Oscillator(get("r63_ohm"), tuple(get(f"segment{b}_ohm") for b in range(6)),
                      points(""), points("low_") if low else ())


def tag(temp, vdd):
    return f"t{temp}_v{vdd}".replace("-", "m").replace(".", "p")


def finish(fig, ax, ylabel, title, path):
    ax.set_xlabel("trim code")
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)


def frequency_against_code(run, out):
    fig, ax = plt.subplots(figsize=(6, 3.8), dpi=100)
    codes = range(64)
    for corner in CORNERS:
        trim_log = run / "trim" / corner / "command.log"
        trim = figures(trim_log)
        osc = oscillator(trim, trim_log)
        ax.plot(codes, [osc.frequency(c) / 1e6 for c in codes], color=COLOURS[corner], lw=1,
                label=f"{corner} model")
        span_log = run / "span" / corner / "run.log"
        span = figures(span_log)
        xs = [2, 61, int(need(trim, "code", trim_log)), 0, 63]
        ys = [need(span, "freq_c2_mhz", span_log), need(span, "freq_c61_mhz", span_log),
              need(trim, "freq_mhz", trim_log), need(trim, "freq_c0_mhz", trim_log),
              need(trim, "freq_c63_mhz", trim_log)]
        ax.plot(xs, ys, "o", color=COLOURS[corner], ms=4, mfc="none")
    ax.axhline(32, color="grey", lw=0.6, ls=":")
    finish(fig, ax, "frequency (MHz), 32 MHz range", "Frequency against code: model (lines), transistors (circles)",
           out / "datasheet_freq_code.png")


def frequency_against_temperature(run, out):
    fig, axes = plt.subplots(1, 3, figsize=(8, 3.0), dpi=100, sharey=True)
    for ax, corner in zip(axes, CORNERS):
        log = run / "drift" / corner / "command.log"
        drift = figures(log)
        f0 = need(drift, "f0_mhz", log)
        for vdd, style in zip(SUPPLIES, ("--", "-", ":")):
            ax.plot(TEMPS, [100 * (need(drift, f"freq_{tag(t, vdd)}_mhz", log) / f0 - 1) for t in TEMPS],
                    "o" + style, color=COLOURS[corner], ms=3, lw=1, label=f"{vdd} V")
            ax.plot(TEMPS, [need(drift, f"model_drift_{tag(t, vdd)}_pct", log) for t in TEMPS],
                    "x", color="grey", ms=4)
        ax.set_title(f"{corner}, code {int(need(drift, 'code', log))}", fontsize=8)
        ax.set_xlabel("temperature (C)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("f / f(27 C, 1.2 V) - 1 (%)")
    axes[0].legend(fontsize=7)
    fig.suptitle("Drift at the fixed code: transistors (lines), model (crosses)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "datasheet_drift.png")


def ratio_against_code(run, ranges, out):
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    codes = range(64)
    for corner in CORNERS:
        log = ranges / corner / "spec" / "model_ranges" / corner / "command.log"
        osc = oscillator(figures(log), log, low=True)
        ax.plot(codes, [100 * (osc.frequency(c) / (4 * osc.frequency(c, low=True)) - 1) for c in codes],
                color=COLOURS[corner], lw=1, label=f"{corner} model")
        range_log = run / "range" / corner / "run.log"
        points = figures(range_log)
        ax.plot([0, 63], [need(points, "ratio_error_c0_pct", range_log),
                          need(points, "ratio_error_c63_pct", range_log)], "o", color=COLOURS[corner],
                ms=4, mfc="none")
    ax.axhspan(-2, 2, color="green", alpha=0.06)
    finish(fig, ax, "f(32 MHz range) / 4 f(8 MHz range) - 1 (%)",
           "8 MHz ratio against code: model (lines), transistors (circles)", out / "datasheet_ratio.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/fusee_clock/spec")
    parser.add_argument("--ranges", default="build/datasheet")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    run, ranges, out = Path(args.run), Path(args.ranges), Path(args.out)
    frequency_against_code(run, out)
    frequency_against_temperature(run, out)
    ratio_against_code(run, ranges, out)


if __name__ == "__main__":
    main()

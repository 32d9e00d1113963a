"""Plots the startup bench's waveform: CLK, both ramps and V(RTOP) from EN rising.

Usage: python3 scripts/plot_waveform.py RUN_FOLDER OUT.png [--until-us 1.0]
RUN_FOLDER holds startup_clk.dat as benches/startup.sp writes it (time and value pairs:
v(clk), v(rampa), v(rampb), v(rtop)). The committed doc/waveform_tt.png is this script's
output for the startup bench at tt.
"""
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("--until-us", type=float, default=0.6)
    parser.add_argument("--title", default="fusee-clock start-up at tt (code 32), EN rises at 50 ns")
    args = parser.parse_args()
    d = np.loadtxt(f"{args.folder}/startup_clk.dat")
    t = d[:, 0] * 1e6
    keep = t <= args.until_us
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True, dpi=100)
    a1.plot(t[keep], d[keep, 1], lw=0.8, color="k")
    a1.set_ylabel("CLK (V)")
    a1.set_title(args.title, fontsize=9)
    a2.plot(t[keep], d[keep, 3], lw=0.8, label="ramp A")
    a2.plot(t[keep], d[keep, 5], lw=0.8, label="ramp B")
    a2.plot(t[keep], d[keep, 7], lw=0.8, ls="--", label="V(RTOP) = VGS1 (threshold)")
    a2.set_ylabel("V")
    a2.set_xlabel("time (us)")
    a2.legend(fontsize=7, loc="upper right")
    for ax in (a1, a2):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.out)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_function.py    plot of the whole-chain function run
# -----------------------------------------------------------------------------
"""Plot gate input, PGA output against the window, and WUP from chain.dat."""

import sys
from pathlib import Path

import numpy as np


def main():
    folder, target = Path(sys.argv[1]), Path(sys.argv[2])
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = np.loadtxt(folder / "chain.dat", skiprows=1)
    time_ms = data[:, 0] * 1e3
    gate_mv = (data[:, 1] - data[:, 2]) * 1e3
    out_mv = (data[:, 3] - data[:, 4]) * 1e3
    window_mv = (data[:, 5] - data[:, 6]) * 1e3
    wup = data[:, 7]

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5), dpi=90)
    axes[0].plot(time_ms, gate_mv, color="tab:blue", lw=0.8)
    axes[0].set_ylabel("gates (mV)")
    axes[1].plot(time_ms, out_mv, color="tab:green", lw=0.8, label="outp - outn")
    axes[1].plot(time_ms, window_mv, color="tab:red", lw=0.8, ls="--", label="+-VTH")
    axes[1].plot(time_ms, -window_mv, color="tab:red", lw=0.8, ls="--")
    axes[1].set_ylabel("PGA out (mV)")
    axes[1].legend(loc="upper left", fontsize=8)
    axes[2].plot(time_ms, wup, color="black", lw=0.8)
    axes[2].set_ylabel("WUP (V)")
    axes[2].set_xlabel("time (ms)")
    axes[0].set_title("nutwake at tt, GC = RC = 8, burst 6 dB above threshold (stage 1 extracted, other blocks schematic)", fontsize=9)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"plot_function: wrote {target}")


if __name__ == "__main__":
    main()

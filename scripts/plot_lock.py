#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py -- lock transient plot from a loop bench run
# ------------------------------------------------------------------------------
# usage: plot_lock.py RUN_FOLDER OUTPUT.png
# Reads loop.txt and phase_error.txt written by scuclk_loop in RUN_FOLDER.
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [list(map(float, line.split())) for line in handle if line.strip()]
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def main():
    folder, output = sys.argv[1], sys.argv[2]
    loop = columns(f"{folder}/loop.txt")
    phase = [tuple(map(float, line.split()))
             for line in open(f"{folder}/phase_error.txt") if not line.startswith("#")]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot([t * 1e6 for t, _ in phase], [e * 1e12 for _, e in phase], "o-", markersize=3)
    top.axhline(200, color="grey", linestyle="--", linewidth=0.8)
    top.axhline(-200, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("fb - ref at the PFD (ps)")
    top.set_title("Closed loop at 1 GHz, N = 20, 1 ns reference step (transistors)")
    top.grid(True, linewidth=0.3)

    stride = max(1, len(loop["time"]) // 20000)
    bottom.plot([t * 1e6 for t in loop["time"][::stride]],
                [v for v in loop["v(xpll.vctrl)"][::stride]], linewidth=0.6)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("vctrl (V)")
    bottom.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()

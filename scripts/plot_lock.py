#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py -- phase step plot from a loop bench run
# ------------------------------------------------------------------------------
# usage: plot_lock.py RUN_FOLDER OUTPUT.png
# Reads phase_error.txt, model_phase_error.txt and the run's table written by
# scuclk_loop in RUN_FOLDER: settling.txt of the bench, or loop.txt of the
# whole transistor loop.
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def columns(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [list(map(float, line.split())) for line in handle if line.strip()]
    if not rows:
        sys.exit(f"plot_lock.py: no rows in {path}")
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def trace(path):
    with open(path) as handle:
        points = [tuple(map(float, line.split())) for line in handle
                  if line.strip() and not line.startswith("#")]
    if not points:
        sys.exit(f"plot_lock.py: no samples in {path}")
    return points


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png")
    folder, output = sys.argv[1], sys.argv[2]
    if os.path.exists(f"{folder}/settling.txt"):
        loop = columns(f"{folder}/settling.txt")
        vctrl, c1 = "v(vctrl)", "v(c1_top)"
        label = "settling run (transistor pump, XSPICE ring)"
    else:
        loop = columns(f"{folder}/loop.txt")
        vctrl, c1 = "v(xpll.xcore.vctrl)", "v(xpll.xcore.c1_top)"
        label = "transistors"
    transistors = trace(f"{folder}/phase_error.txt")
    model = trace(f"{folder}/model_phase_error.txt")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot([t * 1e6 for t, _ in transistors], [e * 1e12 for _, e in transistors],
             "o-", markersize=2.5, linewidth=0.9, label=label)
    top.plot([t * 1e6 for t, _ in model], [e * 1e12 for _, e in model],
             "s--", markersize=2, linewidth=0.9, label="model")
    top.set_ylabel("fb - ref (ps)")
    top.set_title("1 ns reference step at 1 GHz, N = 20, typical corner", fontsize=10)
    top.legend(fontsize=8)
    top.grid(True, linewidth=0.3)

    stride = max(1, len(loop["time"]) // 8000)
    bottom.plot([t * 1e6 for t in loop["time"][::stride]],
                loop[vctrl][::stride], linewidth=0.4, label="vctrl")
    bottom.plot([t * 1e6 for t in loop["time"][::stride]],
                loop[c1][::stride], linewidth=0.9, label="C1")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("volts")
    bottom.legend(fontsize=8)
    bottom.grid(True, linewidth=0.3)

    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py -- ring tuning curves from the ring development bench
# ------------------------------------------------------------------------------
# usage: plot_tuning.py BENCH_LOG CORNER OUTPUT.png
# Reads the RESULT lines that benches/dev/ring_tb.sp prints.
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    log, corner, output = sys.argv[1], sys.argv[2], sys.argv[3]
    curves = {}
    for line in open(log):
        words = line.split()
        if len(words) < 4 or words[0] != "RESULT" or words[1] == "band":
            continue
        band, control, frequency = int(words[1]), float(words[2]), float(words[3])
        if frequency > 0:
            curves.setdefault(band, []).append((control, frequency))
    if not curves:
        sys.exit(f"{log}: no RESULT lines")

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([c for c, _ in points], [f for _, f in points], "o-", markersize=3,
                  label=f"band {band}")
    axes.axvspan(0.4, 1.2, color="green", alpha=0.07, label="control window")
    axes.axhspan(500, 1000, color="grey", alpha=0.08, label="500 to 1000 MHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Ring tuning curves, {corner} (transistors, schematic with wire loads)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()

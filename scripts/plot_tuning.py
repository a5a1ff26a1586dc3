#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py -- ring tuning curves from the oscillator bench log
# ------------------------------------------------------------------------------
# usage: plot_tuning.py OSC_LOG CORNER OUTPUT.png
# Reads the "tuning BAND VCTRL MHZ" lines that scuclk_osc prints.
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_tuning.py OSC_LOG CORNER OUTPUT.png")
    log, corner, output = sys.argv[1:]
    curves = {}
    with open(log) as lines:
        for line in lines:
            words = line.split()
            if len(words) != 4 or words[0] != "tuning":
                continue
            try:
                band, control, frequency = int(words[1]), float(words[2]), float(words[3])
            except ValueError:
                sys.exit(f"{log}: unreadable tuning line: {line.strip()}")
            curves.setdefault(band, []).append((control, frequency))
    if sorted(curves) != list(range(8)):
        sys.exit(f"{log}: tuning lines for bands {sorted(curves)}, eight expected")

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([c for c, _ in points], [f for _, f in points], "o-", markersize=2.5,
                  linewidth=1, label=f"band {band}")
    axes.axhspan(500, 1000, color="grey", alpha=0.08, label="500 to 1000 MHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(f"Ring tuning curves, {corner} (transistors, extracted ring, bias and buffers)",
                   fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    main()

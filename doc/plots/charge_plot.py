#!/usr/bin/env python3
# ==============================================================================
# charge_plot.py       pump charge characteristics from charge bench runs
# ==============================================================================
# Usage: charge_plot.py TYP SLOW FAST, each the output folder of
# `signoff sim signoff/erdm.toml charge --corner C --out FOLDER`. Writes
# charge_characteristic.png beside this file.

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("typ", "slow", "fast")
SWING = 565.0


def characteristics(folder, corner):
    """Time error (ps) and net charge (fC) by current and vcp, from the post log."""
    hits = glob.glob(os.path.join(folder, "spec", "charge", corner, "post.log"))
    if len(hits) != 1:
        raise FileNotFoundError(f"no post.log of the charge bench at {corner} under {folder}")
    curves, current = {}, None
    for line in open(hits[0]):
        head = re.match(r"# (full|training) current, icp code \d+, vcp (\d+) mV", line)
        if head:
            current = (head.group(1), int(head.group(2)))
            curves[current] = ([], [])
            continue
        point = re.match(r"#\s+(-?[\d.]+)\s+(-?[\d.]+)\s", line)
        if current and point:
            curves[current][0].append(float(point.group(1)))
            curves[current][1].append(float(point.group(2)))
    if len(curves) != 6 or any(len(errors) < 10 for errors, _ in curves.values()):
        raise ValueError(f"{hits[0]}: six curves of ten points or more expected")
    return curves


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: charge_plot.py TYP SLOW FAST")
    figure, axes = plt.subplots(2, 3, figsize=(10, 5.6), sharex=True)
    for column, (corner, folder) in enumerate(zip(CORNERS, sys.argv[1:])):
        for (current, level), (errors, charges) in sorted(characteristics(folder, corner).items()):
            row = 0 if current == "full" else 1
            axes[row, column].plot(errors, charges, lw=1, label=f"vcp {level / 1000:.2f} V")
        for row, current in enumerate(("full", "training")):
            axis = axes[row, column]
            axis.axhline(0, color="k", lw=0.5)
            axis.axvspan(-770 - SWING, -770 + SWING, color="tab:green", alpha=0.12)
            axis.set_title(f"{corner}, {current} current", fontsize=9)
            axis.grid(True, alpha=0.3)
        axes[1, column].set_xlabel("time error (ps)")
    axes[0, 0].set_ylabel("net charge (fC)")
    axes[1, 0].set_ylabel("net charge (fC)")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle("Pump net charge a reference cycle, MASH swing about -770 ps shaded (schematic, charge bench)",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "charge_characteristic.png"), dpi=80)


if __name__ == "__main__":
    main()

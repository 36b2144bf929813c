#!/usr/bin/env python3
# ==============================================================================
# make_plots.py        datasheet plots from a sign-off run
# ==============================================================================
# Reads the run folders that `signoff run signoff/erdm.toml` leaves under
# build/signoff/erdm and writes tuning_curves.png and lock_transient.png
# beside this file.

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CORNERS = ("typ", "slow", "fast")
T_REF = 1 / 130e6


def find(run, bench, corner, name):
    hits = sorted(glob.glob(os.path.join(run, "**", bench, corner, "**", name), recursive=True))
    if not hits:
        raise FileNotFoundError(f"no {name} of bench {bench} at {corner} under {run}")
    return hits[0]


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def band_table(log):
    rows = re.findall(r"^\s*(\d+)\s+([\d.]+)\s+([\d.]+)\s+[\d.]+\s*$", open(log).read(), re.M)
    if len(rows) != 16:
        raise ValueError(f"{log}: {len(rows)} band rows, 16 expected")
    return [(int(code), float(low), float(high)) for code, low, high in rows]


def tuning_curves(run):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.6), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        for code, low, high in band_table(find(run, "osc", corner, "post.log")):
            axis.plot([0.3, 0.9], [low / 2, high / 2], color="tab:blue", lw=1)
        axis.axhspan(1710, 1785, color="tab:green", alpha=0.15)
        axis.set_title(corner)
        axis.set_xlabel("vtune (V)")
    axes[0].set_ylabel("carrier (MHz)")
    figure.suptitle("Carrier against vtune, 16 bands (schematic, osc bench)")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "tuning_curves.png"), dpi=80)


# ------------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------------

def lock_transient(run):
    figure, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for kind in ("settle", "two_point", "low_pass", "reference"):
        path = find(run, "loop", "typ", os.path.join(f"settle_{kind}", "settle.txt"))
        t, v = measure.read_wrdata(path)
        ref = measure.crossing_times(t, v[:, 0], 0.6)
        # the fitted divider's ramp; its buffer's delay is left out here
        div = measure.crossing_times(t, v[:, 1], 0.6)
        ref = ref[(ref > div[0]) & (ref < div[-1])]
        errors = measure.pfd_time_errors(ref, div)
        mean = np.convolve(errors, np.ones(32) / 32, mode="valid")
        axes[0].plot(ref[31:] * 1e6, mean * 1e12, lw=0.8, label=kind.replace("_", " "))
        axes[1].plot(t * 1e6, v[:, 2], lw=0.7, label=kind.replace("_", " "))
    axes[0].set_ylabel("32-cycle mean\nPFD time error (ps)")
    axes[1].set_ylabel("vtune (V)")
    axes[1].set_xlabel("time (us)")
    axes[0].legend(fontsize=7, ncol=4)
    figure.suptitle("Settling runs at typ (schematic, fitted oscillator and divider)")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, "lock_transient.png"), dpi=80)


if __name__ == "__main__":
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "erdm")
    tuning_curves(run)
    lock_transient(run)

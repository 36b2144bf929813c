#!/usr/bin/env python3
# ==============================================================================
# model_plots.py       phase noise and modulation steps from the model
# ==============================================================================
# Usage: model_plots.py [plant.json [output folder]]. Without a plant the
# typical plant of the model is drawn, and the PNGs go beside this file.

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "model"))
import events  # noqa: E402
import loop_gain  # noqa: E402
import modulation  # noqa: E402
import noise  # noqa: E402
import plant as plant_model  # noqa: E402

CARRIER = 1747.5e6


def channel_code(plant):
    """The icp code of the logic's register table at the carrier's band."""
    band, _ = plant_model.lock_point(plant, 2 * CARRIER)
    return loop_gain.ICP_TABLE[band]


# ------------------------------------------------------------------------------
# Phase noise by source
# ------------------------------------------------------------------------------

def phase_noise(plant, code, folder):
    f, sources = noise.carrier_phase_noise(plant, CARRIER, code=code)
    linear = sources.pop("mash")

    # MASH noise as the event loop passes it through the charge tables
    phase, _ = events.locked_phase(plant, CARRIER, noise.FOLD_CYCLES)
    f_fold, folded = noise.phase_density(phase, plant["f_ref"])
    jitter = noise.jitter_by_source(plant, CARRIER, code=code,
                                    folded=noise.band_jitter(f_fold, folded, CARRIER))
    sources["mash folded"] = np.interp(f, f_fold, folded)

    figure, axes = plt.subplots(figsize=(7, 4.2))
    for name, density in sources.items():
        figure_name = "mash_folded" if name == "mash folded" else name
        axes.semilogx(f, 10 * np.log10(density / 2),
                      label=f"{name} {jitter[figure_name] * 1e12:.2f} ps")
    axes.semilogx(f, 10 * np.log10(linear / 2), ":", color="grey",
                  label=f"mash linear {jitter['mash_linear'] * 1e12:.2f} ps")
    total = sum(sources.values())
    axes.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=2,
                  label=f"total {jitter['total'] * 1e12:.2f} ps")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-190, -80)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(f"Carrier phase noise at {CARRIER / 1e6:.1f} MHz, {plant['corner']} (model)")
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_phase_noise.png"), dpi=80)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Modulation steps
# ------------------------------------------------------------------------------

def modulation_steps(plant, code, folder):
    loop = loop_gain.channel_loop(plant, CARRIER, code)["loop"]
    t = np.linspace(-0.2e-6, 6e-6, 1241)
    two_point, low_pass = modulation.plant_step_responses(plant, loop, t)
    doubled, _ = modulation.plant_step_responses(plant, loop, t, gain=2.0)
    figure, axes = plt.subplots(figsize=(7, 3.8))
    axes.plot(t * 1e6, two_point, label="two-point, matched gain")
    axes.plot(t * 1e6, low_pass, label="low-pass mode")
    axes.plot(t * 1e6, doubled, label="two-point, high-pass gain doubled")
    axes.set_xlabel("time from the word step (us)")
    axes.set_ylabel("oscillator frequency / word")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Modulation step at {CARRIER / 1e6:.1f} MHz, {plant['corner']} (model)")
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "model_modulation_step.png"), dpi=80)
    plt.close(figure)


def main():
    plant = plant_model.load_plant(sys.argv[1]) if len(sys.argv) > 1 else plant_model.typical_plant()
    folder = sys.argv[2] if len(sys.argv) > 2 else HERE
    os.makedirs(folder, exist_ok=True)
    code = channel_code(plant)
    phase_noise(plant, code, folder)
    modulation_steps(plant, code, folder)


if __name__ == "__main__":
    main()

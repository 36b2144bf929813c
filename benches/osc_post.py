# ==============================================================================
# osc_post.py          oscillator frequencies, coverage, band overlap, gains
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

BANDS = 16
VTUNE_STEPS = [0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9]
VMOD_STEPS = [0.4, 0.6, 0.8]


def run_folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def oscillator_frequency(name):
    """Frequency of one run's differential tank voltage, in MHz."""
    path = os.path.join(run_folder(), name)
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path}: run wrote no waveform")
    t, v = measure.read_wrdata(path)
    try:
        return measure.frequency(t, v) / 1e6
    except ValueError as error:
        raise RuntimeError(f"{path}: no oscillation ({error})")


# ------------------------------------------------------------------------------
# Band coverage
# ------------------------------------------------------------------------------

def coverage():
    bands = []
    for code in range(BANDS):
        low = oscillator_frequency(f"osc_band{code}_low.dat")
        high = oscillator_frequency(f"osc_band{code}_high.dat")
        bands.append((low, high))

    print("band  f_low_mhz  f_high_mhz  tuning_mhz")
    for code, (low, high) in enumerate(bands):
        print(f"{code:4d}  {low:9.1f}  {high:10.1f}  {high - low:10.1f}")

    lowest = min(min(band) for band in bands)
    highest = max(max(band) for band in bands)
    print(f"carrier_low_mhz = {lowest / 2:.2f}")
    print(f"carrier_high_mhz = {highest / 2:.2f}")
    for overlap in measure.band_overlaps(bands):
        print(f"band_overlap_pct = {overlap:.1f}")


# ------------------------------------------------------------------------------
# Oscillator and modulation gains
# ------------------------------------------------------------------------------

def sweep(stem, steps, column, figure, digits):
    frequencies = [oscillator_frequency(f"{stem}{index}.dat") for index in range(len(steps))]
    print(f"{column}  f_mhz")
    for value, frequency in zip(steps, frequencies):
        print(f"{value:7.2f}  {frequency:9.3f}")
    for index in range(len(steps) - 1):
        slope = (frequencies[index + 1] - frequencies[index]) / (steps[index + 1] - steps[index])
        print(f"{figure} = {slope:.{digits}f}")


def gains():
    sweep("kmod_vtune", VTUNE_STEPS, "vtune_v", "kvco_mhz_per_v", 1)
    sweep("kmod_vmod", VMOD_STEPS, "vmod_v", "kmod_mhz_per_v", 3)


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "kmod":
        gains()
    else:
        coverage()

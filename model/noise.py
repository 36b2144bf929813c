# ==============================================================================
# noise.py             phase noise by source and jitter at the carrier
# ==============================================================================

import numpy as np

import loop_gain
import plant as plant_model

BOLTZMANN     = 1.380649e-23
JITTER_LOW    = 10e3
JITTER_HIGH   = 40e6
GRID_POINTS   = 2001
MASH_ORDER    = 3


# ------------------------------------------------------------------------------
# Source densities
# ------------------------------------------------------------------------------

def oscillator_density(plant, f):
    """Free-running oscillator phase noise S_phi (rad^2/Hz, single-sided)."""
    table = plant["osc_noise"]
    offsets = np.asarray(table["f"], dtype=float)
    if f.min() < offsets[0] or f.max() > offsets[-1]:
        raise ValueError("the oscillator noise table does not span the integration band")
    level = np.interp(np.log10(f), np.log10(offsets), np.asarray(table["l_dbc_hz"], dtype=float))
    return 2 * 10 ** (level / 10)


def pump_density(plant, f, code):
    """Pump output current noise (A^2/Hz) at an icp code; only the full code is benched."""
    if code != loop_gain.FULL_CODE:
        raise ValueError(f"pump noise was benched at icp code {loop_gain.FULL_CODE}, not {code!r}")
    table = plant["pump"]["noise_a2_hz"]
    offsets = np.asarray(table["f"], dtype=float)
    if f.min() < offsets[0] or f.max() > offsets[-1]:
        raise ValueError("the pump noise table does not span the integration band")
    density = 10 ** np.interp(np.log10(f), np.log10(offsets), np.log10(np.asarray(table["s"], dtype=float)))
    return density


def mash_density(f, f_ref):
    """MASH 1-1-1 quantisation noise as oscillator phase (rad^2/Hz, single-sided).

    The last stage leaves white noise of 1/12 modulus squared a sample, shaped
    by (1 - z^-1)^3 into (2 sin(pi f/f_ref))^6 of modulus noise. Each modulus
    unit is one oscillator cycle, so the phase is 2 pi times the running sum,
    which removes one (2 sin)^2.
    """
    shaping = (2 * np.sin(np.pi * f / f_ref)) ** (2 * MASH_ORDER)
    modulus = 2 * (1 / 12) / f_ref * shaping
    return (2 * np.pi) ** 2 * modulus / (2 * np.sin(np.pi * f / f_ref)) ** 2


# ------------------------------------------------------------------------------
# Transfer to the oscillator
# ------------------------------------------------------------------------------

def oscillator_phase_noise(plant, f_carrier, f, code=None):
    """Oscillator phase noise S_phi by source (rad^2/Hz) with the loop closed.

    Every entry is the oscillator's own phase, at offsets f from it.
    """
    f = np.asarray(f, dtype=float)
    channel = loop_gain.channel_loop(plant, f_carrier, code)
    code = channel["code"]
    loop = channel["loop"]
    values = plant["filter"]
    s = 2j * np.pi * f
    _, low_pass, error = loop_gain.loop_transfers(f, **loop)
    n = loop["n"]
    f_ref = plant["f_ref"]

    # vtune to oscillator phase, closed loop
    vtune_to_phase = np.abs(2 * np.pi * loop["kvco"] / s * error) ** 2
    kmod = plant_model.kmod_at(plant, 2 * f_carrier)
    vmod_to_phase = np.abs(2 * np.pi * kmod / s * error) ** 2

    # filter resistors
    impedance, through_r2, through_r3 = loop_gain.filter_transfers(
        s, *(values[name] for name in ("c1", "r2", "c2", "r3", "c3")))
    kelvin = plant["temp"] + 273.15

    # edge jitter as reference phase
    edge_to_phase = (2 * np.pi * f_ref) ** 2 * np.abs(n * low_pass) ** 2

    return {
        "oscillator": oscillator_density(plant, f) * np.abs(error) ** 2,
        "pump": pump_density(plant, f, code) * np.abs(impedance) ** 2 * vtune_to_phase,
        "r2": 4 * BOLTZMANN * kelvin * values["r2"] * np.abs(through_r2) ** 2 * vtune_to_phase,
        "r3": 4 * BOLTZMANN * kelvin * values["r3"] * np.abs(through_r3) ** 2 * vtune_to_phase,
        "reference": plant["ref_jitter_s2_hz"] * edge_to_phase,
        "divider": plant["div_jitter_s2_hz"] * edge_to_phase,
        "mash": mash_density(f, f_ref) * np.abs(low_pass) ** 2,
        "dac": plant["dac"]["noise_v2_hz"] * vmod_to_phase,
    }


# ------------------------------------------------------------------------------
# Jitter at the carrier
# ------------------------------------------------------------------------------

def carrier_grid(points=GRID_POINTS):
    return np.logspace(np.log10(JITTER_LOW), np.log10(JITTER_HIGH), points)


def integrated_jitter(f, s_phi, f_carrier, low=JITTER_LOW, high=JITTER_HIGH):
    """rms jitter (s) of a single-sided S_phi (rad^2/Hz) at the carrier, low to high.

    sqrt(integral of S_phi) / (2 pi f_carrier), the same as sqrt(2 integral of
    L(f)) with L the single-sideband density.
    """
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.shape != s_phi.shape or f.size < 2:
        raise ValueError("frequency and density arrays must match and hold two points or more")
    if not (np.all(np.isfinite(s_phi)) and np.all(s_phi >= 0)):
        raise ValueError("phase noise density must be finite and not negative")
    if np.any(np.diff(f) <= 0) or f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"frequencies must rise and span {low:g} to {high:g} Hz")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    power = np.trapezoid(s_phi[inside], f[inside])
    return np.sqrt(power) / (2 * np.pi * f_carrier)


def carrier_phase_noise(plant, f_carrier, mode="two_point", code=None, f=None):
    """Carrier phase noise S_phi by source (rad^2/Hz), a quarter of the oscillator's.

    In low-pass mode the DAC is held enabled at code zero, and its output
    noise still reaches vmod through Kmod. The plant gives one DAC density,
    so both modes see the same sources and the same jitter.
    """
    if mode not in ("two_point", "low_pass"):
        raise ValueError(f"mode must be two_point or low_pass, not {mode!r}")
    f = carrier_grid() if f is None else np.asarray(f, dtype=float)
    sources = oscillator_phase_noise(plant, f_carrier, f, code)
    return f, {name: density / 4 for name, density in sources.items()}


def jitter_by_source(plant, f_carrier, mode="two_point", code=None):
    """rms jitter (s) at the carrier of every source and their total."""
    f, sources = carrier_phase_noise(plant, f_carrier, mode, code)
    figures = {name: integrated_jitter(f, density, f_carrier) for name, density in sources.items()}
    figures["total"] = integrated_jitter(f, sum(sources.values()), f_carrier)
    return figures

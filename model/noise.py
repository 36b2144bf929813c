# ==============================================================================
# noise.py             phase noise by source and jitter at the carrier
# ==============================================================================

import concurrent.futures
import copy
import os

import numpy as np

import events
import loop_gain
import plant as plant_model

BOLTZMANN     = 1.380649e-23
JITTER_LOW    = 10e3
JITTER_HIGH   = 40e6
GRID_POINTS   = 2001
MASH_ORDER    = 3
FOLD_CYCLES   = 1 << 17
FOLD_SEGMENT  = 1 << 15           # 3.97 kHz bins, seven overlapping segments
NOISE_SEED    = 5
SPREAD_SEEDS  = (1, 2, 3, 4)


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


def jitter_by_source(plant, f_carrier, mode="two_point", code=None, folded=None):
    """rms jitter (s) at the carrier of every source and their total.

    A folded MASH jitter from the event loop, if given, takes the place of
    the linear MASH term in the total, and both are returned.
    """
    f, sources = carrier_phase_noise(plant, f_carrier, mode, code)
    figures = {name: integrated_jitter(f, density, f_carrier) for name, density in sources.items()}
    figures["total"] = integrated_jitter(f, sum(sources.values()), f_carrier)
    if folded is not None:
        if not np.isfinite(folded) or folded < 0:
            raise ValueError(f"folded MASH jitter {folded!r} is not a jitter")
        figures["mash_linear"] = figures.pop("mash")
        figures["mash_folded"] = folded
        others = integrated_jitter(f, sum(density for name, density in sources.items() if name != "mash"),
                                   f_carrier)
        figures["total"] = float(np.hypot(others, folded))
    return figures


# ------------------------------------------------------------------------------
# MASH noise folded by the charge characteristic
# ------------------------------------------------------------------------------

def phase_density(phase, f_ref, segment=FOLD_SEGMENT):
    """Single-sided density (rad^2/Hz) of a phase record sampled at f_ref.

    Hann-windowed segments overlapping by half, each less its own line, are
    averaged, so a tone's power spreads over a few bins and still sums to it.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or phase.size < segment or not np.all(np.isfinite(phase)):
        raise ValueError(f"a phase record of at least {segment} finite samples is needed")
    window = np.hanning(segment)
    cycles = np.arange(segment)
    starts = range(0, phase.size - segment + 1, segment // 2)
    total = np.zeros(segment // 2 + 1)
    for start in starts:
        piece = phase[start:start + segment]
        piece = piece - np.polyval(np.polyfit(cycles, piece, 1), cycles)
        total += np.abs(np.fft.rfft(piece * window)) ** 2
    density = 2 * total / len(starts) / (f_ref * np.sum(window ** 2))
    density[0] /= 2
    return np.fft.rfftfreq(segment, 1 / f_ref), density


def band_jitter(f, density, f_carrier, low=JITTER_LOW, high=JITTER_HIGH):
    """rms jitter (s) at the carrier of a binned carrier phase density, low to high."""
    f = np.asarray(f, dtype=float)
    inside = (f >= low) & (f <= high)
    if np.count_nonzero(inside) < 2 or f[-1] < high:
        raise ValueError(f"the spectrum does not span {low:g} to {high:g} Hz")
    power = np.sum(density[inside]) * (f[1] - f[0])
    return np.sqrt(power) / (2 * np.pi * f_carrier)


def folded_mash_jitter(plant, f_carrier, cycles=FOLD_CYCLES, linear=False, seed=1):
    """MASH jitter (s) at the carrier from the event loop with the charge tables.

    No device noise enters, so the figure holds the MASH's quantisation
    noise as the pump's characteristic passes and folds it.
    """
    phase, _ = events.locked_phase(plant, f_carrier, cycles, linear=linear, seed=seed)
    f, density = phase_density(phase, plant["f_ref"])
    return band_jitter(f, density, f_carrier)


def perturbed_plant(plant, seed):
    """A copy of the plant with every held-vcp table point moved by its reading difference.

    Each point moves by its first less second cycle's charge (dq) times a
    normal deviate of the seed. A point read in one cycle has a dq of zero
    and stays.
    """
    section = plant["pump"].get("charge_vcp")
    if section is None:
        raise KeyError("plant.pump has no charge_vcp tables to perturb")
    random = np.random.default_rng(seed)
    moved = copy.deepcopy(plant)
    for current in plant_model.CHARGE_CURRENTS:
        for index, table in enumerate(moved["pump"]["charge_vcp"][current]):
            if "dq" not in table:
                raise KeyError(f"pump.charge_vcp.{current}[{index}] has no dq, the reading difference")
            q = np.asarray(table["q"], dtype=float)
            dq = np.asarray(table["dq"], dtype=float)
            if dq.shape != q.shape or not np.all(np.isfinite(dq)):
                raise ValueError(f"pump.charge_vcp.{current}[{index}].dq does not match its table")
            table["q"] = (q + dq * random.standard_normal(q.size)).tolist()
    return moved


def _perturbed_jitter(plant, f_carrier, seed, cycles):
    return folded_mash_jitter(perturbed_plant(plant, seed), f_carrier, cycles)


def folded_spread(plant, f_carrier, seeds=SPREAD_SEEDS, cycles=FOLD_CYCLES):
    """Folded MASH jitter (s) with the tables perturbed by their reading difference, one a seed."""
    perturbed_plant(plant, seeds[0])
    workers = min(len(seeds), int(os.environ.get("MODEL_BENCH_WORKERS", len(seeds))))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_perturbed_jitter, [plant] * len(seeds), [f_carrier] * len(seeds), seeds,
                             [cycles] * len(seeds)))


# ------------------------------------------------------------------------------
# Device noise as per-cycle sequences
# ------------------------------------------------------------------------------

def shaped_sequence(density, f, f_ref, random):
    """A periodic sequence sampled at f_ref whose single-sided density is density(f).

    f are the rfft frequencies of the sequence's length, and the DC bin is
    left empty.
    """
    count = 2 * (len(f) - 1)
    amplitude = np.sqrt(density * f_ref * count / 2)
    spectrum = amplitude * (random.standard_normal(len(f)) + 1j * random.standard_normal(len(f))) / np.sqrt(2)
    spectrum[0] = 0.0
    spectrum[-1] = spectrum[-1].real * np.sqrt(2)
    return np.fft.irfft(spectrum, count)


def device_sequences(plant, f_carrier, cycles=FOLD_CYCLES, seed=NOISE_SEED):
    """(edge jitter in s, free-running oscillator phase steps in cycles), one a reference cycle.

    The reference and divider edges give white jitter on the time error.
    The oscillator, the pump current through the filter, the filter's
    resistors and the DAC give the open-loop oscillator phase, whose
    differences step the model's phase, so the event loop closes around
    them as the loop does. Densities are held at the ends of their tables.
    """
    plant_model.check_plant(plant)
    random = np.random.default_rng(seed)
    f_ref = plant["f_ref"]
    f = np.fft.rfftfreq(cycles, 1 / f_ref)
    f_safe = np.maximum(f, f[1])
    edge_density = np.full(f.shape, plant["ref_jitter_s2_hz"] + plant["div_jitter_s2_hz"])
    edge = shaped_sequence(edge_density, f, f_ref, random)

    channel = loop_gain.channel_loop(plant, f_carrier)
    kvco = channel["loop"]["kvco"]
    kmod = plant_model.kmod_at(plant, 2 * f_carrier)
    values = plant["filter"]
    s = 2j * np.pi * f_safe
    impedance, through_r2, through_r3 = loop_gain.filter_transfers(
        s, *(values[name] for name in ("c1", "r2", "c2", "r3", "c3")))
    kelvin = plant["temp"] + 273.15

    def held(table, x_name, y_name, decibel=False):
        x = np.log10(np.asarray(table[x_name], dtype=float))
        y = np.asarray(table[y_name], dtype=float)
        y = y / 10 if decibel else np.log10(y)
        return 10 ** np.interp(np.log10(f_safe), x, y)

    vtune = (held(plant["pump"]["noise_a2_hz"], "f", "s") * np.abs(impedance) ** 2
             + 4 * BOLTZMANN * kelvin * (values["r2"] * np.abs(through_r2) ** 2
                                         + values["r3"] * np.abs(through_r3) ** 2))
    open_loop = (2 * held(plant["osc_noise"], "f", "l_dbc_hz", decibel=True)
                 + (kvco ** 2 * vtune + kmod ** 2 * plant["dac"]["noise_v2_hz"]) / f_safe ** 2)
    phase = shaped_sequence(open_loop, f, f_ref, random) / (2 * np.pi)
    return edge, np.diff(phase, prepend=phase[-1])

#!/usr/bin/env python3
# ==============================================================================
# model_bench.py       block figures at the corner, then the model rows
# ==============================================================================

import concurrent.futures
import json
import math
import os
import re
import resource
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop_gain  # noqa: E402
import measure  # noqa: E402
import plant as plant_model  # noqa: E402
import pump_charge_post  # noqa: E402
from ngspice_run import BenchError, corner, deck_head, kit_cells, level, run_deck, static_levels  # noqa: E402

# ------------------------------------------------------------------------------
# Bench constants
# ------------------------------------------------------------------------------

F_REF            = 130e6
T_REF            = 1 / F_REF
BOLTZMANN        = 1.380649e-23
WORKERS          = int(os.environ.get("MODEL_BENCH_WORKERS", 4))   # ngspice runs side by side
BANDS            = 16
PRESET_BAND      = 8
PRESET_VTUNE     = 0.6
VTUNE_POINTS     = [0.3, 0.4, 0.6, 0.8, 0.9]
TRIM_NOMINAL     = 42
TRIMS            = [0, 21, 42, 63, 84, 105, 127]
MODULUS          = 27
MODULUS_LATENCY  = 7              # clk_div edges from the step synchronizer to the modulus

# oscillator runs
OSC_STEP         = 5e-12          # 57 points a cycle at 3.5 GHz
OSC_STOP         = 2.2e-9
OSC_SETTLE       = 1.0e-9         # earliest reading; later if the swing still grows
# At trtol 1 the Kmod runs mix 5 ps steps with 1.4 to 1.8 ps ones at the
# divider's edges, in another share at each vmod, and the trapezoidal warp of
# the tank frequency (some 550 ppm at 5 ps) then differs between the two
# points by as much as Kmod's own 120 ppm. Below the shortest step every step
# is the cap, so the warp is the same at both points and cancels.
KMOD_STEP        = 1.25e-12
KMOD_STOP        = 3.5e-9         # every point is read to here
KMOD_SLEW_STOP   = 5.5e-9         # the first point runs on to the first clk_div edge after restart
KMOD_SETTLE      = 1.5e-9
KMOD_SPAN        = 0.1            # vmod either side of the DAC's code-zero level
T_RESTART        = 0.8e-9

# charge kicks
ISF_STEP         = 2e-12
ISF_KICKS        = 24
ISF_START        = 2.5e-9
ISF_SPACING      = 5.382          # cycles, so the kick walks round the cycle
ISF_AMPLITUDE    = 1.5e-3
ISF_WIDTH        = 10e-12         # flat top, 5 ps edges either side, 22.5 fC
ISF_SETTLE       = 2.0            # cycles after a kick before the phase is read
BIAS_POINTS      = 8
WHITE_REFERENCE  = 100e6          # tank noise is white above this

# Eleven time errors at each current and held vcp. The kink of the
# characteristic lies where up and dn trade places near zero error, and a
# bleed puts the zero near -0.77 ns, so the points are dense within 0.6 ns of
# zero error and cover -1.5 to -0.2 ns. Two points must lie within 0.6 ns
# below a zero as late as -0.8 ns for the gain fit. The table ends at 0.5 ns,
# beyond which the model runs on at the pump current.
PUMP_ERRORS      = [-1.5e-9, -1.3e-9, -1.1e-9, -0.8e-9, -0.5e-9, -0.3e-9, -0.15e-9,
                    -0.05e-9, 0.05e-9, 0.2e-9, 0.5e-9]
PUMP_VCP         = [0.35, 0.6, 0.85]   # each level in a run of its own
PUMP_WARM        = 2              # reference edges before the schedule is timed
PUMP_BLOCK       = 1              # cycles a block
PUMP_GAIN_SPAN   = 0.6e-9         # gain fit either side of the zero

# The pump's output node carries part of each cycle's charge into the next.
# Each level's run therefore opens with unread cycles at the design zero,
# where the pulses are short, and every point that can lie within 0.6 ns of
# a zero is read in the second of two cycles at its time error. Zeros are
# expected within 150 ps of the design zero, with the divider edge a tenth of
# a reference period early.
PUMP_DESIGN_ZERO = -T_REF / 10
PUMP_ZERO_SPREAD = 150e-12
PUMP_SETTLE      = 2              # unread cycles at each new vcp
PUMP_TWICE_SPAN  = 0.6e-9         # points this close to a zero are read twice

# A level whose charge keeps one sign over the sweep, as with a faulted pump,
# is read again with these points added on the side of its zero. The deck
# retimes the divider 2 ns before a block, so no edge may come earlier.
PUMP_EARLIER     = [-1.9e-9, -1.7e-9]
PUMP_LATER       = [0.8e-9, 1.1e-9]

# The squarer's coupling node starts at 0.52 of the supply, about 40 mV above
# its settled self-bias, because the first reference cycle pulls it down by
# that much. Its delay is then settled from the first edge, where a start at
# the quiescent trip point moves it by over 100 ps across the first 8 edges.
SQUARER_BIAS     = 0.52

# noise analyses
NOISE_LOW        = 1e3
NOISE_HIGH       = 1e8
NOISE_DECADE     = 5
EDGE_NOISE_HIGH  = 3e10
DAC_NOISE_AT     = 1e6            # above the DAC's flicker, below its pole
OUTPUT_OFFSETS   = np.logspace(3, 8, 26)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

KIT_NAMES = ["sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_dlygate4sd3_1"]


def wrapped(setup, title, deck, parameters, extra=""):
    """A deck that sets .param values and includes one of the plain decks."""
    lines = [f"* {title}",
             f".include {setup['header']}",
             f".include {setup['netlist']}",
             kit_cells(setup["netlist"], KIT_NAMES)]
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    if extra:
        lines.append(extra.rstrip("\n"))
    lines += [f".include {os.path.join(ROOT, 'benches', deck)}", ".end"]
    return "\n".join(lines) + "\n"


def point_lines(vtune, vmod):
    """The .csparam lines of an oscillator deck's points, in run order."""
    if len(vtune) != len(vmod) or not vtune:
        raise ValueError("every oscillator point needs one vtune and one vmod")
    return "\n".join(f".csparam vtune{index} = {tune}\n.csparam vmod{index} = {mod}"
                     for index, (tune, mod) in enumerate(zip(vtune, vmod)))


def band_levels(vdd, band):
    return {f"band{bit}": vdd * ((band >> bit) & 1) for bit in range(4)}


def log_lines(folder, name, pattern):
    """Rows of a run's log that start with a keyword, as lists of numbers."""
    rows = []
    for line in open(os.path.join(folder, name + ".log")):
        words = line.split()
        if words and words[0] == pattern:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise BenchError(f"{name}: garbled line {line.strip()!r}")
    return rows


def read_spectrum(path):
    """(f, density) of an ngspice noise spectrum, density in units per root hertz."""
    f, density = measure.read_wrdata(path)
    if np.any(f <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise BenchError(f"{path}: spectrum holds a frequency or density out of range")
    return f, density


# ------------------------------------------------------------------------------
# Oscillator frequency
# ------------------------------------------------------------------------------

def settled_crossings(t, v, start, settled=0.9):
    """Zero crossings of a differential tank waveform once its swing has built up.

    Both crossings are used, from start on and from the first half cycle
    after which every peak reaches settled times the last one, so a slow
    start-up at a weak corner does not enter the figure.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = t >= start
    if np.count_nonzero(keep) < 10:
        raise ValueError(f"the run holds no samples after {start * 1e9:.2f} ns")
    t, v = t[keep], v[keep]
    crossings = np.sort(np.concatenate([measure.crossing_times(t, v, 0.0, "rise"),
                                        measure.crossing_times(t, v, 0.0, "fall")]))
    if crossings.size < 5:
        raise ValueError(f"{crossings.size} zero crossings after {start * 1e9:.2f} ns, 5 needed")
    peaks = np.array([np.max(np.abs(v[(t >= low) & (t <= high)]), initial=0.0)
                      for low, high in zip(crossings[:-1], crossings[1:])])
    low_peaks = np.nonzero(peaks < settled * peaks[-1])[0]
    first = low_peaks[-1] + 1 if low_peaks.size else 0
    crossings = crossings[first:]
    if crossings.size < 5:
        raise ValueError(f"the swing settles {crossings.size} zero crossings before the end, 5 needed")
    return crossings


def oscillator_frequency(t, v, start, settled=0.9):
    """Mean frequency of a tank waveform from its first and last settled zero crossing."""
    crossings = settled_crossings(t, v, start, settled)
    return (crossings.size - 1) / (2 * (crossings[-1] - crossings[0]))


def fitted_frequency(t, v, start, settled=0.9):
    """Frequency of a tank waveform from a line through all its settled zero crossings.

    Every crossing weighs in, so a short run gives a steadier figure than
    the first and last crossing alone.
    """
    crossings = settled_crossings(t, v, start, settled)
    slope = np.polyfit(np.arange(crossings.size), crossings, 1)[0]
    return 1 / (2 * slope)


def gain(x, y):
    """Slope between two points, for Kmod."""
    if len(x) != 2 or len(y) != 2:
        raise ValueError("a gain needs exactly two points")
    if x[1] == x[0]:
        raise ValueError("the two points share one input")
    return (y[1] - y[0]) / (x[1] - x[0])


def band_bench(setup, band):
    vdd = setup["vdd"]
    parameters = dict(band_levels(vdd, band), points=len(VTUNE_POINTS), t_stop=OSC_STOP,
                      t_step=OSC_STEP, kick_amp=0, kick_start=1, kick_width=ISF_WIDTH, kick_period=1)
    name = f"band{band:02d}"
    text = wrapped(setup, f"oscillator band {band}", "model_osc.sp", parameters,
                   point_lines(VTUNE_POINTS, [0.6] * len(VTUNE_POINTS)))
    folder, cpu, _ = run_deck(setup, name, text)
    frequencies = []
    for index in range(len(VTUNE_POINTS)):
        t, v = measure.read_wrdata(os.path.join(folder, f"point{index}.txt"))
        frequencies.append(oscillator_frequency(t, v[:, 0] - v[:, 1], OSC_SETTLE))
    return {"band": band, "vtune": list(VTUNE_POINTS), "f_osc": frequencies}, cpu


def kmod_points(plant, vmod_mid, vdd):
    """(carrier, band, vtune) of each Kmod channel, and the deck's .csparam lines.

    Every channel runs at its lock band and vtune, once at each vmod either
    side of the DAC's code-zero level.
    """
    channels = [(carrier, *plant_model.lock_point(plant, 2 * carrier))
                for carrier in plant_model.kmod_channels(plant)]
    lines = []
    for index, (carrier, band, vtune) in enumerate(channels):
        levels = list(band_levels(vdd, band).values())
        for side, vmod in enumerate((vmod_mid - KMOD_SPAN, vmod_mid + KMOD_SPAN)):
            point = 2 * index + side
            lines += [f".csparam bit{bit}at{point} = {level}" for bit, level in enumerate(levels)]
            lines += [f".csparam vtune{point} = {vtune:.6f}", f".csparam vmod{point} = {vmod:.6f}",
                      f".csparam stop{point} = {KMOD_SLEW_STOP if point == 0 else KMOD_STOP}"]
    return channels, "\n".join(lines)


def kmod_deck(setup, lines, channel):
    """The two points of one Kmod channel, in a deck of its own so the channels run side by side."""
    vdd = setup["vdd"]
    modulus = MODULUS - 16
    parameters = dict(first=2 * channel, points=2, t_step=KMOD_STEP, t_restart=T_RESTART,
                      **{f"modulus{bit}": vdd * ((modulus >> bit) & 1) for bit in range(4)})
    text = wrapped(setup, f"modulation gain at Kmod channel {channel}", "model_kmod.sp", parameters,
                   lines + f"\n.include {os.path.join(ROOT, 'circuits/divider.spice')}")
    folder, cpu, _ = run_deck(setup, f"kmod{channel}", text)
    return folder, cpu


def kmod_figures(folders, channels, vmod_mid, vdd):
    """Kmod at the lock point of each Kmod channel, and the divider's stage slews.

    folders holds each channel's run folder, in the order of channels.
    """
    if len(folders) != len(channels):
        raise BenchError(f"{len(folders)} Kmod runs for {len(channels)} channels")
    table = {"carrier": [], "f_osc": [], "kmod": [], "band": [], "vtune": [], "f_measured": []}
    for index, (carrier, band, vtune) in enumerate(channels):
        frequencies = []
        for side in range(2):
            t, v = measure.read_wrdata(os.path.join(folders[index], f"point{2 * index + side}.txt"))
            read = t <= KMOD_STOP
            frequencies.append(fitted_frequency(t[read], v[read, 0] - v[read, 1], KMOD_SETTLE))
        kmod = gain([vmod_mid - KMOD_SPAN, vmod_mid + KMOD_SPAN], frequencies)
        if kmod <= 0:
            raise BenchError(f"Kmod {kmod / 1e6:.3f} MHz/V at {carrier / 1e6:.1f} MHz: "
                             "the modulation varactor has no gain")
        for name, value in (("carrier", carrier), ("f_osc", 2 * carrier), ("kmod", kmod), ("band", band),
                            ("vtune", vtune), ("f_measured", float(np.mean(frequencies)))):
            table[name].append(value)

    # divider stage slews for the edge jitter, input then output of each stage
    t, v = measure.read_wrdata(os.path.join(folders[0], "point0.txt"))
    after = t >= T_RESTART + 1e-9
    t, v = t[after], v[after]
    difference = v[:, 2] - v[:, 3]
    slews = {"converter": (edge_slew(t, difference, difference, 0.0, "both"),
                           edge_slew(t, v[:, 4], difference, 0.0, "both")),
             "buffer": (edge_slew(t, v[:, 6], v[:, 6], vdd / 2, "rise"),
                        edge_slew(t, v[:, 5], v[:, 5], vdd / 2, "rise"))}
    return table, slews


# ------------------------------------------------------------------------------
# Impulse sensitivity and tank noise
# ------------------------------------------------------------------------------

def kick_phase_shifts(t, v, kicks, settle_cycles=ISF_SETTLE):
    """Phase of each kick within its cycle (0 to 1) and the phase step it leaves (rad).

    The rising and falling zero crossings before a kick and after it, once
    settle_cycles have passed, are each fitted with a line in the cycle
    count from the last edge before the kick. The step is the shift of the
    fitted edges, a late edge being a negative phase step.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise ValueError("two kicks or more are needed, in time order")
    rises = measure.crossing_times(t, v, 0.0, "rise")
    falls = measure.crossing_times(t, v, 0.0, "fall")
    if rises.size < 8:
        raise ValueError(f"{rises.size} rising crossings, too few for a kick run")
    period = np.median(np.diff(rises))
    bounds = np.concatenate(([kicks[0] - (kicks[1] - kicks[0])], kicks, [t[-1]]))
    phases, steps = [], []
    for index, kick in enumerate(kicks):
        before_start, after_end = bounds[index], bounds[index + 2]
        shifts = []
        for edges in (rises, falls):
            before = edges[(edges > before_start + settle_cycles * period) & (edges < kick - 0.05 * period)]
            after = edges[(edges > kick + settle_cycles * period) & (edges < after_end - 0.05 * period)]
            if before.size < 2 or after.size < 2:
                raise ValueError(f"kick {index} at {kick * 1e9:.3f} ns has too few edges either side")
            count_before = np.round((before - before[-1]) / period)
            count_after = np.round((after - before[-1]) / period)
            fit_before = np.polyfit(count_before, before, 1)
            fit_after = np.polyfit(count_after, after, 1)
            shifts.append(np.polyval(fit_after, 0.0) - np.polyval(fit_before, 0.0))
        last_rise = rises[rises < kick]
        if last_rise.size == 0:
            raise ValueError(f"no rising crossing before kick {index}")
        phases.append(((kick - last_rise[-1]) / period) % 1.0)
        steps.append(-2 * np.pi * np.mean(shifts) / period)
    return np.array(phases), np.array(steps)


def cycle_bias_points(t, v_p, v_n, before, count=BIAS_POINTS):
    """Tank voltages at count evenly spread phases of the last full cycle before a time."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(v_p, dtype=float) - np.asarray(v_n, dtype=float)
    rises = measure.crossing_times(t, difference, 0.0, "rise")
    rises = rises[rises < before]
    if rises.size < 2:
        raise ValueError("no full cycle before the kicks")
    start, stop = rises[-2], rises[-1]
    phases = np.arange(count) / count
    times = start + phases * (stop - start)
    return phases, np.interp(times, t, v_p), np.interp(times, t, v_n)


def periodic_interp(x, xp, fp):
    order = np.argsort(xp)
    return np.interp(x, np.asarray(xp)[order], np.asarray(fp)[order], period=1.0)


def phase_noise(f, kick_phases, sensitivity, bias_phases, white, flicker, coil_white):
    """Single-sideband phase noise L(f) in dBc/Hz from the impulse sensitivity.

    With h(theta) = Gamma(theta)/q_max the phase step per coulomb of
    differential charge, in the Hajimiri and Lee form

        L(f) = [ mean(h^2 * S_w) + mean(h^2) * S_coil + mean(h * sqrt(S_fl(f)))^2 ] / (2 (2 pi f)^2)

    S_w(theta) is the white device noise current density (A^2/Hz, single-
    sided) that drives the tank differentially at the bias point theta,
    S_fl(theta, f) its part above the white level at offset f, which is
    carried to the carrier by the mean of h, and S_coil the coil's loss.
    white has one value a bias point, flicker one row a bias point.
    """
    f = np.asarray(f, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    if np.any(f <= 0):
        raise ValueError("offsets must be positive")
    if len(kick_phases) != sensitivity.size or sensitivity.size < 4:
        raise ValueError("every kick needs a phase and a sensitivity, four kicks at least")
    white = np.asarray(white, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if white.size != len(bias_phases) or flicker.shape != (len(bias_phases), f.size):
        raise ValueError("noise densities must have one row a bias point and one column an offset")
    if np.any(white < 0) or np.any(flicker < 0) or coil_white < 0:
        raise ValueError("noise densities cannot be negative")
    white_at_kicks = periodic_interp(kick_phases, bias_phases, white)
    white_term = np.mean(sensitivity ** 2 * white_at_kicks) + np.mean(sensitivity ** 2) * coil_white
    flicker_term = np.array([np.mean(sensitivity * np.sqrt(periodic_interp(kick_phases, bias_phases, column)))
                             for column in flicker.T]) ** 2
    return 10 * np.log10((white_term + flicker_term) / (2 * (2 * np.pi * f) ** 2))


def coil_values(netlist):
    """Series L and R of the coil's pi model, read from the netlist."""
    block = subckt_lines(netlist, "coil")
    inductance = [card for card in block if card[0][0].lower() == "l"]
    resistance = [card for card in block if card[0][0].lower() == "r"]
    if len(inductance) != 1 or len(resistance) != 1:
        raise BenchError("the coil is no longer one series L and R; its noise needs a new reading")
    return spice_number(inductance[0][3]), spice_number(resistance[0][3])


def isf_bench(setup, frequency_guess):
    vdd = setup["vdd"]
    period = 1 / frequency_guess
    spacing = ISF_SPACING * period
    stop = ISF_START + (ISF_KICKS + 0.6) * spacing
    parameters = dict(band_levels(vdd, PRESET_BAND), points=1, t_stop=stop, t_step=ISF_STEP,
                      kick_amp=ISF_AMPLITUDE, kick_start=ISF_START, kick_width=ISF_WIDTH,
                      kick_period=spacing)
    text = wrapped(setup, "charge kicks at the preset band", "model_osc.sp", parameters,
                   point_lines([PRESET_VTUNE], [0.6]))
    folder, cpu, _ = run_deck(setup, "isf", text)
    t, v = measure.read_wrdata(os.path.join(folder, "point0.txt"))
    kicks = ISF_START + 5e-12 + ISF_WIDTH / 2 + spacing * np.arange(ISF_KICKS)
    charge = ISF_AMPLITUDE * (ISF_WIDTH + 5e-12)
    phases, steps = kick_phase_shifts(t, v[:, 0] - v[:, 1], kicks)
    frequency = oscillator_frequency(t[t < ISF_START], (v[:, 0] - v[:, 1])[t < ISF_START], OSC_SETTLE)
    swing = np.max(np.abs((v[:, 0] - v[:, 1])[(t > OSC_SETTLE) & (t < ISF_START)]))
    bias = cycle_bias_points(t, v[:, 0], v[:, 1], ISF_START)
    return {"phases": phases, "sensitivity": steps / charge, "frequency": frequency, "swing": swing,
            "bias": bias}, cpu


def tank_noise_bench(setup, bias, index):
    vdd = setup["vdd"]
    _, v_p, v_n = bias
    parameters = dict(band_levels(vdd, PRESET_BAND), vtune=PRESET_VTUNE, vmod=0.6,
                      vtank_p=round(float(v_p[index]), 6), vtank_n=round(float(v_n[index]), 6),
                      per_decade=NOISE_DECADE, f_low=NOISE_LOW, f_high=1e10)
    name = f"tank_noise{index}"
    text = wrapped(setup, f"tank noise at bias point {index}", "model_tank_noise.sp", parameters)
    folder, cpu, _ = run_deck(setup, name, text)
    f, density = read_spectrum(os.path.join(folder, "tank_noise.txt"))
    return f, density ** 2, cpu


def oscillator_noise(setup, isf, spectra):
    """osc_noise of the plant from the kick run and the tank noise at each bias point.

    The white density is read at the carrier and the flicker part is what
    lies above the level at WHITE_REFERENCE. q_max, for Gamma_rms only, is
    the tank capacitance that resonates with the coil times the swing.
    """
    f = spectra[0][0]
    carrier = isf["frequency"]
    white = np.array([loglog_interp(carrier, f, s) for f, s in spectra])
    reference = np.array([loglog_interp(WHITE_REFERENCE, f, s) for f, s in spectra])
    flicker = np.array([np.maximum(loglog_interp(OUTPUT_OFFSETS, f, s) - level, 0.0)
                        for (f, s), level in zip(spectra, reference)])
    inductance, resistance = coil_values(setup["netlist"])
    omega = 2 * np.pi * carrier
    kelvin = setup["temp"] + 273.15
    coil_white = 4 * BOLTZMANN * kelvin * resistance / (resistance ** 2 + (omega * inductance) ** 2)
    level = phase_noise(OUTPUT_OFFSETS, isf["phases"], isf["sensitivity"], isf["bias"][0], white, flicker,
                        coil_white)
    q_max = isf["swing"] / (omega ** 2 * inductance)
    gamma_rms = math.sqrt(np.mean(isf["sensitivity"] ** 2)) * q_max
    return {"f": OUTPUT_OFFSETS.tolist(), "l_dbc_hz": level.tolist()}, gamma_rms, coil_white, white


def loglog_interp(x, xp, fp):
    fp = np.maximum(np.asarray(fp, dtype=float), 1e-60)
    return 10 ** np.interp(np.log10(x), np.log10(xp), np.log10(fp))


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

def cycle_charges(t, clk_ref, clk_div, current, level, starts, cycles, skip=1):
    """Mean time error and net charge per reference cycle of each block.

    Block b holds the reference edges from starts[b] on, cycles of them, and
    the first skip are not read. Each cycle's charge is the current integrated
    from half a period before its reference edge to half a period after.
    Blocks are returned in run order.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    ref_edges = measure.crossing_times(t, clk_ref, level, "rise")
    div_edges = measure.crossing_times(t, clk_div, level, "rise")
    if ref_edges.size < 3 or div_edges.size < 1:
        raise ValueError("too few clock edges in the pump run")
    period = np.median(np.diff(ref_edges))
    errors, charges = [], []
    for block, start in enumerate(starts):
        block_errors, block_charges = [], []
        for cycle in range(skip, cycles):
            expected = start + cycle * period
            nearest = ref_edges[np.argmin(np.abs(ref_edges - expected))]
            if abs(nearest - expected) > 0.1 * period:
                raise ValueError(f"block {block} has no reference edge near {expected * 1e9:.2f} ns")
            window = (t >= nearest - period / 2) & (t <= nearest + period / 2)
            if nearest + period / 2 > t[-1]:
                raise ValueError(f"block {block} runs past the end of the run")
            paired = div_edges[np.argmin(np.abs(div_edges - nearest))]
            if abs(paired - nearest) > period / 2:
                raise ValueError(f"block {block} has no divider edge within half a period")
            block_errors.append(paired - nearest)
            block_charges.append(measure.charge(t[window], current[window]))
        errors.append(np.mean(block_errors))
        charges.append(np.mean(block_charges))
    return np.array(errors), np.array(charges)


def switch_fraction(t, up, dn, level, start, stop):
    """Share of a span in which either pump switch is on."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError("the span holds too few samples")
    on = ((np.asarray(up)[inside] > level) | (np.asarray(dn)[inside] > level)).astype(float)
    return measure.charge(t[inside], on) / (t[inside][-1] - t[inside][0])


def edge_slew(t, node, trigger, level, edge):
    """Mean |dv/dt| of node at the crossings of trigger through level."""
    t = np.asarray(t, dtype=float)
    node = np.asarray(node, dtype=float)
    if edge == "both":
        times = np.concatenate([measure.crossing_times(t, trigger, level, "rise"),
                                measure.crossing_times(t, trigger, level, "fall")])
    else:
        times = measure.crossing_times(t, trigger, level, edge)
    if times.size == 0:
        raise ValueError("no crossing to read the slew at")
    slope = np.gradient(node, t)
    slew = np.abs(np.interp(times, t, slope)).mean()
    if slew <= 0:
        raise ValueError("the node does not move at its crossings")
    return float(slew)


def zero_crossing(errors, charges):
    """Time error of zero net charge, interpolated between the points around it."""
    return pump_charge_post.crossing(np.asarray(errors, dtype=float), np.asarray(charges, dtype=float), "net charge")


def side_gain(errors, charges, zero, side, span=PUMP_GAIN_SPAN):
    """Charge per second of time error (A) on one side of the zero, a line through it."""
    offset = (errors - zero) * side
    inside = (offset > 0) & (offset <= span * (1 + 1e-6))
    if np.count_nonzero(inside) < 2:
        where = "above" if side > 0 else "below"
        raise ValueError(f"fewer than two points within {span * 1e12:.0f} ps {where} the zero")
    x = errors[inside] - zero
    return float(np.sum(x * charges[inside]) / np.sum(x * x))


def pump_characteristic(errors, charges, name):
    """Zero and mean gain either side of it, with the blocks sorted by time error."""
    order = np.argsort(errors)
    errors, charges = errors[order], charges[order]
    if np.any(np.diff(errors) <= 0):
        raise BenchError(f"{name}: two blocks gave the same time error")
    zero = zero_crossing(errors, charges)
    icp = 0.5 * (side_gain(errors, charges, zero, -1) + side_gain(errors, charges, zero, +1))
    return errors, charges, zero, icp


def pump_codes(table=None):
    """The icp codes the logic can set, each of which needs a charge run.

    The plant holds the full and the training code only, so a register table
    that sets another code stops the bench.
    """
    codes = loop_gain.table_codes() if table is None else loop_gain.table_codes(table)
    unbenched = [code for code in codes if code not in loop_gain.BENCHED_CODES]
    if unbenched:
        raise BenchError(f"icp codes {unbenched} of the register table have no place in the plant")
    return codes


def twice_read(errors=PUMP_ERRORS):
    """Time errors read in a second cycle: within the span of any zero the design allows."""
    low = PUMP_DESIGN_ZERO - PUMP_ZERO_SPREAD - PUMP_TWICE_SPAN
    high = PUMP_DESIGN_ZERO + PUMP_ZERO_SPREAD + PUMP_TWICE_SPAN
    return [error for error in errors if low <= error <= high]


def pump_schedule(errors=PUMP_ERRORS, levels=PUMP_VCP, twice=None, settle=PUMP_SETTLE):
    """(time error, vcp, role) of every block in run order.

    role is "settle" for the unread cycles that open a level, "first" for
    the unread first cycle of a point read twice, and "read" for the cycle
    that gives the point. twice lists the points read twice, or maps each
    level to its own list.
    """
    twice = twice_read(errors) if twice is None else twice
    blocks = []
    for vcp in levels:
        chosen = twice[vcp] if isinstance(twice, dict) else twice
        blocks += [(PUMP_DESIGN_ZERO, vcp, "settle")] * settle
        for error in errors:
            if error in chosen:
                blocks.append((error, vcp, "first"))
            blocks.append((error, vcp, "read"))
    return blocks


def level_tables(schedule, block_errors, block_charges, name):
    """One table a vcp level, in the order of PUMP_VCP, from the blocks of a run.

    Each table holds the read points sorted by time error, the number of
    cycles at each point (reads) and the first less the second cycle's
    charge (dq), which is zero where a point had one cycle.
    """
    if len(schedule) != len(block_errors) or len(schedule) != len(block_charges):
        raise BenchError(f"{name}: {len(block_charges)} blocks read against {len(schedule)} scheduled")
    tables = {}
    for index, (_, vcp, role) in enumerate(schedule):
        if role not in ("settle", "first", "read"):
            raise BenchError(f"{name}: unknown block role {role!r}")
        if role != "read":
            continue
        table = tables.setdefault(vcp, {"t_err": [], "q": [], "reads": [], "dq": []})
        earlier = schedule[index - 1] if index else None
        twice = earlier is not None and earlier[1:] == (vcp, "first")
        table["t_err"].append(float(block_errors[index]))
        table["q"].append(float(block_charges[index]))
        table["reads"].append(2 if twice else 1)
        table["dq"].append(float(block_charges[index - 1] - block_charges[index]) if twice else 0.0)
    result = []
    for vcp, table in tables.items():
        order = np.argsort(table["t_err"])
        errors = np.asarray(table["t_err"])[order]
        if np.any(np.diff(errors) <= 0):
            raise BenchError(f"{name} at {vcp} V: two blocks gave the same time error")
        result.append({"vcp": vcp, **{key: [values[k] for k in order] for key, values in table.items()}})
    return result


def check_table(table, name, span=PUMP_TWICE_SPAN):
    """The zero of a level's table; a table the model cannot use stops the bench.

    The net charge must cross zero once, rising, and every point within
    span of that zero must have been read in a second cycle.
    """
    errors, charges = np.asarray(table["t_err"]), np.asarray(table["q"])
    where = f"{name} at {table['vcp']} V"
    try:
        zero = loop_gain.lock_offset(errors, charges)
    except ValueError as error:
        listing = " ".join(f"{t * 1e12:.0f}:{q * 1e15:.2f}" for t, q in zip(errors, charges))
        raise BenchError(f"{where}: {error} (ps:fC {listing})")
    once = [t for t, reads in zip(errors, table["reads"]) if reads < 2 and abs(t - zero) <= span * (1 + 1e-6)]
    if once:
        raise BenchError(f"{where}: the zero at {zero * 1e12:.0f} ps has points read in one cycle within "
                         f"{span * 1e12:.0f} ps of it (" + ", ".join(f"{t * 1e12:.0f}" for t in once) + " ps)")
    return zero


def reread_points(table, errors=PUMP_ERRORS, span=PUMP_TWICE_SPAN):
    """(time errors, those read twice) of a level's second run, or None where its table is usable.

    A table whose charge keeps one sign is read again over a sweep widened
    on the side of its zero, and any other table without one zero over the
    same sweep, every point twice. A table whose zero has a point read in
    one cycle within span of it gets those points read twice as well.
    """
    nominal = dict(zip(sorted(table["t_err"]), sorted(errors)))
    twice = [nominal[t] for t, reads in zip(table["t_err"], table["reads"]) if reads > 1]
    try:
        zero = loop_gain.lock_offset(table["t_err"], table["q"])
    except ValueError:
        charges = np.asarray(table["q"])
        wider = sorted(errors + (PUMP_EARLIER if np.all(charges > 0) else
                                 PUMP_LATER if np.all(charges < 0) else []))
        return wider, wider
    once = [nominal[t] for t, reads in zip(table["t_err"], table["reads"])
            if reads < 2 and abs(t - zero) <= span * (1 + 1e-6)]
    if not once:
        return None
    return list(errors), sorted(set(twice) | set(once))


def pump_run(setup, name, code, schedule):
    """One run of the pump deck over a schedule: its tables and the waveforms they came from."""
    vdd = setup["vdd"]
    parameters = {f"icp{bit}": vdd * ((code >> bit) & 1) for bit in range(3)}
    parameters.update(warm_edges=PUMP_WARM, block_cycles=PUMP_BLOCK, blocks=len(schedule),
                      squarer_bias=round(SQUARER_BIAS * vdd, 6), vcp_start=schedule[0][1])
    lines = "\n".join(f".csparam error{index} = {error}\n.csparam code{index} = {code}\n"
                       f".csparam vcp{index} = {vcp}"
                       for index, (error, vcp, _) in enumerate(schedule))
    text = wrapped(setup, f"pump charge at icp code {code}", "model_pump.sp", parameters, lines)
    folder, cpu, _ = run_deck(setup, name, text)
    rows = log_lines(folder, name, "schedule")
    if len(rows) != 1 or len(rows[0]) != 1:
        raise BenchError(f"{name}: the schedule line is missing")
    t_zero = rows[0][0]
    t, v = measure.read_wrdata(os.path.join(folder, "pump.txt"))
    starts = t_zero + PUMP_BLOCK * T_REF * np.arange(len(schedule))
    block_errors, block_charges = cycle_charges(t, v[:, 0], v[:, 1], v[:, 2], vdd / 2, starts, PUMP_BLOCK,
                                                skip=0)
    run = {"t": t, "v": v, "t_zero": t_zero, "starts": starts, "block_errors": block_errors}
    return level_tables(schedule, block_errors, block_charges, name), run, cpu


def pump_level(setup, code, vcp, twice=None, again=False, errors=PUMP_ERRORS):
    """The table of one code at one held vcp, from a run of its own, and that run."""
    name = f"pump_code{code}_vcp{round(vcp * 100):03d}" + ("_again" if again else "")
    schedule = pump_schedule(errors, levels=[vcp], twice=twice)
    tables, run, cpu = pump_run(setup, name, code, schedule)
    run["schedule"] = schedule
    return tables[0], run, cpu


def pump_figures(name, levels, setup):
    """Tables of one code at every level, checked, with its zero, gain and switch share at the preset.

    levels maps each vcp to its (table, run) and a table read again to its
    second run's table.
    """
    vdd = setup["vdd"]
    tables = []
    for vcp in PUMP_VCP:
        table = dict(levels[vcp]["again"] or levels[vcp]["table"])
        table["zero"] = check_table(table, name)
        table["again"] = levels[vcp]["again"] is not None
        tables.append(table)
    preset = tables[PUMP_VCP.index(PRESET_VTUNE)]
    errors, charges, zero, icp = pump_characteristic(np.array(preset["t_err"]), np.array(preset["q"]), name)

    # share of the cycle with a switch on, at the preset block nearest the zero
    run = levels[PRESET_VTUNE]["run"]
    t, v, starts, block_errors = run["t"], run["v"], run["starts"], run["block_errors"]
    chosen = [index for index, (_, _, role) in enumerate(run["schedule"]) if role == "read"]
    near = chosen[int(np.argmin(np.abs(block_errors[chosen] - zero)))]
    fraction = switch_fraction(t, v[:, 3], v[:, 4], vdd / 2, starts[near] - T_REF / 2,
                               starts[near] + T_REF / 2)

    # squarer and PFD input stage slews for the edge jitter, input then output of each
    t_zero = run["t_zero"]
    t, v = t[t > t_zero], v[t > t_zero]
    slews = {"squarer": (edge_slew(t, v[:, 8], v[:, 8], 0.0, "rise"),
                         edge_slew(t, v[:, 5], v[:, 6], vdd / 2, "rise")),
             "pfd": (edge_slew(t, v[:, 0], v[:, 0], vdd / 2, "rise"),
                     edge_slew(t, v[:, 7], v[:, 7], vdd / 2, "rise"))}
    return {"t_err": errors.tolist(), "q": charges.tolist(), "icp": icp, "zero": zero,
            "tables": tables, "fraction": fraction, "slews": slews}


def table_zero(table):
    """Zero of a vcp table (s), or None where the charge keeps one sign over the sweep."""
    try:
        return zero_crossing(np.array(table["t_err"]), np.array(table["q"]))
    except ValueError:
        return None


def pump_noise_bench(setup, on):
    vdd = setup["vdd"]
    level = vdd if on else 0.0
    parameters = dict(up_level=level, dn_level=level, icp0=0, icp1=0, icp2=vdd, vlock=vdd / 2,
                      per_decade=NOISE_DECADE, f_low=NOISE_LOW, f_high=NOISE_HIGH)
    name = "pump_noise_on" if on else "pump_noise_idle"
    text = wrapped(setup, "pump output noise", "model_pump_noise.sp", parameters)
    folder, cpu, _ = run_deck(setup, name, text)
    f, density = read_spectrum(os.path.join(folder, "pump_noise.txt"))
    return f, density ** 2, cpu


# ------------------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------------------

def dac_lsb(rows, trims):
    """LSB (V a code) at each trim from vmod at codes +128 and -128."""
    found = {}
    for row in rows:
        if len(row) != 3:
            raise ValueError(f"garbled DAC row {row}")
        found[(int(row[0]), int(row[1]))] = row[2]
    lsb = []
    for trim in trims:
        if (trim, 128) not in found or (trim, 384) not in found:
            raise ValueError(f"no DAC points at trim {trim}")
        lsb.append((found[(trim, 128)] - found[(trim, 384)]) / 256)
    if any(value <= 0 for value in lsb):
        raise ValueError("the DAC output falls with the code")
    return lsb


def dac_step_bench(setup, trim):
    """Delay of vmod after a code step, as the area above its normalised step.

    For a single pole this is its time constant, the delay that the DAC path
    adds to the high-pass point at low frequencies.
    """
    vdd = setup["vdd"]
    start = 5e-9
    text = deck_head(setup, "dac step response")
    text += static_levels(vdd)
    for bit in range(9):
        source = f"pulse(0 {vdd} {start} 30p 30p 1 2)" if bit == 7 else "0"
        text += f"vc{bit} c{bit}_src 0 {source}\nxc{bit} c{bit} c{bit}_src vdd 0 sg13g2_buf_1\n"
    trims = " ".join(level((trim >> bit) & 1) for bit in range(7))
    text += ("xdac " + " ".join(f"c{bit}" for bit in range(9)) + f" {trims} one vmod vdd 0 dac\n"
             "xcv vmod 0 cap_cmim w=4.5u l=4.5u\n"
             f".tran 20p 300n 0 200p\n.control\nrun\nwrdata dac_step.txt v(c7) v(vmod)\n.endc\n.end\n")
    folder, cpu, _ = run_deck(setup, "dac_step", text)
    t, v = measure.read_wrdata(os.path.join(folder, "dac_step.txt"))
    edge = measure.crossing_times(t, v[:, 0], vdd / 2)
    if edge.size != 1:
        raise BenchError(f"dac step run gave {edge.size} code edges, 1 expected")
    return measure.step_delay(t, v[:, 1], edge[0]), cpu


def dac_delay_for(pole_delay):
    """dac_delay that brings the varactor step to the edge of the first modulus carrying the word.

    With dac_delay d the code moves on edge 1 + d after the word is sampled,
    and the modulus on edge MODULUS_LATENCY.
    """
    delay = int(round(MODULUS_LATENCY - 1 - pole_delay / T_REF))
    if not 0 <= delay <= 7:
        raise BenchError(f"DAC pole delay {pole_delay * 1e9:.1f} ns needs dac_delay {delay}, outside 0 to 7")
    return delay


def dac_bench(setup):
    vdd = setup["vdd"]
    parameters = dict(trims=len(TRIMS), noise_trim=TRIM_NOMINAL, per_decade=NOISE_DECADE,
                      f_low=NOISE_LOW, f_high=NOISE_HIGH)
    codes = "\n".join(f".csparam trim{index} = {trim}" for index, trim in enumerate(TRIMS))
    text = wrapped(setup, "dac step against trim", "model_dac.sp", parameters, codes)
    folder, cpu, _ = run_deck(setup, "dac", text)
    lsb = dac_lsb(log_lines(folder, "dac", "dac"), TRIMS)
    zero = log_lines(folder, "dac", "dac_zero")
    if len(zero) != 1:
        raise BenchError("dac: no level at code zero")
    f, density = read_spectrum(os.path.join(folder, "dac_noise.txt"))
    noise = float(loglog_interp(DAC_NOISE_AT, f, density ** 2))
    if not 0 < zero[0][0] < vdd:
        raise BenchError(f"dac: code zero gives {zero[0][0]} V")
    return {"lsb": lsb, "zero": zero[0][0], "noise": noise}, cpu


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def subckt_lines(netlist, name):
    """Instance cards of one subcircuit, each split into words, continuations joined."""
    text = open(netlist).read()
    match = re.search(rf"^\.subckt\s+{name}\s.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"no subcircuit {name} in {netlist}")
    cards = []
    for line in match.group(1).splitlines():
        line = line.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += line[1:].split()
        else:
            cards.append(line.split())
    return cards


def filter_geometry(netlist):
    """Geometry of each loop filter element, grouped by the nodes it joins."""
    groups = {}
    for card in subckt_lines(netlist, "loop_filter"):
        if not card[0].lower().startswith("x"):
            continue
        settings = dict(word.lower().split("=", 1) for word in card if "=" in word)
        words = [word for word in card if "=" not in word]
        model = words[-1].lower()
        if model not in ("rppd", "cap_cmim", "cparasitic"):
            continue
        nodes = tuple(sorted(words[1:3]))
        groups.setdefault((nodes, model), []).append(settings)
    return groups


def filter_parameters(groups):
    """The filter deck's element geometries, and the count of equal C2 units."""
    def one(nodes, model, what):
        found = groups.get((tuple(sorted(nodes)), model), [])
        if len(found) != 1:
            raise BenchError(f"loop filter: {len(found)} {model} elements for {what}, 1 expected")
        return found[0]

    c1, r2, r3, c3 = (one(("vcp", "vss"), "cap_cmim", "C1"), one(("vcp", "zero"), "rppd", "R2"),
                      one(("vcp", "vtune"), "rppd", "R3"), one(("vtune", "vss"), "cap_cmim", "C3"))
    c2 = groups.get((("vss", "zero"), "cap_cmim"), [])
    if not c2 or any(unit != c2[0] for unit in c2):
        raise BenchError("loop filter: C2 is not a set of equal units")
    wire_vcp = one(("vcp", "vss"), "cparasitic", "the vcp wire")
    wire_vtune = one(("vtune", "vss"), "cparasitic", "the vtune wire")
    parameters = dict(c1_w=c1["w"], c1_l=c1["l"], c1_wire=wire_vcp["c"], r2_w=r2["w"], r2_l=r2["l"],
                      c2_w=c2[0]["w"], c2_l=c2[0]["l"], r3_w=r3["w"], r3_l=r3["l"],
                      c3_w=c3["w"], c3_l=c3["l"], c3_wire=wire_vtune["c"])
    return parameters, len(c2)


def filter_bench(setup):
    vdd = setup["vdd"]
    parameters, units = filter_parameters(filter_geometry(setup["netlist"]))
    parameters.update(band_levels(vdd, PRESET_BAND), vtune=PRESET_VTUNE, vmod=0.6)
    text = wrapped(setup, "loop filter elements and loop varactor", "model_filter.sp", parameters)
    folder, cpu, _ = run_deck(setup, "filter", text)
    values = {}
    for line in open(os.path.join(folder, "filter.log")):
        words = line.split()
        if len(words) == 3 and words[0] == "element":
            values[words[1]] = float(words[2])
    needed = ("r2", "r3", "c1", "c1_wire", "c2", "c3", "c3_wire", "varactor")
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError("filter: no reading of " + ", ".join(missing))
    return {"c1": values["c1"] + values["c1_wire"], "r2": values["r2"], "c2": units * values["c2"],
            "r3": values["r3"], "c3": values["c3"] + values["c3_wire"] + values["varactor"],
            "varactor": values["varactor"]}, cpu


# ------------------------------------------------------------------------------
# Edge jitter
# ------------------------------------------------------------------------------

def edge_jitter(f, input_noise, input_slew, output_slew, swing, f_flat, f_ref=F_REF):
    """White time-jitter density (s^2/Hz, single-sided) of an edge at a rate f_ref.

    ngspice has no periodic noise analysis, so this is an estimate from the
    stage's noise held at its switching point, not from its switching. The
    noise referred to the stage's input (V^2/Hz) is integrated from zero to
    the edge's own bandwidth, 1/(2 t_edge) with t_edge the output swing over
    its slew, and divided by the input's slew squared for the variance of one
    edge. Below f_flat the density is held at its value there, so flicker
    noise, which does not give white jitter, is left out. Edges at f_ref that
    do not correlate spread the variance over 0 to f_ref/2.
    """
    f = np.asarray(f, dtype=float)
    input_noise = np.asarray(input_noise, dtype=float)
    if f.shape != input_noise.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("a noise spectrum needs rising frequencies and one density each")
    if np.any(input_noise < 0) or min(input_slew, output_slew, swing) <= 0:
        raise ValueError("noise cannot be negative and slews and swing must be positive")
    f_high = output_slew / (2 * swing)
    if not f[0] <= f_flat <= f[-1] or f_high > f[-1]:
        raise ValueError(f"the spectrum does not span {f_flat:.3g} to {f_high:.3g} Hz")
    variance = loglog_interp(f_flat, f, input_noise) * min(f_flat, f_high)
    if f_high > f_flat:
        grid = np.logspace(np.log10(f_flat), np.log10(f_high), 400)
        variance += measure.charge(grid, loglog_interp(grid, f, input_noise))
    return 2 * variance / input_slew ** 2 / f_ref


def jitter_bench(setup):
    vdd = setup["vdd"]
    parameters = dict(cml_level=round(vdd - 0.2, 6), per_decade=NOISE_DECADE, f_low=NOISE_LOW,
                      f_high=EDGE_NOISE_HIGH)
    text = wrapped(setup, "clock stage noise at switching points", "model_jitter.sp", parameters)
    folder, cpu, _ = run_deck(setup, "jitter", text)
    spectra = {}
    for name in ("squarer", "pfd", "converter", "buffer"):
        f, density = read_spectrum(os.path.join(folder, f"{name}_noise.txt"))
        spectra[name] = (f, density ** 2)
    return spectra, cpu


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

def write_plant(path, plant):
    """Check the plant and write it as JSON; nothing is written if a value is missing."""
    plant_model.check_plant(plant)
    text = json.dumps(plant, indent=1)
    with open(path, "w") as handle:
        handle.write(text + "\n")
    return path


def model_rows(plant):
    """Rows of the model, or None when its modules are not in the tree yet."""
    missing = [name for name in ("frequency.py", "time_rows.py")
               if not os.path.isfile(os.path.join(ROOT, "model", name))]
    if missing:
        return None, missing
    import frequency
    import time_rows
    rows = dict(frequency.frequency_rows(plant))
    rows.update(time_rows.time_rows(plant))
    return rows, []


def run_all(setup):
    cpu = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    try:
        # the pump's runs are the longest, so they start first
        pump_jobs = {(code, vcp): pool.submit(pump_level, setup, code, vcp)
                     for code in pump_codes() for vcp in PUMP_VCP}
        dac_job = pool.submit(dac_bench, setup)
        isf_job = pool.submit(isf_bench, setup, 3.5e9)
        band_jobs = [pool.submit(band_bench, setup, band) for band in range(BANDS)]
        step_job = pool.submit(dac_step_bench, setup, TRIM_NOMINAL)
        filter_job = pool.submit(filter_bench, setup)
        jitter_job = pool.submit(jitter_bench, setup)
        noise_jobs = [pool.submit(pump_noise_bench, setup, on) for on in (False, True)]

        # Kmod at the lock points, which the band curves give
        dac, cpu["dac"] = dac_job.result()
        bands = []
        cpu["bands"] = 0.0
        for job in band_jobs:
            band, seconds = job.result()
            bands.append(band)
            cpu["bands"] += seconds
        channels, kmod_lines = kmod_points({"bands": bands, "f_ref": F_REF}, dac["zero"], setup["vdd"])
        kmod_jobs = [pool.submit(kmod_deck, setup, kmod_lines, index) for index in range(len(channels))]
        isf, cpu["isf"] = isf_job.result()
        tank_jobs = [pool.submit(tank_noise_bench, setup, isf["bias"], index) for index in range(BIAS_POINTS)]

        # A level whose zero lies off the design, as with a faulted pump, is
        # read again with the points near its zero read twice.
        levels = {}
        for key, job in pump_jobs.items():
            table, run, seconds = job.result()
            levels[key] = {"table": table, "run": run, "again": None}
            cpu[f"pump_code{key[0]}"] = cpu.get(f"pump_code{key[0]}", 0.0) + seconds
        again_jobs = {key: pool.submit(pump_level, setup, key[0], key[1], points[1], True, points[0])
                      for key, points in ((key, reread_points(item["table"])) for key, item in levels.items())
                      if points is not None}
        for key, job in again_jobs.items():
            levels[key]["again"], _, seconds = job.result()
            cpu[f"pump_code{key[0]}"] += seconds
        pumps = {code: pump_figures(f"pump_code{code}", {vcp: levels[(code, vcp)] for vcp in PUMP_VCP}, setup)
                 for code in pump_codes()}
        full = pumps[loop_gain.FULL_CODE]
        training = pumps[loop_gain.TRAINING_CODE]
        pole_delay, cpu["dac_step"] = step_job.result()
        filter_values, cpu["filter"] = filter_job.result()
        jitter, cpu["jitter"] = jitter_job.result()
        (f, idle, idle_cpu), (_, on, on_cpu) = (job.result() for job in noise_jobs)
        cpu["pump_noise"] = idle_cpu + on_cpu
        kmod_runs = [job.result() for job in kmod_jobs]
        cpu["kmod"] = sum(seconds for _, seconds in kmod_runs)
        kmod, divider_slews = kmod_figures([folder for folder, _ in kmod_runs], channels, dac["zero"],
                                           setup["vdd"])
        spectra = [job.result() for job in tank_jobs]
        cpu["tank_noise"] = sum(seconds for _, _, seconds in spectra)
    except BaseException:
        # queued runs are dropped, so a broken deck stops the bench early
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    # pump noise, the on state weighted by the share of the cycle it lasts at lock
    pump_noise = (1 - full["fraction"]) * idle + full["fraction"] * on

    osc_noise, gamma_rms, coil_white, tank_white = oscillator_noise(
        setup, isf, [(frequencies, density) for frequencies, density, _ in spectra])

    # edge jitter of squarer and PFD input, and of divider converter and output buffer
    vdd = setup["vdd"]
    ref_jitter = sum(edge_jitter(*jitter[name], *full["slews"][name], vdd, F_REF / 2) for name in ("squarer", "pfd"))
    div_jitter = sum(edge_jitter(*jitter[name], *divider_slews[name], vdd, F_REF / 2)
                     for name in ("converter", "buffer"))

    plant = {
        "corner": setup["name"],
        "vdd": setup["vdd"],
        "temp": setup["temp"],
        "f_ref": F_REF,
        "bands": bands,
        "kmod": kmod,
        # the area delay of the step is the time constant of a single pole
        "dac": {"trim": TRIMS, "lsb_v": dac["lsb"], "pole_hz": 1 / (2 * np.pi * pole_delay),
                "noise_v2_hz": dac["noise"], "delay_cycles": dac_delay_for(pole_delay)},
        "pump": {"icp_full": full["icp"], "icp_training": training["icp"],
                 "charge_full": {"t_err": full["t_err"], "q": full["q"]},
                 "charge_training": {"t_err": training["t_err"], "q": training["q"]},
                 "charge_vcp": {"vcp": sorted(PUMP_VCP),
                                **{current: [{key: table[key] for key in ("t_err", "q", "reads", "dq")}
                                             for table in sorted(pumps_of["tables"], key=lambda item: item["vcp"])]
                                   for current, pumps_of in (("full", full), ("training", training))}},
                 "noise_a2_hz": {"f": f.tolist(), "s": pump_noise.tolist()}},
        "filter": {name: filter_values[name] for name in plant_model.FILTER_KEYS},
        "osc_noise": osc_noise,
        "ref_jitter_s2_hz": ref_jitter,
        "div_jitter_s2_hz": div_jitter,
    }
    details = {"zero_full": full["zero"], "zero_training": training["zero"], "fraction": full["fraction"],
               "gamma_rms": gamma_rms, "carrier": isf["frequency"], "coil_white": coil_white,
               "tank_white": tank_white, "varactor": filter_values["varactor"], "vmod_zero": dac["zero"],
               "pole_delay": pole_delay,
               "read_again": {current: [table["vcp"] for table in pumps_of["tables"] if table["again"]]
                              for current, pumps_of in (("full", full), ("training", training))}}
    return plant, details, cpu


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def plant_figures(plant, details):
    f_low = min(min(band["f_osc"]) for band in plant["bands"])
    f_high = max(max(band["f_osc"]) for band in plant["bands"])
    osc = plant["osc_noise"]
    at_1mhz = float(np.interp(6.0, np.log10(osc["f"]), osc["l_dbc_hz"]))
    lsb = dict(zip(plant["dac"]["trim"], plant["dac"]["lsb_v"]))
    values = plant["filter"]
    return [
        ("band_f_low_mhz", f_low / 1e6),
        ("band_f_high_mhz", f_high / 1e6),
        ("kvco_preset_mhz_per_v", plant_model.kvco_at(plant, PRESET_BAND, PRESET_VTUNE) / 1e6),
        *[("kmod_mhz_per_v", kmod / 1e6) for kmod in plant["kmod"]["kmod"]],
        ("dac_lsb_mv", lsb[TRIM_NOMINAL] * 1e3),
        ("dac_trim_span_low", lsb[TRIMS[0]] / lsb[TRIM_NOMINAL]),
        ("dac_trim_span_high", lsb[TRIMS[-1]] / lsb[TRIM_NOMINAL]),
        ("dac_pole_mhz", plant["dac"]["pole_hz"] / 1e6),
        ("dac_delay", plant["dac"]["delay_cycles"]),
        ("dac_noise_nv_rthz", math.sqrt(plant["dac"]["noise_v2_hz"]) * 1e9),
        ("icp_full_ua", plant["pump"]["icp_full"] * 1e6),
        ("icp_training_ua", plant["pump"]["icp_training"] * 1e6),
        ("pump_zero_ps_full", details["zero_full"] * 1e12),
        ("pump_zero_ps_training", details["zero_training"] * 1e12),
        ("pump_noise_pa_rthz_1mhz", 1e12 * math.sqrt(loglog_interp(
            1e6, plant["pump"]["noise_a2_hz"]["f"], plant["pump"]["noise_a2_hz"]["s"]))),
        ("filter_c1_pf", values["c1"] * 1e12),
        ("filter_r2_kohm", values["r2"] / 1e3),
        ("filter_c2_pf", values["c2"] * 1e12),
        ("filter_r3_kohm", values["r3"] / 1e3),
        ("filter_c3_pf", values["c3"] * 1e12),
        ("osc_l_1mhz_dbc_hz", at_1mhz),
        ("osc_gamma_rms", details["gamma_rms"]),
        ("ref_jitter_fs", 1e15 * math.sqrt(plant["ref_jitter_s2_hz"] * F_REF / 2)),
        ("div_jitter_fs", 1e15 * math.sqrt(plant["div_jitter_s2_hz"] * F_REF / 2)),
    ]


def main():
    setup = corner()
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchError("not run by signoff: SIGNOFF_TEMP unset")
    setup["temp"] = float(temp)
    plant, details, cpu = run_all(setup)
    path = write_plant(os.path.join(setup["dir"], "plant.json"), plant)
    print(f"# plant written to {path}")

    for band in plant["bands"]:
        print(f"# band {band['band']:2d}: " + " ".join(f"{f / 1e6:8.2f}" for f in band["f_osc"]) + " MHz")
    print(f"# pump charge, t_err (ps) and q (fC), full (code {loop_gain.FULL_CODE}) then training "
          f"(code {loop_gain.TRAINING_CODE}) current; every code of the icp register table is benched")
    section = plant["pump"]["charge_vcp"]
    for current in ("full", "training"):
        for vcp, table in zip(section["vcp"], section[current]):
            zero = table_zero(table)
            where = "none in the sweep" if zero is None else f"{zero * 1e12:.0f} ps"
            print(f"# {current} at vcp {vcp:.2f} V, zero {where}"
                  + (", read again" if vcp in details["read_again"][current] else "") + ": "
                  + " ".join(f"{t * 1e12:.0f}:{q * 1e15:.2f}" for t, q in zip(table["t_err"], table["q"])))
            print(f"# {current} at vcp {vcp:.2f} V, first less second cycle (fC): "
                  + " ".join(f"{t * 1e12:.0f}:{dq * 1e15:+.2f}"
                             for t, dq, reads in zip(table["t_err"], table["dq"], table["reads"]) if reads > 1))
    print("# MASH swing of the time error about the lock point: +-565 ps")
    kmod = plant["kmod"]
    print("# Kmod at the lock point of each channel, in the order of the kmod_mhz_per_v figures")
    for carrier, band, vtune, f_osc, value in zip(kmod["carrier"], kmod["band"], kmod["vtune"],
                                                  kmod["f_measured"], kmod["kmod"]):
        print(f"# {carrier / 1e6:7.1f} MHz: band {band:2d}, vtune {vtune:.3f} V, oscillator {f_osc / 1e6:8.2f} MHz, "
              f"Kmod {value / 1e6:.4f} MHz/V")
    print(f"# carrier {details['carrier'] / 1e6:.1f} MHz, loop varactor {details['varactor'] * 1e15:.1f} fF, "
          f"switch share at lock {details['fraction']:.3f}, DAC code zero at {details['vmod_zero']:.4f} V")
    for name, value in plant_figures(plant, details):
        print(f"{name} = {value:.6g}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")

    # the rows' CPU time, with that of the processes in which the trainings run
    started = time.process_time() + children_cpu()
    rows, missing = model_rows(plant)
    if rows is None:
        print("model bench: model/" + " and model/".join(missing) + " not found, so the model rows "
              "were not computed; only the plant's figures are printed", file=sys.stderr)
        sys.exit(1)
    for name, values in rows.items():
        for label, value in values:
            print_row(name, label, value)
    print(f"cpu_model_rows_s = {time.process_time() + children_cpu() - started:.1f}")


def children_cpu():
    """CPU seconds of the finished child processes, ngspice runs and model processes alike."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def print_row(name, label, value):
    """One model row as a figure, with its label on a comment line before it.

    A text value is a note that belongs to the rows, not a figure, so it is
    printed as a comment.
    """
    if isinstance(value, str):
        print(f"# {name} {label}: {value}")
        return
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise BenchError(f"model row {name} ({label}) is not a number: {value!r}")
    print(f"# {name} {label}")
    print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
